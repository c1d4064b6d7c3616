# bbpd: complement reference and the sampling aperture

The first StrongARM compared REFD, buffered by two inverters, with its complement taken after the first
inverter, and its clock came from DIV through an equal two-inverter buffer. At tt the decision flipped with
REFD 78.8 ps after DIV, because the comparator commits only after the tail has discharged the internal nodes
and the latch has regenerated. Close to that point the REFD edge reversed the input pair during
regeneration, which left the winning output without a pull-down and held the two outputs near 0.8 V and
1.4 V for more than 2 ns. A delay in the REFD path could cancel the 79 ps at one corner only. The input pair
now compares REFD with DIV, each sent through its own identical buffer chain, so at zero spacing both gates
see the same waveform and the threshold sits at zero by symmetry at every corner. Since the two inputs rise
in the same direction, their difference never changes sign during a decision.
