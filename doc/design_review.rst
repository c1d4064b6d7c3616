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

The plan was read again after the first loop ran on transistors. The faults of that second review
of the plan, and of one more pass over the revised plan, are in section 4. Faults 11 to 14 were
first shown on the present design with the shortest runs of section 5.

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
     - logic bench yes (cases dt_start0 and dt_start31 start at each end of DT); model no
   * - 4
     - The latency between a decision and its dither sign was undefined, so a one-cycle slip gives
       -m and a varying latency dilutes m.
     - serious
     - DSIGN(n) moves REFD edge n+1, whose decision is captured on the falling REF edge and
       paired with DSIGN(n). m <= 0 sets CAL_FAIL.
     - capture bench (dtc, bbpd and a kit flip-flop, 20 cycles at the largest dt); logic bench
       case with one extra cycle of latency
     - capture bench yes; logic bench yes (case latency_fail, one extra cycle of latency, sets CAL_FAIL)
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
     - logic bench yes (random walk on the ring's phase with +15 and -15 ps detector offsets, lock
       within 20 us; the hand-over now waits for a 64-cycle window whose phase error moved one CK
       cycle at most, doc/notes/logic-lock-handover.md); model no; at ss, 1.71 V, 125 C the first
       hand-overs can leave the ring beyond the bang-bang pull-in and acquisitions repeat, so
       lock_time fails there (signoff/pending)
   * - 7
     - A one-sided binary band search at ss-cold leaves the target 8 to 10% below f(VMID), so
       VCTRL pins and acquisition fails on the same band three times.
     - serious
     - A fifth window picks the nearer band, the kappa windows check reach, and a saturated VCTRL
       steps one band.
     - model lock with the target one band step below f(VMID); row band_overlap at both
       temperatures
     - band_overlap yes; logic bench yes (target one band step below f(VMID), and the
       neighbouring-band retry, which locks at 25.4 us, a listed miss); model no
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
     - yes (a new N written while locked; RSTB never rises while DIV toggles)
   * - 13
     - dt must be half the difference of the two delays, the same in bench and ICP table.
     - minor
     - The dtc bench and the loop bench both measure it so.
     - dtc bench, loop bench (dt_ps)
     - yes

4. Second revision
------------------

Faults 11 to 20 come from the second review of the plan and one more pass over the revised plan,
and the first four of them are the cases of that review. Fault 21 comes from an estimate of the
first ring's phase noise made outside the project. The switched-capacitor reference, the two-path pump
and the five-bit DTC are built, and faults 11, 12, 13 and 16 are covered by the rows gain_error,
bias_isc_error, cp_charge_int and cp_charge_prop, which stay open in ``signoff/pending`` while any of
them is missed. Faults 14 and 18 to 20 stay open until the logic is written, and fault 17 until the
model exists. The faults are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - exists
   * - 11
     - The dither step follows R C while I_cp R was made independent of R, so the calibration
       carries the DTC's R C error into the loop gain. With R and C 10% low the step is 0.81 of the
       table value and ICP is set 23% high.
     - serious
     - The pump's unit current comes from a switched capacitor clocked by REF
       (I = C V f_REF), so I R follows R C and the error cancels.
     - gain figure at every corner and both temperatures from block figures in one script (project
       row), and the bandwidth row; dtc bench and reference deck at tt with the passives low and
       high (section 5)
     - yes (gain bench, row gain_error, missed at ff 125 C)
   * - 12
     - The pump took its current from the beta multiplier (-30% at ss, +51% at ff), and I R carries
       that spread and its temperature drift into the loop gain.
     - serious
     - The beta multiplier biases only the ring, dtc and bbpd. The pump takes I_SC.
     - as 11, and the bias bench's I_SC against C V f_REF at every corner; reference deck at tt at
       -40, 27 and 125 C (section 5)
     - yes (rows bias_isc_error and bias_isc_ripple met; gain_error as 11)
   * - 13
     - At 4 nA the tracking pump moves 0.08 fC a cycle, less than the 0.18 fC that one steering
       switch injects when the decision changes.
     - serious
     - Two tracking paths. Microamperes into R_P drive the ring's low-gain input
       (kappa_P = kappa/50), and nanoamperes go into C1. The model uses the charge per cycle under
       alternating decisions.
     - cp bench: charge per cycle under alternating decisions at the lowest code on both paths,
       within 5% of I T_ref at every corner (project row, with the two-path pump); the single
       path's figure (section 5)
     - yes (rows cp_charge_int, missed at every corner, and cp_charge_prop)
   * - 14
     - At sigma = 3.5 ps no step of 2.25 (DT+1) ps puts x inside 0.7 to 1.2, so calibration hunts
       between DT = 0 and 1 and sets a false CAL_FAIL.
     - serious
     - The window is 0.6 to 1.4, wider than the largest step ratio of 2. CAL_FAIL is set only for x
       above the window at DT = 0 or below it at the top step.
     - logic-bench cases at sigma = 3.5 ps and over 3 to 30 ps at each corner's step; window
       arithmetic on the dtc bench's steps (section 5)
     - section 5 yes; logic bench yes (sigma = 3.5 ps and 3 to 30 ps at the tt, ss and ff steps;
       SIGMA and ICP misses in some cases are listed in doc/logic_bench.rst)
   * - 15
     - The 4-bit DTC's step spreads 2.53 times over the corners, more than the ratio of 2 that
       dtc_small and dtc_large allow together (23.2 ps at ff, -40 C).
     - serious
     - Five bits, dt = u (DT+1) with u about 2 ps, so 3.3 ps at ss and 41 ps at ff.
     - rows dtc_small and dtc_large (dtc bench)
     - yes
   * - 16
     - The gain budget did not close. The DTC's part that is not R C (1.13 at ss, 0.93 at ff),
       V_SC taken from VDD (-5% and +5%) and the missing I_SC error took the gain to -34% at ss
       and +42% at ff.
     - serious
     - V_SC is derived so that I_SC/dt is flat over corners and supply (within 4% with VDD),
       I_SC is within 2% of C V f_REF, and the systematic total stays within 14%.
     - as 11 (the gain bench prints the V_SC/rho term, -5.2% to +4.9%)
     - yes
   * - 17
     - The design gain of 1.1e-4 gives about 1.8 MHz in the linear z-domain model and 1.7 MHz in a
       bang-bang run, so the bandwidth at ss falls to 1.3 to 1.5 MHz.
     - serious
     - The model's tone run at tt centres the design gain (about 1.2e-4), for a tolerance of about
       -26% to +36%. tau_z follows R_P C1 and moves the bandwidth by 5% at most.
     - rows bandwidth and peaking (model bench) at every corner and N, and the tone run at tt
     - no
   * - 18
     - A count of DIV edges over 128 cycles at VLO and VHI differs by only 15 at kappa = 0.3, so
       kappa is known to 6.5% and that error goes straight into the gain.
     - serious
     - The kappa measurement reads the divider's Gray-coded position at the window's ends and
       resolves a fraction of a DIV cycle, 2% in 64-cycle windows.
     - logic-bench case with kappa = 0.3 and 0.62 against the model's known kappa
     - logic bench yes (KAPPA within 2% at 0.3 and 0.62 /V with curved tuning, the divider's
       Johnson position code read at the window ends); div_position_read (div bench)
   * - 19
     - sigma held in tt table units reads 39 ps at ff for 25 ps and trips a CAL_FAIL judged on 3
       to 30 ps. The codes must span 117, and a 2-bit range with a 5-bit mantissa reaches 5.8.
     - serious
     - CAL_FAIL is judged on the DT and ICP code limits and on m <= 0. The pump code is a 3-bit
       range (x2 a step) and a 6-bit mantissa used from 32 to 63 (span 252, steps of 3.2% at most).
     - logic-bench cases at sigma = 25 ps with the ff step and 3 ps with the ss step, and one with
       sigma beyond the codes' reach
     - logic bench yes (sigma = 80 ps at the ss step sets CAL_FAIL; 1 ps at the ff step does not, a
       listed miss, doc/notes/logic-dt0-sigma.md)
   * - 20
     - Measuring kappa again for the neighbouring band took lock to 20.5 us and calibration to
       80.9 us. A fixed starting DT leaves the first estimate at x = 10 or 0.085 for some sigma and
       corners.
     - serious
     - kappa windows of 64 cycles (lock 12.3 us, 14.9 us with the retry). A 128-cycle coarse
       estimate picks the starting DT, and calibration is settled once an estimate moves ICP by
       less than 4% (58.5 us, 79 us with a third estimate).
     - rows lock_time and cal_time with the neighbouring-band branch forced, and a logic-bench case
       started at each end of DT
     - logic bench yes for both ends of DT and the retry branch; lock_time and cal_time rows (model)
       no
   * - 21
     - The heavily starved ring carries the beta multiplier's and the mirrors' noise on its
       starving gates, mirrored up to about 330 uA a stage. The bias lines give L(1 MHz) of about
       -75.5 dBc/Hz against -95.3 dBc/Hz from the stage devices, about 63 ps rms after a 2 MHz
       loop.
     - serious
     - The ring is lightly starved and its fixed current is filtered at the starving gates, while
       VCTRL and VPROP bypass the filter. The bias lines' FM noise must be at most -102 dBc/Hz at
       1 MHz.
     - ring bench: the bias lines' FM noise at 1 MHz from .noise and the measured df/dV (project
       row ring_bias_noise, -105.1 dBc/Hz worst at ss, 125 C); the jitter row from the budget
     - ring row yes, budget no

The first loop's benches had two faults of their own. They are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - exists
   * - B1
     - The ring, cp and div benches fed the bias line from an ideal 10 uA at every corner, so the
       range rows did not see the beta multiplier's spread. Runs outside the project with the bias
       block gave 360 MHz for the slowest band at ff, 125 C (269 MHz with 10 uA) and 1148 MHz for
       the fastest at ss, -40 C, below the 1.2 GHz of fault 8.
     - serious
     - Every block bench takes its bias from the bias block at its corner, and the ring's top range
       is widened.
     - ring, cp and div benches with the bias block; rows range_low, range_high and divide_ratio
       at every corner at -40 and 125 C
     - yes
   * - B2
     - The loop bench set ICP from the nominal dt, so at ss its detector gain was about half the
       design value.
     - serious
     - The loop bench sets ICP as the calibration would, from the table dt and the dt measured at
       the corner.
     - loop bench (dt_table_ps, dt_pre_ps, sigma_cal_ps, icp_target_na)
     - yes

5. Shortest runs of the second review
-------------------------------------

Faults 11, 12 and 14 were shown on the present design (4-bit DTC, pump fed from IREF) by the
shortest runs below. Every figure comes from the schematic with wire loads, at tt and 1.8 V, and
``python3 doc/review_runs.py`` makes them all. The script adds two tt corners with res and cap both
low (tt_rclow) or both high (tt_rchigh) and a reference deck (the bias block with the bias bench's
IREF load, and the lf's 20 kohm res_high_po), and runs one bench at a time with
``signoff sim CONFIG BENCH --corner C --at temp=T``. The pump's current is taken as IREF times its
fixed mirror ratio, and the cp bench was not run at these settings. The results are listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 26 8 26

   * - #
     - run
     - figure
     - held
     - fix in the plan
   * - 11
     - dtc bench and reference deck at tt, tt_rclow and tt_rchigh, 27 C
     - The kit's low corner moves R by -14.7% and the step by -25% (0.75 of the table), so sigma
       is read 1.33 times high, while the pump's I R (IREF times R) moves by +5.0%. The loop gain is 1.40 of tt (0.74 at
       the high corner).
     - yes, worse than estimated
     - pump unit current from a switched capacitor clocked by REF
   * - 12
     - reference deck at tt at -40, 27 and 125 C
     - I R is 0.81 of its 27 C value at -40 C and 1.31 at 125 C.
     - yes, slightly smaller than the estimate of -22% and +33%
     - beta multiplier off the pump, which takes I_SC
   * - 13
     - cp bench at tt, 27 C, steered-cycle transient at the lowest code (0, 20), BUP and BDN
       alternating every 20 ns at VCTRL 0.4, 0.7 and 1.3 V
     - I T_ref is 78.5 aC (3.93 nA). The charge per cycle is within 1% of it at 0.7 V and 10.0%
       high at 1.3 V (q_err_pct). Over the corners the worst is 8.1% at ff and 22% at ss, 125 C,
       and 24% at ff, 1.71 V, 125 C. The error is 6 to 28 aC for each change of decision, below the
       0.18 fC estimate, but above 5% everywhere.
     - yes, smaller than estimated
     - two tracking paths
   * - 14
     - dtc bench at tt, 27 C, and the window arithmetic
     - At sigma = 3.5 ps, x is 0.647 at DT = 0 and 1.274 at DT = 1. The old window has no step
       inside for sigma from 3.24 to 3.72 ps, and the revised window has one for every sigma from
       1.62 to 60.1 ps.
     - yes
     - window 0.6 to 1.4, CAL_FAIL judged on the codes

The passive corners at tt gave the figures below. The step is the dtc bench's mean step, and the
loop gain is relative to tt with the calibration reading sigma in table units.

.. list-table::
   :header-rows: 1

   * - corner
     - step (ps)
     - step / 2.25 ps
     - IREF (uA)
     - R (kohm)
     - I R / tt
     - sigma read / true
     - loop gain / tt
   * - tt
     - 2.253
     - 1.001
     - 10.00
     - 20.00
     - 1.000
     - 0.999
     - 0.999
   * - tt_rclow
     - 1.690
     - 0.751
     - 12.32
     - 17.06
     - 1.050
     - 1.332
     - 1.399
   * - tt_rchigh
     - 2.953
     - 1.312
     - 8.50
     - 22.76
     - 0.967
     - 0.762
     - 0.737

Temperature at tt gave the figures below.

.. list-table::
   :header-rows: 1

   * - temperature (C)
     - IREF (uA)
     - IREF / 27 C
     - R (kohm)
     - R / 27 C
     - I R / 27 C
   * - -40
     - 8.33
     - 0.833
     - 19.44
     - 0.972
     - 0.810
   * - 27
     - 10.00
     - 1.000
     - 20.00
     - 1.000
     - 1.000
   * - 125
     - 12.33
     - 1.232
     - 21.21
     - 1.060
     - 1.306

The low passive corner puts the loop gain at +40%, outside both the -28% to +27% of fault 1 and the
-26% to +36% of fault 17, and the high corner puts it at -26%, on the lower edge of the latter. Over
temperature the present pump's I R moves by -19% and +31%, far outside 8% either way. In the window arithmetic the calibration sees x directly
from m, so the measured steps are used and not the table's. The old window spans a ratio of 1.71
and fails only between DT = 0 and DT = 1, where the step ratio is 2.

6. Third revision
-----------------

The second revision's netlists and benches were read by one reviewer, who showed each fault with a
short run, and a second reader followed every judged figure to its source and added up what CI costs.
One more reviewer read the revised plan by hand calculation and small scripts (faults 29 to 33). The
faults are listed in the table below. Faults 23 to 25, 29, 30 and 33 belong to the ring's next
revision, which is not built yet, and stay open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - exists
   * - 22
     - R_P returned to VMID, whose buffer is tens of kohm above a few MHz. Under alternating
       decisions VMID moved +33/-37 mV a cycle at tt and +62/-71 mV at ff, so the ring's
       proportional step was 1.24 to 1.55 times kappa_P I_P R_P. The gain bench stepped kappa_P
       through an ideal source on VMID and never saw it.
     - serious
     - R_P returns to a node that is stiff at the decision rate, decoupled and with its buffer
       compensated for that load. The ring's VPROP converter will take the same node as its
       reference, so that what it still carries cancels.
     - gain bench: the ring's frequency step under alternating decisions through the real pump,
       filter and return, as a term of gain_error (project row prop_step, 3%); ``make lf-return``:
       the return node's move per cycle (doc/lf_return.rst)
     - yes (the return moves 0.1 mV at most in the gain bench; prop_step missed at ss -40 C and
       ff 125 C, -3.7% to +3.4%, after three attempts: the stiff return, the whole VPROP node at
       0.1 pF, a zero capacitor on the ring's VPROP converter; the rest is the ring's lag)
   * - 23
     - The ring's filter shorts were a PMOS on the low fixed line and an NMOS on the high one, so
       neither closed. From a cold start the ring ran 3.4 times slow at 2 us at ss, -40 C, and
       drifted for about 30 us through band search and the kappa windows.
     - serious
     - Transmission-gate shorts, and the sequencer keeps EN low until the lines are settled.
     - ring bench: the filtered lines within 1 mV of settled when EN rises (project row); the
       model's lock time includes the wait
     - ring bench yes (ring_line_settle, 0.61 to 1.25 us at every corner and both temperatures);
       the logic holds OSCEN low for 2 us after EN (BIAS_WAIT); the model's lock time no
   * - 24
     - A band's frequency at fixed VCTRL moved 1.455 times from -40 to 125 C at tt, mostly through
       the VCTRL converter's threshold, so a loop that chose band 13 cold lost lock near 42 C.
     - serious
     - Degenerated differential converters referenced to quiet mid-level nodes, and a fixed
       current from a temperature-flat line.
     - ring bench: the band chosen at one end of the temperature range reaches its target at the
       other, for 400, 600 and 800 MHz at every corner (project row)
     - no; two attempts at native-pair converters failed kappa, overlap and ring_bias_noise (doc/notes/ring-native-converters.md)
   * - 25
     - kappa_P/kappa was 1/50 only at VCTRL = VMID (+20% at 0.538 V, +53% at 0.475 V), against 3%
       in the gain budget.
     - serious
     - As 24, with both converters referenced alike.
     - ring bench: kappa_P/kappa at the operating point of every target and temperature (project
       row, 1/50 within 3%)
     - no; two attempts at native-pair converters failed kappa, overlap and ring_bias_noise (doc/notes/ring-native-converters.md)
   * - 26
     - The calibration's kappa chord was divided by f(VMID) and taken between VLO and VHI, while
       the loop runs where f = N f_ref. At ff, 125 C it read 8.8% above the tangent, and the gain
       error reached +17.3%.
     - serious
     - kappa is the slope at N f_ref of a fit through f(VLO), f(VMID) and f(VHI), divided by
       N f_ref.
     - gain_error (gain bench, with the kappa term printed); logic-bench cases at kappa = 0.3 and
       0.62 with curved tuning
     - gain bench yes (gain_error met at four points, two stop at the kappa window); logic bench yes
       (kappa at 0.3 and 0.62 /V with curved tuning)
   * - 27
     - From a cold start the pump's mirror gate line (about 130 pF) settled in about 12 us from one
       10 uA copy of ISC, while acquisition needs the pump about 7 us after enable.
     - serious
     - A start-up drive on the gate line that hands over near the final level, so that the pump's
       current is within 1% of settled 3 us after EN.
     - cp bench: cold start of the bias block and the pump (project row isc_start); the model's
       lock time
     - yes (isc_start missed: the mirror line settles, the range and bias lines do not; drives on
       those lines reached 0.36% to 1.83% but moved the lowest code's settled current and were
       taken out, doc/notes/cp-cold-start.md)
   * - 28
     - The two-run substitute's ten transistor cycles printed count and sign errors that no row
       judged, and its sign was judged against the behavioural run's mean error.
     - serious
     - Locked rows lock_transistor_count and lock_transistor_sign, with each correction judged
       against the decision that caused it.
     - loop bench at every corner (the substitute's transistor run at ss and ff, the last ten
       cycles of the whole deck at tt)
     - yes (both rows met at every corner)
   * - 29
     - An LVT NMOS differential converter needs about 0.60 V gate-source at ss, -40 C, plus its
       tail, so it is linear only above about 0.7 V, while VCTRL must work from 0.4 V.
     - serious
     - The converters work over the range they serve at 1.71 V and -40 C, with the VCTRL range
       and the levels re-cut to them or another form.
     - ring bench: both converters swept at ss, 1.71 V, -40 C (kappa_P linearity and kappa over
       the range)
     - no; two attempts at native-pair converters failed kappa, overlap and ring_bias_noise (doc/notes/ring-native-converters.md)
   * - 30
     - kappa is measured once, and a drift after calibration that moves the operating point
       across the band moves kappa_P with it (+49% at a fixed code from 27 to 125 C).
     - serious
     - A project row holds kappa_P at the target within 6% from one end of the temperature range
       to the other, or the logic measures kappa again when VINT leaves a window.
     - ring bench: that row at every corner for 400, 600 and 800 MHz; the model's drift rows
     - no; two attempts at native-pair converters failed kappa, overlap and ring_bias_noise (doc/notes/ring-native-converters.md)
   * - 31
     - f(VMID) from the band search's 32-cycle count enters the fit's curvature term about ten
       times amplified, and the kappa window spans 0.222 VDD, so kappa reads 5% off at 1.71 and
       1.89 V.
     - serious
     - f(VMID) gets its own 64-cycle window with the divider's position read, and V_SC is derived
       so that I_SC R_P/(dt (VHI - VLO)) is flat, which absorbs the span.
     - gain_error at 1.71 and 1.89 V (gain bench); logic-bench cases with N f_ref near VHI
     - the f(VMID) window yes; a V_SC law for the span was tried and taken out (doc/notes/bias-vsc-span.md); logic bench yes (a case 0.19 V above VMID, near VHI)
   * - 32
     - With the substitute at every corner, no CI run closed the loop through the transistor
       ring, whose band-bank plate creep once kept the whole deck from locking.
     - serious
     - The whole deck at tt stays in CI from about 150 ps, within 20 minutes and ending with at
       least 40 locked cycles. The 1 ns whole deck at every corner is a recorded make target.
     - lock_tt, lock_short_tt, power and the transistor rows at tt (loop bench);
       ``make loop-corners`` (doc/loop_corners.rst)
     - short deck yes (lock_short_tt met); the 1 ns whole deck locked at tt, ss and ff (doc/loop_corners.rst)
   * - 33
     - A differential converter's tail biased from an unfiltered line reaches the frequency at
       about -89 dBc/Hz at 1 MHz, against -102.
     - serious
     - Every tail or bias of the tuning converters comes from a filtered line.
     - ring_bias_noise with the converters' tails among the lines
     - no; two attempts at native-pair converters failed kappa, overlap and ring_bias_noise (doc/notes/ring-native-converters.md)

The second reader's audit found four faults in the benches themselves. They are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - exists
   * - A1
     - Several benches drove a block from a hand copy of its neighbour (obuf from a copy of the
       ring's CK inverter, others in dtc, lf, bias, div, spur, ring and the substitute), which goes
       stale when a block changes.
     - minor
     - Every bench takes its neighbours from the netlist that sign-off gives it.
     - every bench
     - partly: the substitute's fit run and the lf bench now take the filter and the ring from the
       netlist; the lf bench keeps copies of the pump's input gates, the bias bench copies of the
       ring's and pump's mirror gates, and pfd and capture stand-ins for the pump's inputs, because
       the real pump costs 1.3 minutes a point in the lf bench and about 1.6 in the bias bench
       (design runs), which CI's minutes do not allow
   * - A2
     - The band arithmetic fixed VMID at 0.85 V, while the bias block gives about 0.81 V at ss and
       0.89 V at ff, and the cp bench held VPROP at 0.4725 VDD.
     - minor
     - Benches take VMID from the bias block at the corner.
     - ring, gain, cp and loop benches
     - yes; the ring bench holds R_P's return at the bias block's measured VMID from a source during its steps
   * - A3
     - One sign-off cost about 490 simulation minutes, so CI needed about 70 minutes on 8 cores and
       could not end on 2.
     - serious
     - Every bench together within 200 simulation minutes by the design runs' times, no run over
       30, and CI within 40 minutes on 8 cores.
     - doc/ci_minutes.rst, from the clean-clone run
     - no: 303.5 minutes (the longest run 25.9) and 2557 s of wall time on 8 cores in the clean-clone run
       of commit 77d74f9, after the divider's position counter reached every bench that carries the
       divider (176.8 minutes before); listed in signoff/pending as ci-time
   * - A4
     - pd_offset drove both detector inputs with identical 100 ps edges, while REFD's edge is about
       60 ps and DIV's about 125 ps, and the loop settled 9.5 to 27 ps off centre.
     - serious
     - The offset is measured with REFD from the dtc and DIV from the divider at the corner, and
       the edges are equalised if the row is then missed.
     - pd_offset (bbpd bench)
     - yes (pd_offset met, DIV through a copy of the DTC's last two stages)
