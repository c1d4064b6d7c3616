# Divider: output taken from the last cell arrived too late

DIV was first taken from A of the last active cell (A2, or A3 when N4 is set), selected by an AOI
stage inside a TSPC flop clocked by the cell 0 output and retimed again on CK. A3 changes four flop
delays after a cell 0 edge, about 480 ps, while the select flop samples two CK cycles (667 ps at
3 GHz) after that edge, and its three-high pull-up could charge only during the low half. At tt and
-40 C and at ff and 125 C, N = 16 counted 14 or 12 in its first periods. DIV is now E of cell 1, which
is high for one output cycle of cell 1 (4 to 7 CK cycles) and settles two flop delays after a cell 0
edge. It is retimed by a static flop on the cell 0 output, which removes the late path and the select
logic. A cycle model of the chain was used to pick the reset state (E cleared in cell 1 and set in
cells 2 and 3), from which the first DIV period after release is already N.
