# bias: mirror headroom at ss

The first bias core used pfet_01v8 W=4 L=2 for its PMOS mirror. At ss, 1.71 V and −40 °C that device needs a
source-gate voltage of 1.47 V for 10 µA, so the mirror gate line fell to about 0.24 V, xnb was pushed into
triode, and the core settled at a false operating point with 0.3 µA in the IREF copy. The start-up stayed
asserted at that point, because ngate (0.55 V) never turned the kick pull-down on against the pull-up. The mirror
is now pfet_01v8_lvt W=8 L=2, which needs 0.94 V at ss and keeps xnb in saturation. The kick pull-down was
widened to W=4 L=0.5 and the pull-up lengthened to L=20, and kick now sits below 5 mV at every corner once the
core runs. The bias testbench gives 7.05 µA at ss with these changes.
