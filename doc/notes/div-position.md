# Divider: position code for the kappa measurement

## 1. Design

The divider gives the logic its position within the DIV cycle as a twelve-stage Johnson counter
clocked by CK (P0..P11, 24 states). Exactly one bit changes on each rising CK edge, so a read across
an edge is one of two neighbouring states. Each stage is a true single-phase clocked flop (div_jff,
11 devices) that stores the complement of its bit and takes its D from the previous stage's P output
inverter, while the first stage takes the last stage's flop output directly. A ring of inverting
flops needs no feedback inverter that way, and the flop's reset to one gives state 0 (all bits low).

The flop has three stages on one clock line. The input stage holds the complement of D while CK is
low, the precharge stage inverts it after CK rises, and the output stage passes that on while CK is
high. Reset holds the precharged node low and cuts its precharge, so the output is set with or
without a clock, and the counter never counts at the edge where the run line rises. Only the
high-active reset line is needed. The counter has its own clock buffer (1.5 um input on CK, one
4 um stage into the twelve flops) and its own reset inverter from the run line of the existing reset
synchronizer, so it leaves reset on the same CK edge as the 2/3 cells. Each bit leaves through a
1.5 um / 0.75 um inverter sized for the logic's input flop, its route and the next stage. DIV stays
the last port of div, after P0..P11, and pll brings P0..P11 out after CLKOUT.

The counter first used the divider's static flop (div_sff, 20 devices) with a complementary clock
and a feedback inverter, which doubled the time of every deck that carries the divider (section 6).
The lean counter has 162 devices against 276.

The div bench loads each P line with its route (8 fF, as DIV at the top level) and a copy of the
D stage of sky130_fd_sc_hd__dfxtp_1. In the read run the kit flop itself, taken from the PDK's
netlist, samples every line.

## 2. Checks of the div bench

The ratio run (the ring at band 15 and VCTRL = 1.3 V, every modulus from its own reset) now also
records P0..P11. In every modulus window and every reset between them the bench checks that the
lines stay low in reset, that each CK cycle after release holds exactly the one change that the count
gives, and that the word at the next CK edge is that count's state (pos_sequence_errors over
pos_cycles). The CK count is 1 at the edge after which P0 first rises. The bench prints the offset
C0 = count - N*k of each DIV rising edge k at the DIV pin (pos_offset_min, pos_offset_max), the same
figure plus N (pos_first_min, pos_first_max), and the least distance of a DIV edge from a CK edge
(pos_div_margin_ps).

The read run drives CK from a 50 ohm source with 100 ps edges at the ring's frequency measured by the
probe run, so that the sample instants can be placed against the CK edges. Twelve kit flops on their
own supply sample P at 21 instants from -100 ps to +100 ps about a CK edge in 10 ps steps, each at its
own CK edge, the edges 1 ns or more apart. Each sample is decoded from the flops' outputs just before
the next sample, and a read counts as an error (pos_read_errors, row div_position_read) when it is no
Johnson state or lies more than one CK cycle from the count at the flops' clock crossing.

## 3. Results

Every figure below comes from the schematic, `signoff sim -j 1 signoff/leajit.toml div` at the
corner and temperature named, with the divider of commit c82d670. Every existing figure of the bench
(ratio_errors 0, every ratio_NN equal to N, f_ck_mhz, div_high_min_ps and div_low_min_ps) equals the
runs of the static-flop counter at all six points.

The position figures of the six points are listed in the table below.

| corner | temp (°C) | CK (MHz) | pos_sequence_errors | pos_cycles | C0 (N = 8 .. 16) | pos_first | pos_div_margin_ps | P delay behind CK (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | −40 | 1729.0 | 0 | 367 | −1 .. −9 | 7 | 118.4 | 290 (318) |
| tt | 125 | 2014.4 | 0 | 360 | −1 .. −9 | 7 | 16.6 | 297 (332) |
| ss | −40 | 1312.7 | 0 | 367 | −1 .. −9 | 7 | 132.5 | 384 (423) |
| ss | 125 | 1594.0 | 0 | 366 | 0 .. −8 | 7 (odd N), 8 (even N) | 0.1 | 379 (432) |
| ff | −40 | 2324.7 | 0 | 367 | −1 .. −9 | 7 | 77.5 | 228 (250) |
| ff | 125 | 2509.1 | 0 | 360 | −1 .. −9 | 7 | 19.2 | 239 (267) |

The P delay is the median (and largest) delay of the rising P edges behind the CK edge that caused
them, read from the same runs' waveforms. It was 400 to 555 ps with the static flop.

The reads across CK edges are listed in the table below (21 reads a point, kit flop, pulse CK at the
probe run's frequency).

| corner | temp (°C) | CK (MHz) | reads equal to the count | reads one behind | pos_read_errors |
|---|---|---|---|---|---|
| tt | −40 | 1731 | 11 | 10 | 0 |
| tt | 125 | 2017 | 11 | 10 | 0 |
| ss | −40 | 1314 | 11 | 10 | 0 |
| ss | 125 | 1596 | 11 | 10 | 0 |
| ff | −40 | 2327 | 11 | 10 | 0 |
| ff | 125 | 2511 | 11 | 10 | 0 |

No read was ahead of the count. Reads one behind come from the P delay, which at the ring's top
frequency is 50 to 60% of a CK cycle (median). At 800 MHz the largest is 35% of a cycle.

## 4. The DIV offset is not a constant

The first DIV rising edge after release falls at CK count 7 for every modulus, and each later one N
cycles after it, so the k-th edge falls at N*(k-1) + 7 and C0 = 7 - N (−1 at N = 8, −2 at 9, −8 at
15, −9 at 16). The reconstruction in the logic must therefore use C0 = C1 - N with C1 = 7, which
gives the same phase range as a constant C0. A cycle model of the 2/3 chain (toggle, follower,
modulus and end-of-cycle flops of each cell, and the output flop on the cell 0 output), which gives
the simulated first edge at 7 for every N, was run from every one of the 2^16 reset states of the
four cells. None gives a constant N*k + C0 for N = 8 to 16 with every period equal to N, since the
state just after a DIV edge depends on N and the reset state does not. The divider was left as it is.

C1 is 7 at every point except ss at 125 °C, where DIV rises within 0.1 ps of the next CK edge at the
top frequency (1594 MHz) and the count at the DIV pin reads 8 for even N. DIV is 530 to 630 ps behind
its CK edge there, about one cycle. At the logic's 400 to 800 MHz the CK cycle is at least 1.25 ns and
C1 is 7 at every corner. The logic's mapping of phi into −4..19 leaves room for that one cycle.

## 5. Power

The divider's supply power at N = 16 and 800 MHz (the bench's power run, pulse CK, run outside
signoff with the bench's own deck and the header and netlist of the div runs above) is listed in
the table below, against its 1.5 mW share.

| corner | temp (°C) | no counter (mW) | static-flop counter (mW) | lean counter (mW) |
|---|---|---|---|---|
| tt | 125 | 0.213 | 0.497 | 0.506 |
| ff | 125 | 0.244 | 0.571 | 0.584 |

The static-flop figures were repeated today with the netlists of their own div runs and read the
same. The lean counter draws 2% more than the static one, because its one clock line carries
36 um of gates and about six of its twelve precharged nodes fall and rise on every CK cycle.

## 6. Bench minutes

The ratio deck has 4261 equations, against 4846 with the static-flop counter and 3220 before the
counter. A 45 ns piece of the ratio deck at tt and −40 °C (3183 time points in both) took 28.3 s of
analysis with 20.4 s of device load, against 37.2 s and 27.1 s with the static-flop counter, run
side by side on the same machine. The load time without the counter was 13.3 s, so the counter's
own share fell from 13.8 s to 7.1 s.

The minutes of each point are listed in the table below (signoff sim, three runs at a time on the
shared machine, probe, ratio and read runs in seconds, whole signoff sim in minutes). The minutes of
the static-flop counter come from two runs at a time.

| corner | temp (°C) | probe | ratios | reads | minutes | static-flop counter (minutes) |
|---|---|---|---|---|---|---|
| tt | −40 | 19 | 204 | 44 | 4.50 | 4.95 |
| tt | 125 | 17 | 209 | 72 | 5.00 | 6.23 |
| ss | −40 | 17 | 187 | 50 | 4.29 | 4.67 |
| ss | 125 | 21 | 210 | 63 | 4.97 | 5.72 |
| ff | −40 | 20 | 213 | 47 | 4.74 | 6.63 |
| ff | 125 | 26 | 189 | 55 | 4.56 | 6.85 |

The six points took 28.1 minutes against 35.1, and still far more than the 10.2 minutes of the
clean-clone sign-off run before the counter. The ratio run remains the bulk, since the ring, the
bias block and the 2/3 chain are most of its equations, and the read run adds 0.7 to 1.2 minutes a
point.

One ring bench point at tt and −40 °C, with the divider held in reset as its load, took 7.19
minutes alone against 8.18 minutes with the static-flop counter (run beside the gain bench). Its rows
read as before (ring_kappa_p_ratio 0.020002, ring_power 1.131 mW, ring_kappa_p_linearity 12.187%,
still missed). The gain, loop and spur benches were not run with the lean counter.
