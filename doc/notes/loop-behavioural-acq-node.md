# Loop bench: the behavioural pump drove VPROP while ACQ was high

In the first runs of the whole deck with the two-path behavioural pump, VPROP sat above VMID with ACQ
high by exactly I_P*R_P of the code in use (3.2 mV for code (0, 32), 8.4 mV for code (1, 42)), and the
ring ran up to 9 ps ahead of the short run by the first tracked edge. The view decoded ACQ into an inner
node named acq. SPICE names are not case-sensitive, so that node was the ACQ port itself, and the B
source that decoded it also drove it. Its output of 0 V was a consistent solution, the operating point
found it, and the pump tracked with ACQ held at 0 V.

The inner node is now acqon. An operating point of the view with ACQ at VDD gives VPROP = VMID and no
current into VINT, and ACQ at 0 gives I_P*R_P on VPROP and I_P/100 into VINT.
