# Loop bench: the ring alone read 2.5% fast

The bench sets the starting VCTRL from short runs of the ring alone and then trims it on the whole deck.
With the ring whose fixed current is filtered at the starving gates, the first trim run on the whole deck
came out 2.5% slow (779.75 MHz against 800 MHz at tt), and the trim needed three runs of 90 s each.

The ring-alone runs timed CK from its 3rd to its 11th rising edge after the enable. A 250 ns run of band
12 at tt showed those first cycles at 820.8 MHz, while every window from the 11th edge on read
800.5 to 800.6 MHz, because the ring's bias is still settling when it starts. The band search keeps the
early window, since it only ranks the bands. The VCTRL estimate now uses the 20th to 36th edges, and
kappa is the slope over +-10 mV at the estimated VCTRL. In `make timing` at tt the first trim run then
started 830 ppm below the target, and the second was within the 20 ppm that the trim asks for (19 ppm).
