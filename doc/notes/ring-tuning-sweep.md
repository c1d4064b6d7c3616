# Ring: ramp sweep read off by the bias lines' lag

The tuning sweep first ramped VCTRL up and back down in one transient a band and took one frequency a
cycle. The bias lines follow VCTRL about 1.4 ns late (the V-to-I source node, then PB and NB), so the up
and down ramps gave two curves apart from each other. Averaging them, and then placing each cycle at the
VCTRL of one fitted delay earlier, still left band 15 reading 1.8% high at 0.4 V against a 120-cycle run
at fixed VCTRL. The delay is not the same on rising and falling VCTRL, and the first cycles after EN
still carried the start-up of the bias lines. The sweep now steps VCTRL through the grid in one
transient a band, waits 5 ns after each step and averages at least four cycles, and it agrees with the
fixed-VCTRL runs within 0.1% at both ends of bands 0 and 15. The divider held in reset is most of the deck
(about 1700 of its 2050 equations), so each level is kept to a few cycles.
