# bbpd bench: time steps and the threshold search

With the divider counting for about 11 ns before the edge under test, a run on 2 ps steps throughout
would take about 6000 points. On the default steps (50 ps largest) the spacing read at the pins moved by
up to 4 ps between runs whose REF edges were 0.5 ps apart, while the latch difference changed smoothly
with the REF edge, so the reading at the pins was at fault. A window of breakpoints every 10 ps that
began after the CK edge clocking DIV out left DIV 3.6 ps early against a run on 1 ps steps. Breakpoints
every 10 ps from 11.6 to 13 ns, which cover that CK edge, the REF edge, both pin edges and the latch,
read DIV within 0.03 ps, the spacing within 0.01 ps and the latch difference within 0.4% of the 1 ps
run, at about 1000 points a run. With 20 ps breakpoints the spacing read 0.43 ps off. These are hand
runs with ngspice, without signoff's compatibility settings, of the deck at tt on one mismatch sample,
with the old divider output stage (schematic).

Each run gives one decision, so the search takes the offset from the latch instead of halving down to
0.1 ps. While both runs of a bracket are small-signal, sp - sn at a fixed time after DIV is linear in
the spacing, and interpolating it inside a 3 ps bracket gave -17.55 ps where halving to a 0.2 ps bracket
gave -17.63 ps (same hand runs). At ss sp - sn first swung against the final decision in a run 3 ps from
the threshold, so no sample had both runs with the decided signs and the sample stopped (ss, mismatch
sample 7, `signoff sim`). The search now takes the latest sample with both runs within a quarter of VDD
and in the right order, holds the result inside the bracket, and halves a bracket with no such sample
down to 0.5 ps.
