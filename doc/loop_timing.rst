.. ==============================================================================
.. loop_timing.rst      closed-loop bench runs and run time
.. ==============================================================================

Closed-loop bench runs and run time
===================================

1. Runs
-------

The loop bench (``benches/loop.py``) closes the loop with every analog block of analog/pll.sp on
transistors (schematic with wire loads), from preset band, pump code and VCTRL, with 10 ps rms of seeded
Gaussian jitter on the REF edges. DT and the pump code are set as the calibration sets them, from the
table dt, the dt measured at the corner and the logic's kappa chord. The bench runs one of three decks,
as the table below gives.

=======  ============================================  ===================  ==============================
corner   run                                           start                judged
=======  ============================================  ===================  ==============================
tt       short whole deck, 76 tracked cycles           DIV 150 ps late      lock, power, last ten cycles
ss, ff   two-run substitute: settling run, 360 cycles  DIV 1 ns late        lock of the settling run
         then ten cycles on transistors                20 ps from lock      the ten cycles
any      whole deck, 300 cycles, make loop-corners     DIV 1 ns late        lock, power, last ten cycles
=======  ============================================  ===================  ==============================

The whole deck from the 1 ns step is selected with ``LEAJIT_WHOLE_DECK=1`` (or ``--whole``) and runs
outside CI. In every transistor run the ten judged cycles give sub_count_errors (reference cycles
without exactly one divider edge, and divider cycles without N CK edges) and sub_sign_errors (decisions
whose correction of the ring has the wrong sign, judged against the decision itself). The checks behind
sub_sign_errors are described in doc/notes/loop-substitute-sign-judging.md.

2. Short deck at tt
-------------------

The bench reads the bias block's preset levels, runs the logic's band search on the ring alone,
measures the kappa chord and the tangent at the estimated VCTRL, and settles the bias block's
switched-capacitor line with the pump as its load. One short run of the whole deck with the tracking
paths idle (ACQ high) then gives the ring's frequency, the divider's first edge after the first REF edge
at 40 ns, and REFD's delay and dt with the dither taken out. VCTRL is moved once along the tangent kappa
when the run lies more than 20 ppm from N·f_ref, and the divider's edge is moved by the same change from
the ring's start, so no second short run is made. DT moves as the calibration's coarse estimate moves
it, and dt is then scaled by (DT + 1) as the table takes it.

The main run places REF so that the divider is 150 ps late at the detector at the first tracked edge,
and releases ACQ 5 ns before it. In the trial run at tt (80 cycles) the phase error entered the 50 ps
window 28 cycles in and stayed there, so 76 tracked cycles leave about 48 locked cycles against the 40
that lock_short_tt asks for.

3. Two-run substitute at ss and ff
----------------------------------

The ring is fitted in one run of ring, divider, output buffer, bias block and both detectors from the
netlist, the loop open, with VCTRL stepped through the estimated operating point and 30 mV either side,
then VPROP 200 mV either side of VMID at the operating point. Each point is held 8 ns before its CK
edges are timed over 40 ns. The fit is a quadratic in VCTRL and in VPROP, because the settling run moves
VCTRL by a few millivolts. The same run gives the transistor divider's 10-90% rise time and delay behind
CK, which the behavioural divider takes (doc/notes/loop-substitute-divider-edge.md).

The settling run keeps every block but the ring and divider on transistors, and integrates the fitted
frequency on a node. Its largest step is 1 ns, with time points every 60 ps from 150 ps before to 270 ps
after each expected REFD edge. Its pre-run uses the same step for REFD's delay and dt, and takes the
divider's first edge from the integrated phase, which needs no time points. DT and the pump code are
set from that dt. The ten transistor cycles then start from the settling run's VCTRL and VINT, with REF
placed 20 ps from the settling run's mean error, after one first pass that ends at the divider edge
nearest the first REFD edge.

4. Results
----------

The figures below come from ``signoff sim -j 1 signoff/leajit.toml loop --corner C`` of the committed
bench (schematic with wire loads), each run beside one other loop run and the other simulations on the
machine (load average 12 to 15 on 8 cores, falling to 0.3 during the ff run).

The ten judged cycles of each run are printed one a line by the bench (decision, mean CK period and
its change, VPROP less VMID, VINT move). The figures of the runs are given in the table below.

==========================  ===================  ===================  ===================
figure                      tt                   ss                   ff
==========================  ===================  ===================  ===================
run                         short whole deck     two-run substitute   two-run substitute
band                        12                   14                   9
DT, true dt                 4, 9.38 ps           3, 10.88 ps          9, 16.10 ps
pump code (r, m)            (2, 54)              (2, 38)              (4, 32)
start error                 139.6 ps             993.5 ps             993.4 ps
cycles to lock              28                   226                  202
locked_cycles               48 of 76             134 of 360           158 of 360
mean error, last 20 cycles  -22.6 ps             -12.4 ps             -6.7 ps
sub_count_errors            0                    0                    0
sub_sign_errors             0 (7 period, 10      0 (6 period, 10      0 (8 period, 10
                            VPROP, 4 VINT        VPROP, 4 VINT        VPROP, 2 VINT
                            judged)              judged)              judged)
power_mw                    2.576 mW             not a row here       not a row here
bench minutes               25.3                 28.3                 11.5
==========================  ===================  ===================  ===================

At ss the behavioural divider took a 249.8 ps edge (10-90%) and a 624 ps delay behind CK from the
transistor divider, the fit gave kappa 0.586 /V and kappa_P/kappa 0.0191, and the ten transistor cycles
started 19.3 ps from the settling run's mean error, with the transistor ring 10.8 ppm fast against the
fit. At ff the divider's edge was 185.4 ps with a 383 ps delay, kappa 0.320 /V and kappa_P/kappa
0.0191, and the ten cycles started 17.9 ps from the settling run's mean error. DT moved from 4
(5.05 ps) to 9 by the coarse estimate, where the settling run read 16.10 ps, since the DTC's steps are
not in proportion to DT + 1 at ff. The first ff run, with time points only about REFD, did not move
from the 1 ns step (doc/notes/loop-substitute-div-race.md). In the ten cycles at tt and ss VMID swung
with the decisions, so the ring's period stepped by about twice what VPROP less VMID alone gives
(doc/notes/loop-vmid-decision-step.md).

The trial run at tt before the cut to 76 cycles (80 tracked cycles, code (2, 54), DT = 4) started
138.6 ps from lock, settled in 28 cycles and ended with 52 locked cycles, 2.576 mW, 0 count errors and
0 sign errors (7 period, 10 VPROP and 2 VINT checks judged).

5. Run time
-----------

The whole deck takes 822 steps a reference cycle at its 25 ps largest step at every corner. Its speed
depends on the machine's load, as the table below gives for the short runs of the whole deck.

=============================================  ==============  ==========================================
figure                                         value           run
=============================================  ==============  ==========================================
seconds a 1000 steps, machine idle             10.4            short run at tt, load average under 1
seconds a 1000 steps, machine loaded           19.6 to 23.7    short runs at tt, load average 10 to 15
seconds a 1000 steps, earlier reference        12.4            main run at tt, load average 5.5 to 9.2
=============================================  ==============  ==========================================

The time of each step of the ss and ff runs is given in the table below. The ss run had the machine
as loaded above, and the ff run came after the load fell (load average 7 to 0.3).

=============================================  ==========  ==========  ==================================
step                                           ss          ff          note
=============================================  ==========  ==========  ==================================
levels and band search                         1.3 min     0.6 min     ring alone, 90 ns a band
kappa chord                                    1.3 min     0.5 min     ring alone, VLO, VMID and VHI
bias block settled                             3.3 min     1.2 min     bias and pump, 1.5 us
ring fit and divider edge                      2.1 min     1.1 min     one run, five points
settling pre-run                               0.3 min     0.1 min     behavioural ring and divider
settling run, 360 cycles                       14.3 min    6.1 min     186 and 178 steps a cycle
first pass and ten transistor cycles           5.8 min     2.0 min     whole deck, 51 ns and 242 ns
whole bench                                    28.3 min    11.5 min
=============================================  ==========  ==========  ==================================

The time of each step of the tt run is given in the table below. The machine's load fell during its
main run, which took 15.2 s a 1000 steps where the short run had taken 23.7 s.

=============================================  ==============  ==========================================
step                                           time            note
=============================================  ==============  ==========================================
levels and band search                         1.2 min         ring alone, 90 ns a band, four bands
kappa chord and tangent                        1.9 min         ring alone, 100 ns a point, five points
bias block settled                             2.8 min         bias and pump, 1.5 us with REF running
short run of the whole deck                    2.6 min         5755 steps, REF from 40 to 140 ns
main run, 76 cycles                            16.8 min        64764 steps
whole bench                                    25.3 min
=============================================  ==============  ==========================================

At the 12.4 s a 1000 steps of the earlier reference run the main run alone takes 13.4 minutes and the
preparatory runs about 4.4, so the tt bench needs about 18 simulation minutes there, over the 15 that
``make`` is given. The main run is set by the loop: 28 cycles to lock from 150 ps and 40 locked cycles
at 822 steps a cycle take 12 minutes at that speed, before any preparatory run.

6. Whole deck from the 1 ns step
--------------------------------

``make loop-corners`` runs the whole transistor deck from the 1 ns step at tt, ss and ff, each through
``signoff sim`` into its own folder (``make -j3 loop-corners`` runs them side by side), and keeps each
log in build/loop-corners. It runs outside CI. The results of the second deck, before the third
revision's benches, are given in the table below (schematic with wire loads, DT = 4 at tt and 6 at ff).
Cycles to lock is the reference cycle after which every phase error stays within 50 ps.

=======  ============  ==============  ===============  ============  ==========  ============
corner   code (r, m)   cycles to lock  locked cycles    power         main run    whole bench
=======  ============  ==============  ===============  ============  ==========  ============
tt       (2, 53)       266             34               2.58 mW       52.1 min    62.4 min
ss       not run       not run         not run          not run       not run     not run
ff       (3, 48)       259             41               3.89 mW       54.3 min    62.9 min
=======  ============  ==============  ===============  ============  ==========  ============

Those runs took their pump codes from a measurement of several codes in one run, which read neighbouring
codes almost alike (doc/notes/loop-pump-code-settling.md). The bench now takes the code whose nominal
current is nearest the calibration's target, as the logic does, and measures no pump current itself.
The whole deck from the 1 ns step has not been run with the present bench.
