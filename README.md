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

RESULTS_TABLE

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
