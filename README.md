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
 REF ─► dtc (±Δt) ─REFD─┬─► bbpd (StrongARM + SR) ─BUP/BDN─┐
                        └─► pfd (3-state) ─────────PUP/PDN──┴─► cp ─VCTRL─┬─► ring ─CK─┬─► obuf ─► CLKOUT
                               ▲                                  lf (R, C1, C2)        │
                               └────────────── DIV ◄── div (2/3 × 4) ◄───────────────────┘
 bias (β-multiplier) feeds cp and ring (IREF) and lf (VMID, VLO, VHI)
```

## 2. Results

Every figure below comes from the schematic with wire loads (transistor level, no layout is drawn
yet). The run that made it is named in the last column; `signoff sim signoff/leajit.toml BENCH --corner C`
runs a block bench, and `signoff run signoff/leajit.toml` runs every row at tt, ss (1.71 V, −40 °C) and
ff (1.89 V, 125 °C). Rows that are not met, and the parts of the specification not built yet, are listed
in `signoff/pending` with their reasons.

The figures against the specification's rows are listed in the table below.

| row | limit | figure | status | run |
|---|---|---|---|---|
| range_low | ≤ 400 MHz | 269 MHz worst (ff, 125 °C) | met | ring bench, every corner at −40 and 125 °C |
| range_high | ≥ 800 MHz | 1257 MHz worst (ss, −40 °C) | met | ring bench, every corner at −40 and 125 °C |
| band_overlap | ≥ 10% | 34% worst (ss, 125 °C) | met | ring bench, every corner at −40 and 125 °C |
| divide_ratio | 0 errors | 0 at every corner, clocked by the ring at its top (1257 to 1984 MHz) | met | div bench, every corner at −40 and 125 °C |
| dtc_small | ≤ 4 ps | 3.64 ps worst (ss, −40 °C) | met | dtc bench, every corner at −40 and 125 °C |
| dtc_large | ≥ 32 ps | 23.2 ps worst (ff, −40 °C); 35.7 ps at tt, 51.1 ps at ss | missed at ff | dtc bench, every corner at −40 and 125 °C |
| pd_offset | ±15 ps at 3σ | −4.1 to +3.5 ps (mean −0.34 ps, σ 1.26 ps, 30 samples) | met | bbpd bench at tt |
| lock_tt | ≥ 20 cycles | 115 cycles at the end of a 390-cycle run | met | loop bench in the `.ci/run` sign-off run, tt |
| power | ≤ 14 mW | 1.79 mW in lock, 50 fF on CLKOUT | met | loop bench in the `.ci/run` sign-off run, tt |
| lock_corners | ≥ 20 cycles | 103 cycles at ss, 62 at ff, 115 at tt | met | loop bench in the `.ci/run` sign-off run, every corner |
| bandwidth, peaking, jitter, lock_time, cal_time, model_agreement | | not measured | model not built | |
| ref_spur | ≤ −32 dBc | not measured | spur bench not built | |
| logic and flow rows | | not measured | logic not written | |

The closed loop at tt runs every analog block on transistors from a preset band, pump code and VCTRL,
with the divider 1 ns late at the first tracked edge, the dither alternating every reference cycle
and 10 ps rms of seeded Gaussian jitter on the reference edges. Its other figures are listed below.

| figure | value | run |
|---|---|---|
| phase error at the first tracked edge | +927 ps (divider late) | loop bench in the `.ci/run` sign-off run |
| settling to within ±50 ps | 5.50 µs (5.74 µs at ss, 6.56 µs at ff) | loop bench in the `.ci/run` sign-off run |
| band, VCTRL | 12, 0.916 V | loop bench in the `.ci/run` sign-off run |
| pump code, current | range 1, mantissa 25, 17.37 nA up, 17.38 nA down | loop bench in the `.ci/run` sign-off run |
| Δt measured in the run | 9.09 ps | loop bench in the `.ci/run` sign-off run |
| σ from the decision-to-dither correlation | 19.6 ps, against 10 ps injected on REF | loop bench in the `.ci/run` sign-off run |
| run time | 43 min, 326057 steps | loop bench in the `.ci/run` sign-off run |

The σ estimate reads about twice the injected jitter because the noiseless loop's own bang-bang
wander adds to it at the detector. At ff, where Δt is only 6.4 ps, the same estimate reads 79 ps,
so the correlation over the settled cycles of one run is not yet a measurement of σ.
The lock transient at tt is in doc/lock_transient.png, and the tuning curves at tt in
doc/ring_tuning.png.

Block figures at tt that no row of the specification holds are listed below.

| block | figure | value | run |
|---|---|---|---|
| ring | power at 800 MHz (band 12, tt 27 °C) | 0.96 mW | ring bench |
| div | power at 800 MHz | 0.19 to 0.24 mW | div bench, every corner |
| dtc | power with dither | 80 µW | dtc bench |
| bbpd | resolves after DIV | 0.65 ns (1.09 ns at ss) | bbpd bench |
| cp | tracking current at code (1, 17) | 11.9 nA, up/down mismatch 0.17% over VCTRL 0.4 to 1.3 V | cp bench |
| cp | lowest tracking code at ff, 125 °C | 4.06 nA up, 4.08 nA down | cp bench at ff |
| bias | IREF | 10.0 µA (7.05 at ss, 15.1 at ff) | bias bench |
| obuf | 20 to 80% edges into 50 fF | 56 ps rise, 51 ps fall | obuf bench |
| capture | decision paired with DSIGN(n), 20 cycles at the largest Δt | 0 errors at tt, ss and ff | capture bench |

## 3. Running it

Two commands set up and run the design:

```
make          # the closed loop at tt on transistors: prints its figures, writes doc/lock_transient.png
make test     # the tests of the measurement code (the project's test command)
```

`make bench BENCH=ring CORNER=ss` runs one block bench, `make timing` times the loop deck, and
`make signoff` runs the whole sign-off.

The project needs ngspice 45 and the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages in
`requirements.txt`, and `signoff`, the sign-off command installed on this machine. `signoff run
signoff/leajit.toml` judges every row of the specification at the tt, ss and ff corners. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is
listed in `signoff/pending` with its reason. `.ci/run` runs the tests and the sign-off, and prints the
open list and its own wall time.

## 4. Repository

| folder | contents |
|---|---|
| analog/ | one SPICE subcircuit a block, and the top level pll.sp |
| benches/ | block benches (decks and Python command benches) and the closed-loop bench |
| model/behavioural/ | behavioural views of the blocks, with the same ports |
| tools/leajit/ | measurement code: waveform reading, edges, phase error, lock, power, correlation |
| tests/ | pytest cases of the measurement code, inputs in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design review table, design notes, plots |
