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
       divider levels VLO and VHI, buffered VMID (preset level and the return of R_P)
```

The loop gain is built as a ratio. The pump's unit current comes from a switched capacitor clocked by
REF (I_SC = C_SC·V_SC·f_REF), so the proportional voltage I_P·R_P follows the same R·C as the dither
step Δt, and the σ that the calibration reads in Δt units cancels it. V_SC is derived from a replica of
the DTC's edge, so that I_SC/Δt stays flat over corners and supply. In tracking the detector steers two
paths with one code: microamperes into R_P, whose voltage VPROP reaches the ring's low-gain input
(κ_P = κ/50), and a hundredth of that straight into C1 on VINT. In acquisition the PFD steers its
current into VCTRL, above R. The pump code is a 3-bit range (×2 a step) and a 6-bit mantissa used from
32 to 63.

The ring is lightly starved. Its fixed current comes from IREF through a 2 MΩ and 16 pF filter at the
starving gates, and its tuning currents come from VCTRL and from VPROP through degenerated V-to-I
converters that bypass that filter, so κ and κ_P/κ are resistor ratios.

## 2. Results

Every figure below comes from the schematic with wire loads (transistor level, no layout is drawn
yet), with the bias block feeding every bench at its corner. The run that made it is named in the
last column. `signoff sim signoff/leajit.toml BENCH --corner C` runs a block bench, and `signoff run
signoff/leajit.toml` runs every row at tt, ss (1.71 V, −40 °C) and ff (1.89 V, 125 °C), at −40 and
125 °C where a row says so. Rows that are not met, and the parts of the specification not built yet,
are listed in `signoff/pending` with their reasons.

The figures against the specification's rows are listed in the table below.

| row | limit | figure | status | run |
|---|---|---|---|---|
| range_low | ≤ 400 MHz | 274.7 MHz worst (ff, 125 °C) | met | ring bench, every corner at −40 and 125 °C |
| range_high | ≥ 800 MHz | 1313 MHz worst (ss, −40 °C) | met | ring bench, every corner at −40 and 125 °C |
| band_overlap | ≥ 10% | 12.5% worst (ff, −40 °C) | met | ring bench, every corner at −40 and 125 °C |
| divide_ratio | 0 errors | 0 at every corner, clocked by the ring at its top (1314 to 2512 MHz) | met | div bench, every corner at −40 and 125 °C |
| dtc_small | ≤ 4 ps | 2.80 ps worst (ss, 125 °C), five-bit DTC | met | dtc bench, every corner at −40 and 125 °C |
| dtc_large | ≥ 32 ps | 43.7 ps worst (ff, −40 °C), five-bit DTC | met | dtc bench, every corner at −40 and 125 °C |
| pd_offset | ±15 ps at 3σ | −4.1 to +3.5 ps (mean −0.34 ps, σ 1.26 ps, 30 samples) | met | bbpd bench at tt |
| lock_tt | ≥ 20 cycles | 34 cycles at the end of a 300-cycle run | met | loop bench at tt, whole deck |
| power | ≤ 14 mW | 2.58 mW in lock, 50 fF on CLKOUT | met | loop bench at tt, whole deck |
| lock_corners | ≥ 20 cycles | 34 at tt and 41 at ff (whole deck), 27 at ss (two-run substitute's settling run) | met | loop bench at every corner |
| bandwidth, peaking, jitter, lock_time, cal_time, model_agreement | | not measured | model not built | |
| ref_spur | ≤ −32 dBc | −78.0 dBc (ss, −40 °C), −90.0 dBc (ss, 125 °C) | met | spur bench at ss, in a clean-clone sign-off run |
| logic and flow rows | | not measured | logic not written | |

The project's own rows hold the blocks to the figures that each bench exists for. They are listed in
the table below, with the worst case over the corners and both temperatures.

| row | limit | figure | status | run |
|---|---|---|---|---|
| ring_bias_noise | ≤ −102 dBc/Hz at 1 MHz | −105.1 dBc/Hz (ss, 125 °C), an estimate from .noise and simulated df/dV | met | ring bench |
| range_low_schematic | ≤ 330 MHz at ff | 274.7 MHz (125 °C) | met | ring bench at ff |
| range_high_schematic | ≥ 1200 MHz at ss | 1313 MHz (−40 °C) | met | ring bench at ss |
| ring_kappa | 0.3 to 0.62 /V | 0.367 (tt, 125 °C) to 0.586 (ss, −40 °C) | met | ring bench |
| ring_kappa_p_ratio | 1/50 ± 3% | 0.0196 to 0.0203 | met | ring bench |
| ring_kappa_p_linearity | ≤ 10% over VMID ± 200 mV | 18.5% (ss, −40 °C) | missed at ss | ring bench |
| ring_power | ≤ 5 mW at tt | 1.12 to 1.93 mW | met | ring bench at tt |
| cp_mismatch | ≤ 5% at 1.71 V | 0.83% (ss, −40 °C) | met | cp bench |
| cp_low_code | ≤ 3% | 0.28% (ss, 125 °C) | met | cp bench |
| cp_low_leak | ≤ 5% of the lowest code | 0.41% (ss, 125 °C) | met | cp bench |
| capture_sign | 0 errors | 0 | met | capture bench |
| pfd_dead_zone | ≥ 150 ps | 302 ps (ff, −40 °C) | met | pfd bench |
| bias_startup | ≤ 1 µs | 0.72 µs (ss, −40 °C), ISC included | met | bias bench |
| bias_isc_error | ±2% | +0.89% worst (ff, −40 °C) | met | bias bench |
| bias_isc_ripple | ≤ 1% | 0.098% worst (ff, −40 °C) | met | bias bench |
| cp_charge_int | ±5% at the lowest code | −11.6% (ss, 125 °C) to +15.3% (ff, −40 °C) | missed | cp bench on the ISC line |
| cp_charge_prop | ±5% at the lowest code | −3.4% to +3.2%, but +5.4% at ff −40 °C | missed at ff −40 °C | cp bench on the ISC line |
| cp_power | ≤ 500 µW at the highest code | 505 µW (ss, 125 °C), 417 to 483 µW elsewhere | missed at ss 125 °C | cp bench on the ISC line |
| gain_error | ±14% | −12.2% (tt, 27 °C), −2.1% (ss, −40 °C), −4.4% (ff, −40 °C), +17.3% (ff, 125 °C) | missed at ff 125 °C | gain bench |
| lf_preset_settle | ≤ 2 µs | 1.86 µs (ss, −40 °C) | met | lf bench |
| lf_leakage | ≤ 700 pA | 371 pA (125 °C) | met | lf bench |
| obuf_edge | ≤ 150 ps | 73.0 ps (ss, −40 °C) | met | obuf bench |

The closed loop runs every analog block on transistors from a preset band, pump code and VCTRL, with
the divider 1 ns late at the first tracked edge, the dither alternating every reference cycle and
10 ps rms of seeded Gaussian jitter on the reference edges. DT and the pump code are set as the
calibration would set them, from the table Δt (1.988 ps·(DT+1)), the Δt measured at the corner and the
κ chord between VLO and VHI, and the code is the one whose nominal current is nearest the target. At ss
and ff the specification's two-run substitute stands in: a settling run with the ring and divider
replaced by a behavioural oscillator fitted to the transistor ring at that corner in the same script,
then ten reference cycles of the whole transistor deck started in lock, which must show the right
count and corrections of the right sign. The figures of the design runs are listed below.

| figure | tt (whole deck) | ss (substitute) | ff (whole deck) |
|---|---|---|---|
| band, VCTRL | 12, 0.919 V | 14 | 9, 1.113 V |
| DT, Δt measured, x | 4, 9.13 ps, 0.91 | 3 | 6, 9.93 ps, 0.99 |
| pump code (range, mantissa) | (2, 53) | (2, 38) | (3, 48) |
| locked cycles at the end | 34 | 27 | 41 |
| mean and rms detector error (settled) | −8.6 ps, 18.3 ps | −22.8 ps mean | 3.4 ps, 16.1 ps |
| ten cycles on transistors: count errors, sign errors | | 0, 0 | |
| power | 2.58 mW | | 3.89 mW |
| run time of the bench | 62 min | 11 min | 63 min |

The tt and ff runs are `signoff sim` of the loop bench on the new blocks, and the ff run used the whole
deck (`make loop-corners` runs it at every corner). Their pump codes were picked from measured currents,
before the bench moved to nominal codes. The ss figures are from a `signoff sim` of the substitute alone
before it was wired into the loop bench, and its sign count was read again from its printed cycles. The
CI run in section 3 gives the figures of the present benches.

Block figures at tt that no row holds are listed below.

| block | figure | value | run |
|---|---|---|---|
| ring | band and VCTRL for 800 MHz | band 12, 0.919 V | ring bench |
| ring | power at 800 MHz | 1.49 mW | ring bench |
| div | power at 800 MHz | 0.17 to 0.24 mW over the corners | div bench |
| dtc | power with dither | 131 µW (161 µW at ff, 125 °C) | dtc bench |
| bbpd | resolves after DIV | 0.65 ns (1.09 ns at ss) | bbpd bench |
| cp | acquisition current at the code for 6 µA | 6.1 µA | cp bench |
| bias | V_SC, ISC line | 0.607 V, 10.0 µA | bias bench |
| bias | power | 342 to 454 µW (budget 300 µW) | bias bench |
| spur | tone at f_ref/2 from the alternating dither | −42.0 dBc (ss, −40 °C) | spur bench |
| lf | τ_P of R_P and C_P | about 1 ns | lf bench |

The crossings of the corner ranges (ff at 1.71 V, ss with the passives low, ff with the passives
high) were run once with `make crossings`, and the results are in doc/crossings.rst. At ff with the
passives high the ring stops in band 13 at VCTRL = 1.3 V, which is listed in `signoff/pending`.

## 3. Running it

Two commands set up and run the design:

```
make          # the closed loop at tt on transistors: prints its figures, writes doc/lock_transient.png
make test     # the tests of the measurement code (the project's test command)
```

Both first make a Python environment under build/venv from `requirements.txt` and reuse it after.
`make test` takes about half a minute on a fresh clone, most of it the set-up. `make` takes about an
hour, because the closed loop runs 300 reference cycles of the whole transistor deck (62 minutes at tt
on the revision-2 blocks); the run prints its progress once a minute. `make bench BENCH=ring CORNER=ss`
runs one block bench, `make timing` times the loop deck, `make loop-corners` runs the whole deck at tt,
ss and ff (the sign-off runs the two-run substitute at ss and ff), `make crossings` runs each block's
shortest bench at the crossings of the corner ranges, and `make signoff` runs the whole sign-off.

The project needs ngspice 45 and the SKY130 PDK under `$PDK_ROOT`, Python 3 with its venv module, and
`signoff`, the sign-off command installed on this machine. `signoff run signoff/leajit.toml` judges
every row of the specification at the tt, ss and ff corners. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in
`signoff/pending` with its reason. `.ci/run` runs the tests and the sign-off, and prints the open list
and its own wall time. The whole transistor deck at tt alone takes about 62 minutes, so CI does not
fit in 60 minutes on 8 cores, and the benches' simulation minutes (about 400 by the design runs' times)
do not fit in 120 minutes on 2 cores; both are listed in `signoff/pending`.

## 4. Repository

| folder | contents |
|---|---|
| analog/ | one SPICE subcircuit a block, and the top level pll.sp |
| benches/ | block benches (decks and Python command benches) and the closed-loop bench |
| model/behavioural/ | behavioural views of the blocks, with the same ports |
| tools/leajit/ | measurement code: waveform reading, edges, phase error, lock, power, correlation |
| tests/ | pytest cases of the measurement code, inputs in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the open items |
| crossings/ | configuration and script of the runs at the crossings of the corner ranges, outside CI |
| doc/ | design review table, crossings results, loop timing, design notes, plots |
