# Pump: charge per cycle of the two tracking paths at the lowest code

Under alternating decisions every reference cycle holds one steering edge, so a fixed charge per edge
becomes a gain error. At the lowest code the integral path moves only I_I*T_ref = 64 aC a cycle (3.2 nA),
and the proportional path 6.4 fC (0.32 uA). Without the dummy devices each edge of the integral path put
about 190 aC of the wrong sign into VINT through the two tops' gate overlaps (up window -122 aC instead
of +65 aC at tt and 27 C), because the pmos top's gate swings about 0.9 V and the nmos top's about
0.45 V. The cancelling dummies must therefore match the tops to about 1.5% over corners and temperature,
which is the limit of the present scheme.

The table below gives each attempt at tt. Figures are the signed worst of q_err_int_pct and
q_err_prop_pct over VINT 0.4 to 1.3 V and VPROP = VMID +-200 mV from `python3 benches/cp.py` under
`signoff sim`, on the schematic with wire loads, with the bias block's IREF line on the pump's ISC port.

| attempt | change | integral | proportional |
|---|---|---|---|
| 1 | the single-path pump's units and dummies (pfet_01v8 and nfet_01v8 shorted devices), proportional dump held by a class-AB follower | +11.4% (27 C), +18.6% (27 C, 1.71 V) | -12.9% (27 C) |
| 2 | dummies made pfet_01v8_hvt and nfet_01v8_lvt at 0.57 of the tops' width, so neither inverts at VINT = 1.3 V; proportional dump held by a return source and a 5T buffer | -4.3% (27 C), +5.2% (27 C, 1.71 V) | -6.0% (27 C) |
| 3 | 8 pF on the proportional cascode lines, proportional dummies at 0.65 of the tops' width | -4.3 to +1.7% (27 C, scratch deck) | -1.2 to +0.7% (27 C, scratch deck) |

In attempt 1 the shorted pfet_01v8 dummy inverted once VINT rose above the cascode level plus its
threshold, so the cancelling charge grew with VINT (+2% at 0.4 V, +12% at 1.3 V). The proportional dump
sat 0.1 to 0.2 V below VPROP (body effect in the follower's nmos devices), and each switch moved the
100 bottoms' shared drain by drain-induced barrier lowering in the tops, which cost about 0.5 fC a cycle.

Attempt 3 is kept. The table below gives it at every corner, from `signoff sim -j 2
signoff/leajit.toml cp --corner C` with the bias block of the second revision (IREF on the pump's ISC
port), on the schematic with wire loads. The ff rows come from a run with VPROP held on the bias block's
VMID buffer, whose ripple under the proportional current moved them by up to 6% at tt.

| corner | temp | integral | proportional |
|---|---|---|---|
| tt | -40 C | +9.1% | +4.4% |
| tt | 125 C | -5.5% | -0.8% |
| ss (1.71 V) | -40 C | -12.1% | +4.4% |
| ss (1.71 V) | 125 C | -12.6% | -2.0% |
| ff | -40 C | +12.0% | -1.8% (-2.5% at 1.71 V) |
| ff | 125 C | -6.3% (+11.3% at 1.71 V) | -9.5% (-14.0% at 1.71 V) |

The proportional path meets the row at tt, at ss and at ff and -40 C. The integral path misses
at every corner, by up to 12.6%, because the residual of two 190 aC charges moves by a few per cent of
their size with corner and temperature, and its values still rise slowly over the measured pairs at
-40 C. The next step is to cut the raw charge, not to trim it: an off level for the top gates about
0.35 V beyond the cascode level instead of the rail (about a third of the swing), or steering by a
differential pair whose gates swing in opposite directions by equal amounts so that the overlap charges
cancel in the tops themselves.

At the highest code (r = 7, m = 63) both paths lose 4 to 17% a cycle. Part of it is the steering delay
counted against windows that start at the input edges, and part is the proportional units' up/down
mismatch (the integral unit's nmos bottom runs close to triode at 0.8 uA, so the matching loop sets the
proportional sinks a little high). In the corner runs above VPROP was held on the bias block's VMID
buffer, which cannot return 80 uA, so the highest code's proportional figures (q_err_prop_high_pct,
high_i_p_ua, pdump_err_mv) from those runs are not the pump's. The bench now holds VPROP at VMID's level
from its own source. These figures have no row.
