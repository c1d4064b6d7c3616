# Divider: position code for the kappa measurement

## 1. Design

The divider gives the logic its position within the DIV cycle as a twelve-stage Johnson counter
clocked by CK (P0..P11, 24 states). Exactly one bit changes on each rising CK edge, so a read across
an edge is one of two neighbouring states and no logic sits between the flops. Each stage is the
divider's static flop (div_sff) and holds the complement of its bit, so the flop's reset to one
gives state 0 (all bits low). The counter has its own clock buffer (1.5 um input on CK, 4 um stages
into the twelve flops) and its own reset lines, driven from the run line of the existing reset
synchronizer, so it leaves reset on the same CK edge as the 2/3 cells. Each bit leaves through a
1.5 um / 0.75 um inverter sized for the logic's input flop and its route. DIV stays the last port of
div, after P0..P11, and pll brings P0..P11 out after CLKOUT.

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
corner and temperature named, with the divider of commit 735cf6c. Every existing figure of the bench
(ratio_errors 0, every ratio_NN equal to N, div_high_min_ps and div_low_min_ps) is unchanged within
1 ps and 0.1 MHz of the runs in the note "Divider bench: solver and power run".

The position figures of the six points are listed in the table below.

| corner | temp (°C) | CK (MHz) | pos_sequence_errors | pos_cycles | C0 (N = 8 .. 16) | pos_first | pos_div_margin_ps | P delay behind CK (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | −40 | 1729.0 | 0 | 367 | −1 .. −9 | 7 | 118.4 | 400 |
| tt | 125 | 2014.4 | 0 | 360 | −1 .. −9 | 7 | 16.6 | 420 |
| ss | −40 | 1312.7 | 0 | 367 | −1 .. −9 | 7 | 132.5 | 540 |
| ss | 125 | 1594.0 | 0 | 366 | 0 .. −8 | 7 (odd N), 8 (even N) | 0.1 | 555 |
| ff | −40 | 2324.7 | 0 | 367 | −1 .. −9 | 7 | 77.5 | 312 |
| ff | 125 | 2509.1 | 0 | 360 | −1 .. −9 | 7 | 19.2 | 332 |

The P delay is that of the rising P edges behind the CK edge that caused them, read from the same
runs' waveforms.

The reads across CK edges are listed in the table below (21 reads a point, kit flop, pulse CK at the
probe run's frequency).

| corner | temp (°C) | CK (MHz) | reads equal to the count | reads one behind | pos_read_errors |
|---|---|---|---|---|---|
| tt | −40 | 1731 | 11 | 10 | 0 |
| tt | 125 | 2017 | 7 | 14 | 0 |
| ss | −40 | 1314 | 11 | 10 | 0 |
| ss | 125 | 1596 | 6 | 15 | 0 |
| ff | −40 | 2327 | 10 | 11 | 0 |
| ff | 125 | 2511 | 7 | 14 | 0 |

No read was ahead of the count. Reads one behind come from the P delay, which at the ring's top
frequency is 70 to 88% of a CK cycle (ss at 125 °C the most). At 800 MHz it is below half a cycle.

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
signoff with the bench's own deck and the kit header) is listed in the table below, against its 1.5 mW
share.

| corner | temp (°C) | before (mW) | after (mW) |
|---|---|---|---|
| tt | 125 | 0.213 | 0.497 |
| ff | 125 | 0.244 | 0.571 |

The counter's clock lines (about 45 fF each) and its twelve flops draw the difference.

## 6. Bench minutes

The counter and its loads add about 300 transistors, and the ratio deck grew from 3220 to 4846
equations. Its device evaluation time doubled with the same number of time points (3183 against 3184 in the first 45 ns at
tt and −40 °C, load time 29.1 s against 13.3 s). The minutes of each point are listed in the table
below (two runs at a time on the shared machine, probe, ratio and read runs in seconds).

| corner | temp (°C) | probe | ratios | reads | minutes |
|---|---|---|---|---|---|
| tt | −40 | 20 | 229 | 45 | 4.95 |
| tt | 125 | 25 | 273 | 73 | 6.23 |
| ss | −40 | 21 | 202 | 54 | 4.67 |
| ss | 125 | 23 | 264 | 53 | 5.72 |
| ff | −40 | 25 | 297 | 73 | 6.63 |
| ff | 125 | 19 | 291 | 97 | 6.85 |

The six points took 35.1 minutes, against 10.2 in the clean-clone sign-off run and 2.08 minutes at tt
and −40 °C for the bench before the counter on the same machine today (probe 10 s, ratios 114 s). The
read run alone adds 0.8 to 1.6 minutes a point. The first read run, at 5 ps steps, took 174 s at tt
and 125 °C with a 2 GHz clock, and it now runs at the bench's 40 steps a CK cycle, since the sample
instants are breakpoints of their source. The bench is over the three added minutes that it was given,
and every bench that holds the divider (gain, ring, spur, loop) now carries the counter too.

The divider is held in reset in the gain and ring benches, and its devices are evaluated all the
same. One point of each at tt and −40 °C, run side by side on the shared machine, took 8.37 minutes
(gain, 5.4 in the clean-clone sign-off run) and 8.18 minutes (ring, 4.0 there). Their rows read as
before (gain_error +7.661%, prop_step +2.458%, ring_kappa_p_ratio 0.020002, ring_power 1.131 mW,
ring_kappa_p_linearity 12.187%, still missed), so only their minutes moved. The loop and spur benches
were not run.
