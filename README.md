# Leajit

Leajit is a 400 to 800 MHz integer-N clock generator for a mixed-signal SoC on SKY130. It runs from
1.8 V ±5% over −40 to 125 °C and multiplies a 50 MHz reference by N = 8 to 16. The loop tracks with a
bang-bang phase detector, whose linearised gain sqrt(2/π)/σ depends on the timing noise σ at its
inputs. A ±Δt dither on the reference path measures σ, and the pump current is scaled with it, so the
loop bandwidth stays at 2 MHz from slow-cold to fast-hot. Every analog block is hand-written SPICE at
transistor level on the PDK's devices.

## 1. Block diagram

The signal path is shown below. The logic (REF domain) sets the band, modulus, dither, pump code and
modes.

```
 REF ─► dtc (±Δt, 5 bits) ─REFD─┬─► bbpd (StrongARM + SR) ─BUP/BDN─┐
                                └─► pfd (3-state) ─────────PUP/PDN──┴─► cp ─┬─ VCTRL ─ R ─ VINT (C1), C2 ─┐
                                       ▲                    acquisition → VCTRL ·  integral → VINT        ├─► ring ─CK─┬─► obuf ─► CLKOUT
                                       │                    proportional → VPROP (R_P ∥ C_P to VMID) ─────┘             │
                                       └────────────────── DIV ◄── div (2/3 × 4) ◄──────────────────────────────────────┘
 bias: β-multiplier (IREF for ring, dtc, bbpd), switched-capacitor reference clocked by REF (ISC for cp),
       divider levels VLO and VHI, VMID (preset level and the return of R_P, a follower into 102 pF)
 logic (rtl/leajit_ctrl, REF domain, one DIV-domain counter): reads DIV, P0..P11 and BUP; sets B0..B3,
       N0..N4, DT0..DT4, DSIGN, C0..C8, ACQ, PFDEN, PRESET, PSEL, OSCEN, RSTB and EN (Control logic chapter)
```

The loop gain is built as a ratio. The pump's unit current comes from a switched capacitor clocked by
REF (I_SC = C_SC·V_SC·f_REF), so the proportional voltage I_P·R_P follows the same R·C as the dither
step Δt, and the σ that the calibration reads in Δt units cancels it. V_SC is 0.6 of a nearly flat
level plus 0.4 of VDD, fitted to the part of the DTC's step that is not its R·C, so that I_SC/Δt stays
flat over corners and supply. R_P returns to VMID, which a super source follower holds into a 102 pF
decoupling bank, so the proportional step does not move it. In tracking the detector steers two
paths with one code: microamperes into R_P, whose voltage VPROP reaches the ring's low-gain input
(κ_P = κ/50), and a hundredth of that straight into C1 on VINT. In acquisition the PFD steers its
current into VCTRL, above R. The pump code is a 3-bit range (×2 a step) and a 6-bit mantissa used from
32 to 63. The calibration takes κ as the slope at N·f_ref of the parabola through the frequencies
counted with VCTRL preset to VLO, VMID and VHI, divided by N·f_ref, and measures the neighbouring band
again when N·f_ref lies outside that window.

The ring is lightly starved. Its fixed current comes from IREF through a 2 MΩ and 16 pF filter at the
starving gates, and its tuning currents come from VCTRL and from VPROP through degenerated V-to-I
converters that bypass that filter, so κ and κ_P/κ are resistor ratios.

## 2. Results

Every figure below comes from the schematic with wire loads (transistor level, no layout is drawn
yet), with the bias block feeding every bench at its corner. Unless a row says otherwise, each comes
from the clean-clone sign-off run of 2026-12-23 on commit e3b0ef7 (`.ci/run` with an empty HOME,
1456 s on 8 cores). The later clean-clone run of commit 77d74f9, which carries the logic, the
divider's position code and the ring's start-up shorts, ended SIGNOFF OPEN in 2557 s, and its bench
minutes are in doc/ci_minutes.rst; its figures were not copied into the tables below, except where a
row names it or a design run. `signoff sim signoff/leajit.toml
BENCH --corner C` runs one bench, and `signoff run signoff/leajit.toml` runs every row at tt, ss
(1.71 V, −40 °C) and ff (1.89 V, 125 °C), at −40 and 125 °C where a row says so. Rows that are not met,
and the parts of the specification not built yet, are listed in `signoff/pending` with their reasons.

The figures against the specification's rows are listed in the table below.

| row | limit | figure | status | bench |
|---|---|---|---|---|
| range_low | ≤ 400 MHz | 274.8 MHz worst (ff, 125 °C) | met | ring, every corner at −40 and 125 °C |
| range_high | ≥ 800 MHz | 1313 MHz worst (ss, −40 °C) | met | ring, every corner at −40 and 125 °C |
| band_overlap | ≥ 10% | 12.5% worst (ff, −40 °C) | met | ring, every corner at −40 and 125 °C |
| divide_ratio | 0 errors | 0 at every corner, clocked by the ring at its top | met | div, every corner at −40 and 125 °C |
| dtc_small | ≤ 4 ps | 2.84 ps worst (ss, 125 °C) | met | dtc, every corner at −40 and 125 °C |
| dtc_large | ≥ 32 ps | 43.4 ps worst (ff, −40 °C) | met | dtc, every corner at −40 and 125 °C |
| pd_offset | ±15 ps at 3σ | −4.9 to +2.8 ps (30 samples), REFD from the dtc and DIV from the divider | met | bbpd at tt |
| ref_spur | ≤ −32 dBc | −78.7 dBc (−40 °C), −90.5 dBc (125 °C) | met | spur at ss |
| lock_tt | ≥ 20 cycles | 50 cycles, whole deck from 142 ps | met | loop at tt |
| lock_corners | ≥ 20 cycles | 50 (tt, whole deck), 146 (ss) and 208 (ff) in the substitute's settling run from 1 ns | met | loop at every corner |
| lock_transistor_count | 0 | 0 at every corner | met | loop at every corner |
| lock_transistor_sign | 0 | 0 at every corner | met | loop at every corner |
| power | ≤ 14 mW | 3.08 mW in lock, 50 fF on CLKOUT, from the clean-clone sign-off run of commit db273aa | met | loop at tt |
| bandwidth, peaking, jitter, lock_time, cal_time, model_agreement | | not measured | model not built | |
| logic rows | | `make logic` on the RTL of e527cbc with the benches of c665519 (behavioural loop): reset_unknowns 0, 17 of 546 checks missed (cal_time 7, sigma_estimate 4, icp_settled 3, lock_time 1 with the neighbouring-band retry, cal_fail_set 1, codes_held 1); RTL lint-clean (`make lint`) | missed | logic |
| flow rows | | not measured | | |

The project's own rows hold the blocks to the figures that each bench exists for. They are listed in
the table below, with the worst case over the corners and both temperatures.

| row | limit | figure | status | bench |
|---|---|---|---|---|
| ring_bias_noise | ≤ −102 dBc/Hz at 1 MHz | −105.1 dBc/Hz (ss, 125 °C), an estimate from .noise and simulated df/dV | met | ring |
| range_low_schematic | ≤ 330 MHz at ff | 274.8 MHz (125 °C) | met | ring at ff |
| range_high_schematic | ≥ 1200 MHz at ss | 1313 MHz (−40 °C) | met | ring at ss |
| ring_kappa | 0.3 to 0.62 /V | 0.315 (ff, 125 °C) to 0.586 (ss, −40 °C) | met | ring |
| ring_kappa_p_ratio | 1/50 ± 3% | 0.01999 to 0.02001 | met | ring |
| ring_kappa_p_linearity | ≤ 10% over VMID ± 200 mV | 19.1% (ss, −40 °C) | missed at ss and tt −40 °C | ring |
| ring_line_settle | ≤ 2 µs from a cold start | 1.25 µs (ss, −40 °C), ring bench design runs | met | ring |
| div_position_read | 0 errors | 0 at every corner, 21 reads across CK edges at the ring's top | met | div |
| ring_power | ≤ 5 mW at tt | 1.12 to 1.93 mW | met | ring at tt |
| isc_start | ≤ 1% 3 µs after EN | 100%: the mirror line settles, the range and bias lines do not; the best of three attempts reached 0.18% to 3.14% but moved three other pump rows and was taken out (doc/notes/cp-cold-start.md) | missed | cp, cold start |
| cp_mismatch | ≤ 5% at 1.71 V | 3.09% (ff, 125 °C) | met | cp |
| cp_low_code | ≤ 3% | 0.43% (ff, 125 °C) | met | cp |
| cp_low_leak | ≤ 5% of the lowest code | 0.45% (ff, 125 °C) | met | cp |
| cp_charge_int | ±5% at the lowest code | −11.5% (ss, 125 °C) to +15.5% (ff, −40 °C) | missed | cp |
| cp_charge_prop | ±5% at the lowest code | −3.95% (ss, −40 °C) to +4.79% (ff, −40 °C) | met | cp |
| cp_power | ≤ 500 µW at the highest code | 507.6 µW (ss, 125 °C), 398 to 487 µW elsewhere | missed at ss 125 °C | cp |
| capture_sign | 0 errors | 0 | met | capture |
| pfd_dead_zone | ≥ 150 ps | 302 ps (ff, −40 °C) | met | pfd |
| bias_startup | ≤ 1 µs | 0.72 µs (ss, −40 °C), ISC included | met | bias |
| bias_isc_error | ±2% | +0.89% worst (ff, −40 °C) | met | bias |
| bias_isc_ripple | ≤ 1% | 0.078% worst (ff, −40 °C) | met | bias |
| lf_preset_settle | ≤ 2 µs | 1.75 µs (ss, −40 °C) | met | lf |
| lf_leakage | ≤ 700 pA | 371 pA (125 °C) | met | lf |
| obuf_edge | ≤ 150 ps | 73.0 ps (ss, −40 °C) | met | obuf |
| gain_error | ±14% | +10.05% (tt), +11.15% (ss) at −40 °C and +3.82% (ff, 125 °C) on the present ring, −0.2% (ff, −40 °C) before its start-up shorts changed (gain bench design runs); no κ window reaches 800 MHz at tt and ss at 125 °C | not measured at two points | gain |
| prop_step | ±3% | −2.77% (ff, 125 °C) to +3.63% (ss, −40 °C), gain bench design runs on the present ring, three attempts recorded | missed at ss −40 °C | gain |
| lock_short_tt | ≥ 40 cycles at tt | 50 | met | loop at tt |
| lock_substitute | ≥ 50 cycles at ss and ff | 146 (ss), 208 (ff) | met | loop at ss and ff |

The closed loop runs every analog block on transistors from a preset band, pump code and VCTRL, with
the dither alternating every reference cycle and 10 ps rms of seeded Gaussian jitter on the reference
edges. DT and the pump code are set as the calibration would set them, from the table Δt (1.988
ps·(DT+1)), the Δt measured at the corner and the logic's κ from the three windows, and the code is the
one whose nominal current is nearest the target. At tt the whole deck starts with the divider about
150 ps late and runs 76 tracked cycles. At ss and ff the specification's two-run substitute stands in
for the 1 ns step: a settling run with the ring and divider replaced by a behavioural oscillator and
divider fitted to the transistor blocks at that corner in the same script, then ten reference cycles of
the whole transistor deck started in lock, in which every DIV period must hold exactly N ring cycles
and every decision must move the ring's period, VPROP and VINT the way it steers them. The figures of
the sign-off run are listed below.

| figure | tt (whole deck) | ss (substitute) | ff (substitute) |
|---|---|---|---|
| band | 12 | 14 | 10 |
| DT | 4 | 3 | 9 |
| pump code (range, mantissa) | (2, 56) | (2, 38) | (3, 54) |
| locked cycles at the end | 50 | 146 | 208 |
| count and sign errors, ten transistor cycles | 0, 0 | 0, 0 | 0, 0 |
| power | 3.08 mW (clean-clone sign-off run of db273aa) | | |
| bench minutes | 13.5 | 11.9 | 11.4 |

The whole deck from the 1 ns step at every corner is `make loop-corners`, and its runs are recorded in
doc/loop_corners.rst.

Block figures that no row holds are listed below.

| block | figure | value | run |
|---|---|---|---|
| ring | L(1 MHz) at 800 MHz, an estimate | −93.40 dBc/Hz (tt), −89.28 dBc/Hz (ss, 125 °C), 1/f³ corner 3.68 MHz (tt), against the plan's −96 dBc/Hz and 300 kHz | `make budget` (doc/phase_noise.rst) |
| ring | power at 800 MHz | 1.12 mW (tt, −40 °C) to 1.93 mW (tt, 125 °C) | ring bench |
| bias | V_SC | 0.596 V (ss, 125 °C) to 0.621 V (ff, 125 °C) | bias bench |
| bias | power | 392 µW (ss, −40 °C) to 510 µW (ff, 125 °C), against a 300 µW budget | bias bench |
| bias | R_P return's move under alternating ±I_P at 17 µA nominal | 0.14% of I_P·R_P at most (tt and ss, −40 °C) | `make lf-return` (doc/lf_return.rst) |
| gain | R_P return's step during the ring's step run | 0.10 mV at most | gain bench |
| spur | tone at f_ref/2 from the alternating dither | −50.4 dBc (ss, 125 °C), design run of the spur bench | spur bench |

The crossings of the corner ranges (ff at 1.71 V, ss with the passives low, ff with the passives
high) were run once with `make crossings` on the revision-2 blocks, and the results are in
doc/crossings.rst. They have not been run again since the bias block, the pump and the divider's output
changed, which is listed in `signoff/pending`.

## 3. Running it

Two commands set up and run the design:

```
make          # the closed loop at tt on transistors: prints its figures, writes doc/lock_transient.png
make test     # the tests of the measurement code (the project's test command)
```

Both first make a Python environment under build/venv from `requirements.txt` and reuse it after.
`make test` takes about half a minute on a fresh clone, most of it the set-up. `make` runs the whole
transistor deck at tt from a 150 ps phase error and prints the lock figures within about 15 minutes on
a quiet machine; the run prints its progress once a minute. `make bench BENCH=ring CORNER=ss` runs one
block bench, `make timing` times the loop deck, `make loop-corners` runs the whole deck from the 1 ns
step at tt, ss and ff outside the sign-off (about an hour a corner, recorded in doc/loop_corners.rst),
`make crossings` runs each block's shortest bench at the crossings of the corner ranges, `make budget`
estimates the ring's phase noise, `make logic` runs the logic's benches in Icarus, `make lint` and
`make synth` check the RTL with Verilator and Yosys, and `make signoff` runs the whole sign-off.

The project needs ngspice 45 and the SKY130 PDK under `$PDK_ROOT`, Python 3 with its venv module,
Icarus Verilog, Verilator and Yosys for the logic, and
`signoff`, the sign-off command installed on this machine. `signoff run signoff/leajit.toml` judges
every row of the specification at the tt, ss and ff corners. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in
`signoff/pending` with its reason. `.ci/run` installs what a fresh machine lacks, runs the tests and the
sign-off, and prints the open list and its own wall time. The benches' simulation minutes in a
clean-clone run are tabled in doc/ci_minutes.rst, which `doc/ci_minutes.py` writes from the run's
folders.

## 4. Repository

| folder | contents |
|---|---|
| analog/ | one SPICE subcircuit a block, and the top level pll.sp |
| benches/ | block benches (decks and Python command benches) and the closed-loop bench |
| rtl/ | the control logic in SystemVerilog (leajit_ctrl and its modules, generated tables in leajit_pkg.sv) |
| tb/ | the logic's reset bench and its bench closed around a behavioural loop, with tb/run.py |
| model/ | behavioural views of the blocks (model/behavioural/, same ports) and the ring's phase-noise budget |
| tools/leajit/ | measurement code: waveform reading, edges, phase error, lock, power, correlation |
| tests/ | pytest cases of the measurement code, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the open items |
| crossings/ | configuration and script of the runs at the crossings of the corner ranges, outside CI |
| doc/ | design review table, the logic's chapters, phase-noise estimate, crossings results, loop timing, whole-deck run record, bench minutes, design notes, plots |
