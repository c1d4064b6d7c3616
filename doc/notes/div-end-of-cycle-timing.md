# Divider: end-of-cycle flop sampled on the wrong edge of A

The end-of-cycle flop E of each cell was first clocked as the cell's output A fell. That leaves the
path from E to the swallow input of the toggle flop only one input period. In cell 0 at tt and 3 GHz, E
settled about 170 ps after the CK edge, the three-high pull-up of the toggle stage could not charge its
node before the next edge, and A missed an edge, so odd moduli counted one high (9 gave 10, 15 gave 16).
E is now clocked as A rises, taken ahead of the output buffer. E then has two input periods to reach the
toggle stage, and it still samples the next cell's modulus output safely, because that cell is clocked
from the buffered output two inverter delays later.
