.. ==============================================================================
.. design_review.rst    Leajit design review table
.. ==============================================================================

Leajit design review
====================

1. Scope
--------

The architecture was reviewed against the specification before any block was designed. Each fault
below was shown with a failing case, and the plan was changed to fix it. The table gives the
project's covering test or run, and whether that test exists yet. A test that is planned is also an
open item in ``signoff/pending`` where it belongs to a row or a part of the specification.

2. Serious faults
-----------------

The serious faults are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - exists
   * - 1
     - Gain set for a 2 MHz proportional crossover puts the -3 dB point of the jitter transfer at
       3.2 to 3.3 MHz, above the 2.8 MHz row, and cutting gain alone raises peaking past 2 dB.
     - serious
     - Design to the -3 dB point: I_cp R' kappa = 1.1e-4 at sigma = 10 ps with R C1 = 800 ns
       gives 2.05 MHz and 0.95 dB, and holds both rows for a gain error of -28% to +27%.
     - rows bandwidth and peaking (model bench) at every corner and N, and one tone run at tt
     - no
   * - 2
     - kappa spans 0.3 to 0.6 /V over bands and corners, invisible to the sigma calibration, so
       bandwidth falls to 1.2 MHz at kappa = 0.3.
     - serious
     - The logic measures kappa with 128-cycle counts at VLO and VHI and folds it into ICP and
       I_acq. The ring's tuning current comes through a degenerated V-to-I.
     - ring bench (kappa of every band at -40 and 125 C); model runs at ss and ff
     - ring bench yes, model no
   * - 3
     - With x = dt/sigma allowed from 0.5 to 2, a start at dt = 20 ps and sigma = 10 ps stays at
       x = 1.7, and jitter, pump current and estimate error all grow.
     - serious
     - Keep x within 0.7 to 1.2 with a 2.25 ps step (2.25 to 36 ps), budget the dither's jitter,
       and use a range and mantissa pump code.
     - model at tt with dt forced to each step; logic bench case started at dt = 24 ps
     - no
   * - 4
     - The latency between a decision and its dither sign was undefined, so a one-cycle slip gives
       -m and a varying latency dilutes m.
     - serious
     - DSIGN(n) moves REFD edge n+1, whose decision is captured on the falling REF edge and
       paired with DSIGN(n). m <= 0 sets CAL_FAIL.
     - capture bench (dtc, bbpd and a kit flip-flop, 20 cycles at the largest dt); logic bench
       case with one extra cycle of latency
     - capture bench yes, logic case no
   * - 5
     - The DTC's nominal ends sat exactly on the dtc_small and dtc_large limits.
     - serious
     - Nominal steps of 2.25 to 36 ps, with the rows run at -40 and 125 C at every corner.
     - rows dtc_small and dtc_large (dtc bench)
     - yes
   * - 6
     - Hand-over after 8 sign changes in 32 cycles times out under correlated jitter and a 10 to
       15 ps offset, so lock_time fails.
     - serious
     - Hand over after 32 slip-free cycles and a 64-cycle wait. Sign changes count only for the
       lock flag. The model's ring noise is a random walk on the phase node.
     - model lock runs at ss and ff with accumulated jitter and a +-15 ps offset
     - no
   * - 7
     - A one-sided binary band search at ss-cold leaves the target 8 to 10% below f(VMID), so
       VCTRL pins and acquisition fails on the same band three times.
     - serious
     - A fifth window picks the nearer band, the kappa windows check reach, and a saturated VCTRL
       steps one band.
     - model lock with the target one band step below f(VMID); row band_overlap at both
       temperatures
     - band_overlap yes, model no
   * - 8
     - An extracted ring runs at 0.45 to 0.8 of its bare schematic, so a 1.1 GHz schematic top can
       miss range_high.
     - serious
     - The schematic with wire loads reaches at least 1.2 GHz at ss at both temperatures, and the
       divider counts at the ring's top at every corner.
     - ring bench at ss (f_max_mhz at -40 and 125 C); row divide_ratio (div bench driven by the
       ring at its top)
     - yes
   * - 9
     - At -92 dBc/Hz at 1 MHz the ring alone gives 7.6 to 9 ps after the loop against a 6 ps share.
     - serious
     - At most -96 dBc/Hz at 1 MHz with flicker (1/f3 corner at most 300 kHz) in at most 5 mW,
       with long starving devices.
     - row jitter from the Python budget with the ring's .noise and the loop's error transfer
     - no
   * - 10
     - A 1 ns phase step settles in 7 to 17 us, so the transistor deck may need 15 to 34 minutes a
       corner.
     - serious
     - Loop and model are separate benches of one script. The deck's time per 1000 steps is
       recorded, and the two-run substitute is used where a corner passes 30 minutes.
     - ``make timing`` (recorded in doc/loop_timing.rst) and the wall time that CI prints
     - yes

3. Minor faults
---------------

The minor faults are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - exists
   * - 1
     - Acquisition phase margin is 41 degrees at kappa = 0.3.
     - minor
     - I_acq is scaled by the measured kappa.
     - model acquisition runs at ss and ff
     - no
   * - 2
     - The sigma estimate reads 5 to 13% low because the loop reacts to the dither.
     - minor
     - The model sets the correction in the ICP table.
     - model calibration run; loop bench prints sigma_est_ps beside the injected sigma
     - loop bench yes, model no
   * - 3
     - The proportional gain is R (C1/(C1+C2))^2, not R.
     - minor
     - R' is used in every equation, the loop bench included.
     - loop bench (pump current from R')
     - yes
   * - 4
     - The estimate's 7% is a 2-sigma figure near x = 1.
     - minor
     - Budgeted as such.
     - model calibration run
     - no
   * - 5
     - The band-search counter runs in the DIV domain at up to 140 MHz.
     - minor
     - The flow constrains DIV as its own clock.
     - flow rows
     - no
   * - 6
     - The lock reference must be REFD at the detector with the dither removed.
     - minor
     - The lock figure is measured that way.
     - loop bench (locked_cycles)
     - yes
   * - 7
     - Calibration must finish three estimates by about 76 us.
     - minor
     - Calibration starts at hand-over with a relaxation of 2/3.
     - row cal_time (model)
     - no
   * - 8
     - The offset budget must include the mean and the aperture.
     - minor
     - The offset is found by a search on edge spacing, which includes both.
     - row pd_offset (bbpd bench, 30 mismatch samples)
     - yes
   * - 9
     - A noiseless transistor run saturates m and would trip the calibration.
     - minor
     - The transistor deck and the model run it is compared with hold ICP and dt.
     - loop bench (codes held)
     - yes
   * - 10
     - Pump currents of 4 nA meet switch charge and leakage at 125 C.
     - minor
     - Units never turn off and steer to a dump node held at VCTRL.
     - cp bench at ff (125 C) with the lowest code
     - yes
   * - 11
     - A single-type op-amp input pair cannot cover VCTRL 0.4 to 1.3 V at 1.71 V and ss.
     - minor
     - The op-amp input is complementary.
     - cp bench at ss (op-amp error over VCTRL 0.4 to 1.3 V)
     - yes
   * - 12
     - A change of N must restart band search, and the divider's reset must release without DIV
       running.
     - minor
     - The logic drives RSTB and goes to band search on a new N.
     - logic bench
     - no
   * - 13
     - dt must be half the difference of the two delays, the same in bench and ICP table.
     - minor
     - The dtc bench and the loop bench both measure it so.
     - dtc bench, loop bench (dt_ps)
     - yes
