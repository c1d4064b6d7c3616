# Budget: a kick read as a rising edge

The first tt run of the budget read the same ISF samples as before for node b, but those of nodes a
and c lay 38% of the ISF's peak away from the other nodes' kicks (isf_spread_a_pct and
isf_spread_c_pct, against 3 to 5% in an earlier run of the same ring), and Gamma_dc fell from 0.32 to
0.23. Node c showed 296 rising crossings of its mid level against 295 in the earlier run. A 2 fC kick
given while the node falls through its mid level lifts it back over that level for a moment, and that
crossing was taken as a rising edge, so every later kick on the node was given a wrong phase.

A rising edge is now counted only when the node has been below a quarter of its swing since the last
one (`rising_edges` in the phase-noise arithmetic). The rerun (`make budget`, tt, schematic) read
4.47, 4.15 and 3.15% for nodes a, b and c and Gamma_dc = 0.322. L(1 MHz) moved by 0.12 dB
(-93.52 to -93.40 dBc/Hz).
