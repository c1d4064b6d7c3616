.. ==============================================================================
.. loop_corners.rst     whole transistor deck from the 1 ns step, run record
.. ==============================================================================

Leajit whole-deck runs from the 1 ns step
=========================================

1. Runs
-------

``make loop-corners`` runs the whole transistor deck at tt, ss and ff from the 1 ns phase step,
outside the sign-off, with every analog block on transistors (schematic with wire loads), 10 ps rms
of seeded Gaussian jitter on REF, and DT and the pump code set as the calibration would set them.
Each run is recorded below with its date, failures included.

.. list-table::
   :header-rows: 1

   * - date
     - blocks
     - corners
     - result
   * - 2026-12-23
     - revision-2 blocks with the locked limits of that day (before the stiff R_P return, the pump's
       start-up drive and the divider's output stages)
     - tt, ss and ff together, at a lowered priority beside seven design runs (load average 12 to
       15 on 8 cores)
     - not finished. All three main runs had reached 24% to 29% of their 6.11 us after 45 to 52
       minutes, so each would have needed about three hours against the bench's 120-minute
       time-out, and the runs were stopped to free the machine. No lock figure was made.
   * - 2026-12-23
     - the present blocks (commit 0fe2fd7: stiff R_P return, pump start-up drive, divider output
       stages), run outside signoff by ``make -j3 loop-corners``
     - tt (band 12, DT 4, code (2, 56)), ss (band 14, DT 3, code (2, 38)) and ff (band 10, DT 7,
       code (3, 43)) together, beside a clean-clone CI run for 47 of its minutes
     - finished at every corner, from a 995 ps start: 41 (tt), 68 (ss) and 105 (ff) locked cycles at
       the end of 300 tracked cycles, 0 count and 0 sign errors in the last ten cycles at each,
       2.63 mW (tt), 1.94 mW (ss) and 3.32 mW (ff), 70.6, 70.5 and 67.8 bench minutes.

The earlier whole-deck figures from the 1 ns step are those of the revision-2 design runs in
doc/loop_timing.rst (tt 34 and ff 41 locked cycles).
