# Gain bench: simulation minutes

The gain bench took about 9 minutes a point, 54 over its six points (7.6 minutes of wall time in one
run of the old bench at tt and -40 C here), and it now also runs the ring's step through the real pump
and return. The decks were cut as follows, and every figure and point is kept.

| deck | change | reason it holds |
|---|---|---|
| every deck | KLU solver | the VLO, VMID and VHI deck gave the same frequencies to 1e-11 in 60 s against 90 s (tt, -40 C) |
| DTC | a pacing corner every 10 ps from 0.2 ns before each REF edge to 0.8 ns after it, 200 ps steps elsewhere, codes 0 to 11 | 14.5 k time points against 67 k; the bench fails when REFD crosses outside the paced span or code 11 is still inside the x window |
| band search | bisection over four or five bands as the logic's search runs it, 28 ns each | the band is only picked here |
| VLO, VMID, VHI | 24 CK cycles from 6 ns | the ring is within 1e-4 of its frequency from 4 ns after EN |
| tangents | four windows of 24 CK cycles, the operating point from the two VPROP windows | kappa and kappa_P are solved from the voltages reached |
| pump | the pump run is now the step run's first part, 5 us without the ring | the same 5 us as the old pump run |
| step | three pairs of windows with the ring started 15 ns before the first | 0.8% of the step from the scatter of the pairs |

Corners 20 ps apart in the DTC deck moved dt at x = 1 by 0.7% against 10 ps (ff, -40 C), because
ngspice cuts its step to a tenth after each corner and doubles it from there.

The bench prints the CPU seconds of each deck (cpu_NAME_s) and its total in minutes
(sim_cpu_minutes), which a loaded machine stretches less than the wall time. Those of the final runs
are listed below. The machine ran 13 to 16 simulations on 8 cores throughout, so the same deck took
up to 1.8 times as many CPU seconds from one run to the next.

| point | bias | DTC | search | levels (bands) | tangents | filter | pump | step | minutes |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 11 | 46 | 11 | 38 (1) | 46 | 4 | 111 | 92 | 5.96 |
| ss, -40 C | 7 | 37 | 11 | 36 (1) | 47 | 5 | 88 | 65 | 4.95 |
| ff, -40 C | 8 | 38 | 15 | 44 (1) | 52 | 4 | 94 | 98 | 5.85 |
| tt, 125 C | 7 | 44 | 10 | 76 (2) | 34 | 3 | 77 | 63 | 5.25 |
| ss, 125 C | 7 | 37 | 11 | 72 (2) | 34 | 3 | 60 | 58 | 4.68 |
| ff, 125 C | 8 | 38 | 11 | 95 (2) | 50 | 3 | 92 | 89 | 6.40 |

The six points took 33.1 minutes, against the 24 of the budget, so it is missed. The step's two
runs take half of each point, and the next cuts are there: the pump's 5 us with the ring absent
(its drift check failed at 3 us, ss, -40 C, in the old pump run), and the step run's 170 ns of ring
with the divider held in reset, which triples a ring deck's time but is the ring's load. The
runs are the gain bench's at each point (schematic, N = 16).

## Whole-node C_P and 10 ps steps

The bench now also reads the pump's output in two 27 ns decks from the step run's settled state, the
filter-side deck carries the ring and its loads, and the tangents and the step run take 10 ps steps
(note on the proportional node's own capacitance). The CPU seconds of the runs of commit bc4ed40
(`signoff sim -j 1`, two at a time on a machine shared with other runs, schematic) are listed below
against the runs of commit a36606a at two of the points.

| point | filter | pump output | tangents | step | minutes | wall time (s) |
|---|---|---|---|---|---|---|
| tt, -40 C, a36606a | 3.2 | | 30.0 | 50.8 | 3.85 | 232 |
| ss, 125 C, a36606a | 3.0 | | 24.8 | 45.5 | 3.94 | 237 |
| tt, -40 C | 16.8 | 30.9 | 55.3 | 103.8 | 5.73 | 346 |
| ss, -40 C | 19.3 | 33.6 | 55.1 | 97.0 | 5.79 | 349 |
| ff, -40 C | 21.7 | 32.8 | 58.2 | 113.3 | 6.30 | 380 |
| tt, 125 C | 19.8 | 28.8 | 57.5 | 107.8 | 6.17 | 372 |
| ss, 125 C | 15.4 | 27.5 | 50.5 | 91.0 | 5.63 | 339 |
| ff, 125 C | 16.2 | 27.3 | 53.9 | 86.5 | 5.69 | 343 |

The six points take 35.3 CPU minutes, against 3.85 and 3.94 a point before, so about 1.9 minutes a
point were added, most of it by the finer steps.
