# DTC: select changes while REF is low

A run at tt with DSIGN moved to 1 ns after the falling edge of REF put a 1.75 V pulse on REFD and gave
dt_min of −0.9 ps. While x is high, a selected unit holds 9.2 fF at the full supply and an unselected one
holds almost nothing, so any change of selection moves that charge through x. While x is low, both hold
none and the change is quiet (REFD moves by at most 2.8 mV in the testbench). DSIGN and DT3..DT0 must
therefore change while REF is high, after REFD has risen, which is at most 200 ps after the REF edge (ss,
−40 °C). The testbench changes them 0.95 ns after the REF edge, and a run at tt with the change 0.25 ns
after the edge gave the same steps within 0.01 ps. The logic's flops for DSIGN and DT must be clocked on the
rising edge of REF to meet this.

In the five-bit DTC the slowest REFD edge crosses 50% 0.48 ns after the REF edge (ss, −40 °C, all 64 units
on) and has risen by about 0.54 ns, so the selects must not move before then, and the DSIGN and DT flops
need a clock-to-output delay of at least that much at ss and −40 °C, or a delay after them. The testbench's
check that REFD stays high across the change first opened 0.5 ns after the REF edge, caught this rise and
reported a 371 mV droop at ss and −40 °C on the first five-bit cut. It now opens 0.8 ns after the edge,
before DSIGN and DT move at 0.95 ns, and the droop stays at or below 0.17 mV at every corner and
temperature.
