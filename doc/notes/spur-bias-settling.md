# Spur bench: the switched-capacitor line at the start of the lock run

The bias block's switched-capacitor reference draws no current in the DC operating point, so the pump
line starts from zero and takes about 2 us of REF to settle (0.758 V on the line at tt). With the ring
running, the lock run takes about 5 minutes for 0.86 us, so those microseconds cannot be spent there. A
first settling run of the whole lock deck with the ring held off ran past 6 minutes and was stopped.
The bench now settles the bias alone with its loads (the pump at its code, decisions alternating from
sources 1 ns after each REF edge, and the filter) for 6 us at a 1 ns step, which takes about a minute,
and carries every node of the bias block, the pump line and VMID into the lock run as initial
conditions. The line changed by 0.1 uV over the last microsecond of that run at ss and -40 C.

In the lock run the pump line still dips by about 5 mV in the first 80 ns and recovers over some
200 ns. It moved by 1.8 mV across the 32-cycle window at ss and -40 C and by 4.2 mV at ss and 125 C,
and VMID by -0.6 and -1.0 mV (spur bench, schematic). The slow part is taken out of VPROP as a
straight drift before its tones are read, and the reference spur of the window sits more than 45 dB
under the row. The cause of the dip (the ring's start on the IREF line, or a node that the initial
conditions leave out) is not found yet.
