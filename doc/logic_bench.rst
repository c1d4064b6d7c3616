.. ==============================================================================
.. logic_bench.rst      the logic's testbenches and their figures
.. ==============================================================================

Logic testbenches
=================

1. Benches
----------

The logic is checked by two Icarus benches that ``tb/run.py`` builds and runs with fixed seeds. The
bench ``logic`` of signoff/leajit.toml runs that script once (no_corners), and its three figures are
judged by the locked rows logic_bench, logic_checked and logic_reset.

The reset bench (``tb/reset_tb.sv``) holds rst_n low from power-up for 20 REF cycles, releases it between
REF edges, runs 600 cycles, asserts reset again in the middle of a cycle and repeats. REF runs throughout
and every other input is held at a known level. On every falling REF edge each of the 16 register
addresses is applied in turn, so every output bit, reg_rdata's read paths included, is sampled. An
output bit that is ever x or z counts once in reset_unknowns.

The loop bench (``tb/loop_tb.sv``) closes leajit_ctrl around a behavioural loop written in the bench,
with real arithmetic at 1 fs resolution. Each case releases reset, runs until calibration has settled
(or failed) and then 10 µs more, and is judged from what it recorded. Every judged check prints one line
with the case, the check and its figure. ``tb/run.py`` adds the checks that need tools/leajit/gain.py,
prints each failed check as a miss, and exits non-zero when a bench cannot be built or run or its
output cannot be read.

The figures printed by ``tb/run.py`` are listed below.

==============  ===============================================================  ===========
figure          meaning                                                          row
==============  ===============================================================  ===========
reset_unknowns  output bits ever unknown in the reset bench                      logic_reset
checks          judged checks of the loop bench, those judged by run.py included logic_checked
failures        failed checks                                                    logic_bench
==============  ===============================================================  ===========

2. Behavioural loop
-------------------

The loop is a phase-domain model of the blocks around the logic. REF has seeded Gaussian edge jitter
of 0.5 ps rms. The DTC gives REFD = REF + 1 ns + u·(DT+1) for DSIGN = 1 and − u·(DT+1) for DSIGN = 0,
with DSIGN and DT taken as the logic set them at the previous REF edge, and u is the case's corner step.
The ring's frequency is

   f = f_mid(B) · (1 + κ·ΔV + κ·b·ΔV²) · (1 + κ_P·(VPROP − VMID)),   ΔV = VCTRL − VMID,

with f_mid(B) = f_8 · r^(B−8), κ_P = κ/50 and VMID = 0.85 V. The parabola is continued as a straight
line where its slope would fall below 5% of κ, so f rises monotonically. Each CK edge is an event, and
its period carries a seeded random walk. The divider counts CK edges from the edge after RSTB rises,
raises DIV first at count 7 and then every N counts, as the divider's bench finds it, takes N at each
DIV edge, and drives the Johnson position code of the CK count modulo 24. The code changes 0.4 ns after
its CK edge (the divider's P lines lag CK by 0.3 to 0.56 ns) while DIV changes on the edge, so a REF edge
between them reads the new DIV count with the old position. RSTB low clears
the count, DIV and the position code.

The detector decides at each DIV edge against the nearest REFD edge, adds its own Gaussian noise and
the case's offset, and holds BUP from 1 ns after the later edge until the next decision. Its noise is
chosen so that, with the REF jitter, the timing noise at its inputs has the case's σ. In acquisition
(ACQ and PFDEN high) the PFD drives the code's current into C2 for the time between the REFD and DIV
edges, as a three-state detector pairs them. In tracking the decision steers I_P into R_P (VPROP, with
τ_P = 1 ns) and I_P/100 into C1. R = 20 kΩ joins VCTRL (C2 = 0.8 pF) to VINT (C1 = 40 pF). The code's
current is 10 nA·m·2^r times u/1.988 ps, since I_P·R_P follows the DTC's R·C by design. PRESET and
PSEL pull VCTRL and VINT to VMID, VLO or VHI (VMID ∓ 0.2 V) through a first-order settling of 0.2 µs
(0.33 µs in the cases at the ss step), and VPROP is held at VMID in acquisition and while preset.

The values common to every case are given below. A case changes only what the case table names.

=====================  ================  =====================================================
quantity               value             note
=====================  ================  =====================================================
N                      16                800 MHz
f_8, r                 600 MHz, 1.065    band ladder near the ring bench's
κ, b                   0.45 /V, −0.3 /V  slope at VMID and curvature
σ                      10 ps             at the detector's inputs
u                      2.0 ps            tt; 1.28 ps at ss and 3.26 ps at ff
ring random walk       0.2 ps            rms per CK cycle
detector offset        0
=====================  ================  =====================================================

The bench also carries an ideal correlator. It pairs every tracked decision with the dither sign
that moved the REFD edge it was made against, and its σ at the final DT is printed with each case.
The loop's own wander inside the dither's dead zone adds to the detector's noise, so at DT far above
σ this σ reads well above the case's, and near x = 1 within a few percent of it.

3. Cases
--------

Every case runs the checks of section 4. The cases and what each adds are listed below.

.. list-table::
   :header-rows: 1

   * - case
     - condition
     - adds
   * - tt_sigma3, tt_sigma7, tt_sigma15, tt_sigma30
     - σ = 3, 7, 15 and 30 ps, u = 2.0 ps
     -
   * - tt_sigma3p5
     - σ = 3.5 ps, u = 2.0 ps
     -
   * - ss_sigma3, ss_sigma7, ss_sigma15, ss_sigma30
     - σ over 3 to 30 ps, u = 1.28 ps
     -
   * - ff_sigma3, ff_sigma7, ff_sigma15, ff_sigma25, ff_sigma30
     - σ over 3 to 30 ps, u = 3.26 ps
     -
   * - ff_sigma1_fail
     - σ = 1 ps at u = 3.26 ps, ring walk 0.02 ps
     - CAL_FAIL set, DT and ICP held after it
   * - ss_sigma80_fail
     - σ = 80 ps at u = 1.28 ps
     - CAL_FAIL set, DT and ICP held after it
   * - latency_fail
     - the detector's decision one REF cycle late
     - CAL_FAIL set, DT and ICP held after it
   * - dt_start0, dt_start31
     - DT_START written as 0 and 31
     - DT at the first hand-over equals DT_START
   * - kappa0p30, kappa0p62
     - κ = 0.30 and 0.62 /V, b = −0.8 /V, N = 12
     - KAPPA against the slope at 600 MHz
   * - band_below
     - N = 12, target one band step (6.5%) below band 8's f(VMID), κ = 0.30, b = 1.5
     -
   * - band_retry_vhi
     - N = 12, r = 1.13, κ = 0.30, b = 2.4, target 4% below band 8's f(VMID), outside its reach
     - a band change while VCTRL is held at VLO or VHI (the retry); the band kept works 0.19 V above
       VMID, near VHI
   * - walk_offset_plus15, walk_offset_minus15
     - ring walk 1 ps a CK cycle, detector offset +15 and −15 ps
     -
   * - new_n
     - N = 10 written 5 µs after LOCK
     - LOCK cleared within 5 µs, a second κ measurement (four or more entries into VLO or VHI) at the new
       N, LOCK within 20 µs and CAL_DONE within 80 µs of the write
   * - lock_loss
     - ring frequency up 2% 5 µs after LOCK
     - LOCK cleared within 5 µs, acquisition again with no second κ measurement and the DT of the loss
       kept, LOCK within 20 µs and CAL_DONE within 80 µs of the jump
   * - bad_writes
     - after LOCK: N = 20, an ICP override with a mantissa of 20, writes to KAPPA and STATUS
     - each refused with BAD_WRITE, BAD_WRITE cleared by a read of STATUS, registers unchanged, a valid
       write taken without BAD_WRITE

4. Checks
---------

The checks that every case makes are listed below, with their limits. Times are counted from the
release of rst_n.

.. list-table::
   :header-rows: 1

   * - check
     - passes when
   * - setup_writes
     - N and DT_START read back as written (cases that write them, 4 cycles after release)
   * - start_sequence
     - OSCEN rises at least 100 cycles after EN, RSTB at least 8 cycles after OSCEN, and ACQ at least
       3 µs after EN
   * - band_reach
     - N·f_ref lies between the final band's f(VLO) and f(VHI)
   * - kappa
     - KAPPA within ±2% of the model's slope at N·f_ref divided by N·f_ref
   * - no_reach_fail
     - REACH_FAIL clear
   * - lock_time
     - LOCK within 20 µs
   * - lock_held
     - LOCK never falls after it is first set (cases without a new N or a jump)
   * - frequency
     - 500·N ± 2 CK edges in the last 500 REF cycles
   * - cal_time, no_cal_fail
     - CAL_DONE within 80 µs (of the write or jump, where there is one) and CAL_FAIL never set
   * - icp_acquisition
     - ICP during acquisition is gain.py's nearest code to 5.4 µA/κ (12 µA at 0.45 /V) for the KAPPA read, within one code
       step (1/32)
   * - icp_handover
     - ICP after hand-over is the nearest code to gain.py's pump_target at σ = 10 ps and x = 1 for the
       KAPPA read, within one code step
   * - icp_settled
     - the settled ICP within ±10% of gain.py's nearest_code of pump_target for the case's σ and u at
       the DT the logic kept, with the model's κ at N·f_ref
   * - sigma_estimate
     - SIGMA within ±20% of gain.py's σ in table units for the case's σ and u
   * - dither_sign
     - DSIGN held at 0 before the first hand-over and toggling on every REF edge in tracking
   * - no_unknowns
     - no output bit x or z on any falling REF edge
   * - rstb_release
     - RSTB never rises within 4 REF cycles of a DIV edge
   * - n_under_rstb
     - N changes only while RSTB is low
   * - code_ranges
     - the ICP mantissa stays within 32 to 63
   * - position_reads
     - ERRORS counts no invalid position read

The logic keeps any DT whose x lies in 0.6 to 1.4, and the pump target grows with x at a fixed σ, so
ICP is judged at the DT that the logic kept. Its tolerance allows a code step (3.2%) and the 4% settling
rule. The tolerance on SIGMA is set from one estimate's error (4% to 7% at 1σ, design review section
4) and from the loop's reaction to the dither (5% to 13%, design review section 3). In the bench that
reaction reads high, not low, because the ring's wander inside the dither's dead zone adds to the
detector's noise (the ideal correlator of section 2).

5. Results
----------

The figures below come from one run of ``signoff sim -j 1 signoff/leajit.toml logic --corner tt`` on
the logic at commit e527cbc and the benches of the commit that follows it (divider's first DIV edge at
CK count 7, position code 0.4 ns behind CK), behavioural loop, Icarus 13.0. The run took 41 s of wall
time on one core, under one simulation minute.

==============  ======  =====  =======
figure          value   limit  row
==============  ======  =====  =======
reset_unknowns  0       0      met
checks          546     200    met
failures        17      0      missed
==============  ======  =====  =======

Each case's final state is given below. Times are counted from the release of rst_n, and "never"
means not within the case's run (110 µs, or 110 µs after a write or jump). ICP is given as range and
mantissa. In new_n LOCK came again 19.03 µs after the write, and in lock_loss 1.05 µs after the jump.

.. list-table::
   :header-rows: 1

   * - case
     - band
     - ICP
     - DT
     - SIGMA (ps)
     - KAPPA (model)
     - LOCK (µs)
     - CAL_DONE (µs)
   * - tt_sigma3
     - 13
     - 1.46
     - 1
     - 3.27
     - 0.4771 (0.4787)
     - 18.09
     - 92.85
   * - tt_sigma3p5
     - 13
     - 1.44
     - 1
     - 4.25
     - 0.4771 (0.4787)
     - 18.09
     - 52.31
   * - tt_sigma7
     - 13
     - 2.59
     - 4
     - 7.51
     - 0.4771 (0.4787)
     - 18.09
     - 49.13
   * - tt_sigma15
     - 13
     - 3.59
     - 9
     - 15.08
     - 0.4771 (0.4787)
     - 18.09
     - 45.95
   * - tt_sigma30
     - 13
     - 4.44
     - 15
     - 28.93
     - 0.4771 (0.4787)
     - 18.09
     - 42.77
   * - ss_sigma3
     - 13
     - 2.33
     - 2
     - 5.06
     - 0.4768 (0.4787)
     - 19.37
     - 50.41
   * - ss_sigma7
     - 13
     - 3.33
     - 5
     - 11.39
     - 0.4734 (0.4787)
     - 19.37
     - 50.41
   * - ss_sigma15
     - 13
     - 4.47
     - 15
     - 24.35
     - 0.4734 (0.4787)
     - 19.37
     - 44.05
   * - ss_sigma30
     - 13
     - 4.50
     - 15
     - 49.86
     - 0.4768 (0.4787)
     - 19.37
     - 44.05
   * - ff_sigma3
     - 13
     - 1.48
     - 0
     - 2.51
     - 0.4771 (0.4787)
     - 18.09
     - never
   * - ff_sigma7
     - 13
     - 2.37
     - 2
     - 4.87
     - 0.4771 (0.4787)
     - 18.09
     - never
   * - ff_sigma15
     - 13
     - 2.56
     - 4
     - 8.89
     - 0.4814 (0.4787)
     - 18.09
     - never
   * - ff_sigma25
     - 13
     - 3.51
     - 8
     - 14.61
     - 0.4771 (0.4787)
     - 18.09
     - 106.97
   * - ff_sigma30
     - 13
     - 3.55
     - 9
     - 18.08
     - 0.4814 (0.4787)
     - 18.09
     - 86.49
   * - ff_sigma1_fail
     - 13
     - 1.47
     - 0
     - 2.05
     - 0.4814 (0.4787)
     - 18.09
     - no CAL FAIL
   * - ss_sigma80_fail
     - 13
     - 5.52
     - 31
     - 105.58
     - 0.4768 (0.4787)
     - 19.37
     - CAL FAIL at 45.59
   * - latency_fail
     - 13
     - 2.55
     - 31
     - 0
     - 0.4771 (0.4787)
     - 18.09
     - CAL FAIL at 56.45
   * - dt_start0
     - 13
     - 3.33
     - 5
     - 10.07
     - 0.4771 (0.4787)
     - 18.09
     - 45.95
   * - dt_start31
     - 13
     - 3.34
     - 5
     - 9.99
     - 0.4814 (0.4787)
     - 18.09
     - 52.31
   * - kappa0p30
     - 8
     - 3.39
     - 4
     - 10.12
     - 0.3396 (0.3365)
     - 18.09
     - 49.13
   * - kappa0p62
     - 8
     - 2.51
     - 4
     - 10.12
     - 0.5591 (0.5631)
     - 19.61
     - never
   * - band_below
     - 7
     - 3.48
     - 4
     - 10.58
     - 0.2708 (0.2710)
     - 18.09
     - 49.13
   * - band_retry_vhi
     - 7
     - 2.60
     - 5
     - 10.67
     - 0.5273 (0.5329)
     - 25.39
     - 57.21
   * - walk_offset_plus15
     - 13
     - 3.53
     - 8
     - 13.82
     - 0.4771 (0.4787)
     - 18.09
     - 45.95
   * - walk_offset_minus15
     - 13
     - 3.33
     - 5
     - 12.10
     - 0.4771 (0.4787)
     - 18.09
     - 49.13
   * - new_n
     - 5
     - 3.36
     - 5
     - 10.37
     - 0.4453 (0.4431)
     - 18.09
     - 71.70 after the write
   * - lock_loss
     - 13
     - 3.33
     - 5
     - 9.82
     - 0.4814 (0.4787)
     - 18.09
     - 43.28 after the jump
   * - bad_writes
     - 13
     - 2.54
     - 4
     - 10.89
     - 0.4814 (0.4787)
     - 18.09
     - 49.13

The 17 misses of that run are listed below by check.

=================  =====  =======================================================================
check              count  cases and figure
=================  =====  =======================================================================
cal_time           7      CAL_DONE never within the run in ff_sigma3, ff_sigma7, ff_sigma15 and
                          kappa0p62; late in tt_sigma3 (92.85 µs), ff_sigma25 (106.97 µs) and
                          ff_sigma30 (86.49 µs)
sigma_estimate     4      tt_sigma3p5 (+22.2%), ff_sigma3 (+37.2%), walk_offset_plus15 (+39.0%),
                          walk_offset_minus15 (+21.7%)
icp_settled        3      ff_sigma3 (+118.2%), kappa0p62 (+10.9%), walk_offset_plus15 (−35.4%,
                          kept at DT 8, x 1.8 for the detector's own σ)
lock_time          1      band_retry_vhi (25.39 µs)
cal_fail_set       1      ff_sigma1_fail: no CAL_FAIL; SIGMA 2.05 ps in table units at DT 0 (x 0.97)
codes_held         1      ff_sigma1_fail, judged with cal_fail_set
=================  =====  =======================================================================

Calibration settles slowly because an estimate counts as settled only when it moves ICP by less than
4%, while one 1024-pair estimate scatters by 4% to 7% at 1σ, so several estimates are often needed.
The neighbouring-band retry adds two κ windows, each with PRESET_SETTLE = 64 cycles, and the logic's
own cycle count puts LOCK at 20.7 µs or later whatever the acquisition does, so band_retry_vhi cannot
meet 20 µs with that setting. At DT 0 with the ff step the logic reads σ above the bench's ideal
correlator (ff_sigma1_fail 2.05 ps against 1.02 ps in table units, ff_sigma3 2.51 ps against 1.98 ps),
so ff_sigma1_fail sets no CAL_FAIL and ff_sigma3 sets ICP high. The cause is not traced. With a ring
walk of 1 ps a CK cycle and a 15 ps offset the σ read includes the wander and the offset's share, so
SIGMA reads 22% to 39% above the detector's own 10 ps.

6. Planted fault
----------------

tests/faults/logic-pairing.patch makes the correlator pair each decision with DSIGN(n+1) in place of
DSIGN(n). Applied by hand (patch -p1) to a copy of the commit whose figures section 5 gives, the bench
gave checks = 546 and failures = 103 against 17 on the clean tree, with no_cal_fail missed in all 25
cases that must not set CAL_FAIL. The fault moves the figure, but logic_bench must pass on the clean
tree before sign-off's fault check can count it as a catch.
