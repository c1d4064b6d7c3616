# Divider: dynamic nodes of the slow cells leaking at ff and 125 C

With CK at 200 MHz, ff and 125 C, N = 16 counted 16 twice and then 8 for every later period. Cell 3
runs at CK/8 there, so the low stage node of its toggle flop is held for about 20 ns while its clock
is high. A 0.15 um pfet_01v8 leaks about 0.18 uA/um at that corner (pfet_01v8_hvt about 1 nA/um, from
an operating-point run), and the held node rose far enough to corrupt the precharged stage, so cell 3
stopped counting. Cells 2 and 3 are now a separate subcircuit whose pfets are all pfet_01v8_hvt. The
divider then counts N = 8, 9 and 16 correctly at 100 MHz at ff and 125 C, and it still counts every
modulus at 1.5 GHz at ss and -40 C, where the high-threshold pull-ups are slowest.
