# Loop: VMID follows every decision

In the substitute's ten transistor cycles at ss (1.71 V, -40 C, pump code (2, 38), schematic, loop
bench trial run), VMID averaged over 0.3 to 0.7 of each cycle swung between 0.788 and 0.826 V with the
decisions, in step with VPROP, so VPROP moved by about 80 mV from a down to an up cycle while VPROP
less VMID moved by only 44 to 48 mV. The ring's CK period then stepped by 1.12 to 1.31 ps between up
and down cycles, where kappa_P of the fit at that corner (0.0112 /V) and the VPROP less VMID step give
about 0.67 ps. In the last ten cycles of the short whole deck at tt (trial run, code (2, 54)) VMID
swung between 0.822 and 0.889 V and the CK period stepped by 0.86 to 1.34 ps.

The proportional current returns through R_P into VMID, and the bias block's VMID buffer does not hold
it at the decision rate, so the ring sees the buffer's swing on top of I_P*R_P. This is the fault of the
second review's case 22, and the loop gain at these corners is about twice the design value until the
R_P return is made stiff. The sign of every correction is still right, so the transistor-cycle rows
pass; the fix belongs to the bias block.
