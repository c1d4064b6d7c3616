# Pump bench: the switched-capacitor line has no operating point

The bias block's ISC line is a filtered copy of the switched-capacitor current, so it exists only while
REF runs. In an operating point the line sits at 0.17 V and the pump carries nothing. In a transient the
line itself is quick: with the pump as its load it reaches 0.7549 V at tt and 27 C within 1 us of the
bias block's start and then moves by under 10 uV (scratch run, schematic with wire loads).

The slow start is the pump's own. Every pump current is copied from the PMOS diode `man_ref`, which
carries the single ISC copy (10 uA at tt) and holds the gates of 1968 pfet_01v8 W=2 L=4 units (the 625
of the diode, the mantissa copies and the tails of the dump buffers and cascode amplifiers), about
15700 um2 of gate or roughly 130 pF. Pulled down from VDD by 10 uA it slews at about 0.08 V/us, so it
needs about 12 us to reach its level. In a scratch transient at tt `man_ref` was still at 1.00 V
against 0.88 V after 3 us, and the lowest code carried under 2 pA instead of 3.2 nA after 8 us. The
earlier reading of 0.5 nA after 4 us was the same tail. The fix belongs in the pump: a start-up
pull-down on `man_ref` that releases near its level, or the dump-buffer and cascode tails (1280 of the
1968 units) taken from a smaller copy. Neither is in the pump yet, so the pump still needs about 12 us
after the bias block before its lowest code is right.

The bench therefore runs from a settled state instead of a cold start. The bias block runs with REF
and the pump as its load for 1.5 us, and the bench fails unless the ISC line's average over the last
two REF cycles is within 1 mV of its average 0.4 us earlier. The bias block's own nodes at that REF
edge are the initial condition of every later run. ngspice holds them only while it solves the initial
operating point, which settles the pump (and `man_ref`) on the settled line. From t = 0 REF runs and
the line is free, so each operating point is a transient of four REF cycles whose currents are averaged
over the last two, and each alternating-decision run starts the same way. Every run fails if the ISC
line's average moves more than 1 mV from its settled level. Currents and power now follow the
switched-capacitor current's spread instead of the beta multiplier's.

At tt and 125 C on the ISC line (`signoff sim signoff/leajit.toml cp --corner tt --at temp=125`,
schematic with wire loads) the line settled at 0.7243 V with 1.6 uV of drift over the check, and the
bench read q_err_int_pct = -5.83, q_err_prop_pct = +1.34, mismatch_pct = 0.44, low_code_err_pct = 0.37,
low_leak_pct = 0.33 and cp_power_uw = 462 (the highest code's q_err_int_high_pct = -4.04,
q_err_prop_high_pct = -3.38, high_i_p_ua = 81.1 up and 85.2 down). A corner takes about 13 minutes.
The other corners and temperatures have not been run on the line yet.
