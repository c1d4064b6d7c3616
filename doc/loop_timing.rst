.. ==============================================================================
.. loop_timing.rst      closed-loop deck run time
.. ==============================================================================

Closed-loop deck run time
=========================

1. Timed steps
--------------

The whole transistor deck (every analog block of analog/pll.sp, at tt) was timed before the first full
run, as ``make timing`` does. That command runs the bench's short trim runs (8 reference cycles after
100 ns of start-up) and reads the step count and the transient analysis time that ngspice reports.
The figures below come from the run of 2026-12-21 on the 8-core machine, with six other simulations
running beside it, so an idle machine will run faster.

The measured figures are given in the table below.

===================================  ===========
figure                               value
===================================  ===========
accepted steps in the short run      10637
seconds per 1000 steps               7.42
steps per reference cycle            818
largest step                         25 ps
projected main run (420 cycles)      42.5 min
===================================  ===========

2. Consequence
--------------

The main run of the loop bench is 390 reference cycles (7.8 us). The discrete-time loop at the design
values (``python3 model/bbloop.py``, 20 seeds) settles the 1 ns step within 274 to 278 cycles, so the
run leaves room for the 20 locked cycles that the lock row asks for and for a slower transistor loop. At the timed rate it takes about 40 minutes a corner, over
the 30 minutes after which the specification allows the two-run substitute. The substitute is not built
yet, so every corner runs the whole deck, and the wall time that ``.ci/run`` prints records the cost.
