# Divider: runt DIV pulse after reset release

The static retime flop first cleared both latches with NOR gates. A NOR clear drives the master's
inverted node low, which is the stored state of a one, while the slave is forced to zero. When RSTB
rose during the high phase of CK the slave took the master's one at once, and DIV gave a pulse about
1.2 ns wide right after release, so the first period counted 4 instead of 9 at 800 MHz. The master now
clears through a NAND on the active-low line and the slave through a NOR on the active-high line, so
both latches hold a zero and DIV stays low until the first real edge.
