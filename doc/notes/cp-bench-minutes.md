# Pump bench: minutes after the solver change

## 1. Where the time went

The pump bench makes three kinds of run at each point: the cold start of the bias block and the pump
(4.2 µs at a 2 ns largest step), one deck of operating points, each a transient of 8 REF cycles (2 at
the highest and acquisition codes) from its own operating point, and four runs of alternating
decisions at the lowest code. The table below splits a full point (tt, −40 °C, clean run of this
bench before the change) by run.

| run | minutes | what takes the time |
|---|---|---|
| cold start | 0.70 | 4.2 µs of the bias block's switched-capacitor line and the pump |
| operating points | 2.60 | 37 operating points of about 2 s each, every one reached by gmin stepping, and 242 REF cycles of 0.26 s |
| alternating decisions | 1.55 | about 7000 time points a run, nearly three quarters of them in the nanosecond after a REF edge |

## 2. What was changed

The sparse solver was replaced by KLU in every deck of the bench. The operating points read the same
with it to 5 parts in a million (the leakage points, in picoamperes), and the deck of operating points
ran in 33 s against 67 s with one cycle a point (ss, −40 °C). Newton never converges directly from
the held bias nodes, so each deck with the bias block's state now starts gmin stepping at once
(`.option noopiter`), which gave the same currents to the last printed digit and saved 0.4 s an
operating point.

At a supply other than the corner's own only cp_mismatch is read, so those points no longer run the
pump's cold start or its settled twin. The bias block starts alone there, since the pump loads the ISC
line only with gates and the bias block's settled nodes are the same. The drift check on ISC at the end
of the cold start and at every operating point still fails the run when the line moves by more than
1 mV.

## 3. What was tried and kept out

The cuts in the table below were tried and rejected, because they moved a figure that a row reads.

| cut | result | run |
|---|---|---|
| the points of one code in one transient, each from the one before | after eight cycles most tracking currents were still 2% to 62% from those of their own operating point | ss and tt, −40 °C |
| 5 cycles a tracking point, averaged over the last 2 | mismatch_pct 0.481% against 0.446% at tt 125 °C, low_code_err_pct 0.245% against 0.252% at ss −40 °C | every tt and ss point |
| largest step of the operating points 2 ns against 0.5 ns | 7% less time (110 s against 118 s), since the operating points and the REF edges set it, and leakage currents up to 5% away | ss, −40 °C |
| largest step of the alternating decisions 1 ns against 200 ps | about 15% less time, q_err_int up to 0.07 points away (+5.60% against +5.67%) | tt, −40 °C |
| charge tolerance 1e-16 against 1e-18 | 38% fewer time points, q_err_int 0.37 points away | tt, −40 °C |
| default charge tolerance, with time points every 10 ps from 0.2 ns before to 0.8 ns after each decision edge | 50% more time points, q_err_int 0.1 points away | tt, −40 °C |

The alternating decisions still need their five start-up pairs, since the integral charge per cycle
still moves between the measured pairs (up cycles +5.43% to +6.00% at tt −40 °C).

## 4. Figures and minutes

Every row kept its worst point and its pass or miss. isc_start reads 99.91% to 100% as before,
cp_low_code, cp_power and cp_low_leak read the same to their last printed digit, and cp_mismatch within
0.0005 points. The charge errors moved by up to 0.04 points (−10.56% against −10.52% at ss −40 °C),
less than the 0.05 points between the 200 ps and 20 ps steps of the alternating decisions. The figures
and minutes of each point are listed in the table below (pump bench, `signoff sim` at every point that
sign-off runs, schematic; old bench at commit a36606a with two workers, new bench as committed with
one). A point at 1.71 V on tt or ff reads only cp_mismatch.

| point | mismatch_pct | low_code_err_pct | q_err_int_pct | q_err_prop_pct | cp_power_uw | low_leak_pct | minutes |
|---|---|---|---|---|---|---|---|
| tt, −40 °C | 0.3583 / 0.3583 | 0.2564 / 0.2564 | +5.998 / +6.002 | +3.179 / +3.177 | 448.6 / 448.6 | 0.0924 / 0.0924 | 4.85 / 3.79 |
| tt, 125 °C | 0.4458 / 0.4458 | 0.3791 / 0.3791 | −5.789 / −5.780 | +1.358 / +1.358 | 463.5 / 463.5 | 0.3332 / 0.3332 | 4.01 / 3.68 |
| ss, −40 °C | 0.9138 / 0.9138 | 0.2518 / 0.2518 | −10.52 / −10.56 | −3.406 / −3.408 | 487.0 / 487.0 | 0.0915 / 0.0915 | 4.56 / 3.88 |
| ss, 125 °C | 0.3747 / 0.3747 | 0.3679 / 0.3679 | −11.53 / −11.53 | −2.225 / −2.224 | 507.6 / 507.6 | 0.2453 / 0.2453 | 4.02 / 3.08 |
| ff, −40 °C | 0.1410 / 0.1410 | 0.2816 / 0.2816 | +15.52 / +15.54 | +5.374 / +5.373 | 398.3 / 398.3 | 0.1211 / 0.1211 | 4.85 / 3.59 |
| ff, 125 °C | 0.5810 / 0.5810 | 0.4345 / 0.4345 | −6.782 / −6.775 | +2.563 / +2.564 | 418.4 / 418.4 | 0.4470 / 0.4470 | 3.82 / 2.90 |
| ss, −40 °C, 1.71 V | 0.9138 / 0.9138 | 0.2518 / 0.2518 | −10.52 / −10.56 | −3.406 / −3.408 | 487.0 / 487.0 | 0.0915 / 0.0915 | 4.35 / 3.49 |
| ss, 125 °C, 1.71 V | 0.3747 / 0.3747 | 0.3679 / 0.3679 | −11.53 / −11.53 | −2.225 / −2.224 | 507.6 / 507.6 | 0.2453 / 0.2453 | 3.87 / 3.01 |
| tt, −40 °C, 1.71 V | 0.3258 / 0.3258 | | | | | | 1.82 / 1.00 |
| tt, 125 °C, 1.71 V | 0.4710 / 0.4709 | | | | | | 1.54 / 0.84 |
| ff, −40 °C, 1.71 V | 0.3412 / 0.3417 | | | | | | 1.90 / 1.06 |
| ff, 125 °C, 1.71 V | 3.088 / 3.088 | | | | | | 1.60 / 0.75 |

Each cell gives the old figure and then the new. The twelve points took 31.1 minutes against 41.2.
The machine ran 5 to 6 simulations on 8 cores throughout. The ss points run twice, once for the
corner's rows and once more at 1.71 V for cp_mismatch, because nothing in the bench's environment tells
them apart, and that second run costs 6.5 minutes.
