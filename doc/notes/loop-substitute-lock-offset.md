# Loop substitute: the loop locks with DIV 23 ps ahead of REFD at ss

The ten locked cycles first placed REF so that DIV crossed mid-swing 20 ps after REFD at the detector,
and counted a decision as wrong where its sign differed from that of DIV less REFD. At ss (schematic,
blocks of revision 2) five of ten decisions were up with DIV 9 to 22 ps ahead of REFD, and the
decisions changed sign only where DIV led by more than about 25 ps.

The settling run of the same corner ends with a mean phase error of -22.8 ps over its last 20 cycles,
and the whole-deck loop bench at ss with the blocks of the first revision ended at -22.7 ps. The
decisions balance where DIV leads REFD's mid-swing crossing by about 23 ps, because the two inputs reach
the detector with different edges (REFD from the DTC's R*C, DIV from the divider's inverter into the
detector and the PFD), so the detector's threshold in the loop is not at equal mid-swing crossings.
This is well beyond the 10 ps that the architecture budgets for the detector's offset, and it is open
for the detector and the DTC.

The locked cycles now take the settling run's final mean error as the lock point. REF is placed 20 ps
(dither removed) from it, and decisions are judged on DIV less REFD less the lock point. Read that way,
the printed cycles of the first ss run give no decision of the wrong sign in the 9 judged.
