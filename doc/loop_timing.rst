.. ==============================================================================
.. loop_timing.rst      closed-loop deck run time
.. ==============================================================================

Closed-loop deck run time
=========================

1. Cost of the deck
-------------------

The loop bench runs the whole transistor deck (every analog block of analog/pll.sp, schematic with wire
loads) at one corner. Its largest time step is 25 ps, 50 steps a cycle at 800 MHz, so ngspice takes
about 818 steps a reference cycle at every corner. The run time is set by the number of reference cycles
and by how much of a core each run gets.

The figures below come from the loop bench at tt on the 8-core machine while four to seven other
simulations of the project ran beside it. The full run is ``signoff sim`` of the loop bench at tt on
2026-12-22 (schematic with wire loads, ring of that day), from a copy of signoff/leajit.toml whose only
change is a 120-minute time-out.

=============================================  ==============  ==========================================
figure                                         value           run
=============================================  ==============  ==========================================
steps a reference cycle                        817 to 818      short trim runs (``make timing``)
seconds a 1000 steps, short trim runs          8.1 to 12.1     short trim runs at tt
seconds a 1000 steps, main run                 8.26            full run, 326053 steps in 44.9 min
preparatory runs                               5.3 min         full run
whole bench                                    49.9 min        full run
memory a step with every node kept             20 kB           160 ns of the deck, with and without save
memory of a 390-cycle run, every node kept     6.6 GB          from the line above
memory of a 390-cycle run, written vectors     0.58 GB         main run at tt, resident size
=============================================  ==============  ==========================================

The main run keeps only the eight vectors that it writes (``save`` in its control section). With every
node kept, the three corners' runs would need about 20 GB together, close to the machine's 23 GB, and the
160 ns comparison ran 4% slower.

2. Run length
-------------

The main run is 390 reference cycles (7.8 us). The discrete-time loop (``python3 model/bbloop.py``,
20 seeds) with ICP set from the table dt as the calibration sets it settles the 1 ns step within the
cycles given in the table below, for the true dt and kappa that the loop bench measured at each corner.

=======  ========  ========  ============  ==============  ==============
corner   true dt   kappa     ICP           median cycles   largest cycles
=======  ========  ========  ============  ==============  ==============
tt       9.15 ps   0.463/V   18.48 nA      276             304
ss       14.84 ps  0.586/V   17.81 nA      234             240
ff       6.46 ps   0.46/V    21.35 nA      246             250
=======  ========  ========  ============  ==============  ==============

The transistor loop of the earlier clean-clone sign-off run, whose ICP did not follow dt, settled in 275
cycles at tt, 287 at ss and 328 at ff. With ICP set from the table dt and the ring of the full run in
section 1, the loop bench at each corner gave the figures in the table below (tt from that run, ss and ff
from copies of signoff/leajit.toml with the same 120-minute time-out, run beside it).

=======  ========  ===========  =========  ==============  ================  ================
corner   true dt   ICP up       settling   locked cycles   mean error, last  run
=======  ========  ===========  =========  ==============  ================  ================
tt       9.15 ps   18.53 nA     5.94 us    93              -12.2 ps          full run, tt
ss       14.82 ps  17.87 nA     7.26 us    27              -22.7 ps          loop bench, ss
ff       6.46 ps   21.02 nA     4.90 us    145             -9.5 ps           loop bench, ff
=======  ========  ===========  =========  ==============  ================  ================

The mean error is that of the last 20 cycles. At tt and ff the loop settles as the discrete-time model
predicts. At ss its last excursion beyond 50 ps comes about 120 cycles after the model's settling, and
with a mean error of about -23 ps the window holds only 27 cycles in a row at the end. A longer run does
not raise that count much, because it is set by how often the jitter about that offset leaves the window.
The run length is kept at 390 cycles.

3. Preparatory runs
-------------------

Before the main run the bench finds the band and kappa on the ring alone, trims VCTRL on the whole deck
with the pump off, and measures the pump code's currents. The time of each step at tt is given in the
table below.

=============================================  ==============  ==========================================
step                                           time            note
=============================================  ==============  ==========================================
band search, 16 bands at VMID                  64 s            ring alone, 90 ns each
VCTRL estimate and kappa                       about 25 s      ring alone, 100 ns each, five points
trim on the whole deck                         90 to 145 s     260 ns a run, two or three runs
pump code and currents                         6 s             operating points of cp and bias
=============================================  ==============  ==========================================

The ring's first ten cycles after its enable run about 2.5% fast while its bias settles, so the VCTRL
estimate is taken from the 20th to the 36th rising edge, and kappa is the slope over +-10 mV at that
estimate. The first trim run then lands within about 800 ppm of the target, and at tt and ff the second
is within the 20 ppm that the trim asks for, where three runs were needed before. At ss it took three.

4. CI wall time
---------------

signoff starts the runs in the order of the rows, and the locked rows of the specification come before
the project's own. The loop rows (lock_tt, lock_corners, power) follow pd_offset, dtc_small, dtc_large and
divide_ratio there, so the three loop runs start behind the bbpd, dtc, ring and div runs whatever the
order of the benches in signoff/leajit.toml. ``.ci/run`` runs signoff with as many workers as the
machine has cores.

The clean-clone run of ``.ci/run`` on 2026-12-22 (8 cores, empty HOME) took 3765 s. Set-up and tests took
under a minute, the loop runs started about 17 minutes in, and each then took about 45 minutes with a core
of its own, of which the main run was 44 to 45 minutes. The wall time is over the 60-minute aim by about
3 minutes. The earlier clean-clone run took 4099 s with ``-j 12``.

The bench's time-out in signoff/leajit.toml (``minutes``) is 100 minutes, to leave room for a loaded
machine. An earlier full run at tt with a 60-minute time-out was stopped by signoff before its main run
ended.
