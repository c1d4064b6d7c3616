# Gain: the proportional node's own capacitance and the pump's settled current

The design's tau_P = R_P * C_P = 1 ns (Leajit architecture, section 4, first-cut filter) belongs to
the whole VPROP node: the filter's plate, the pump's VPROP output, the ring's VPROP input and the
wires between them. The gain bench took C_P from the filter alone and I_P as the mean current into
the filter between the pump's turns, and the node itself carried 0.173 pF at tt and -40 C, so tau_P
was 1.68 ns against the 1 ns that the calibration assumes. The node is now brought back to 0.1 pF,
and the bench reads C_P and I_P as the same ideal source into the same node. The ring's step still
falls 3.2 to 9.3% short of kappa_P * I_P * R_P * (1 - (2 tau_P / T) tanh(T / 2 tau_P)), and that
remainder is the ring's own.

## 1. The node

The pump's output carried 56 fF at 160 MHz with the pump biased, half of it from the proportional
dump buffer's input pairs (8 and 16 um at l = 0.5). The bench's pump-output decks of a run at tt and
-40 C on the blocks before the change, rerun with the pairs at a quarter and at an eighth of their
width, read 35 and 32 fF, so the pairs are now 2 and 4 um. The other 28 fF are the tops' and the
cancellers' overlaps and junctions, which cp_charge_prop depends on, so they were left. With the up
and the down decision held, pdump sat 0.5 and 8.0 mV below VPROP against 1.3 and 6.9 mV before (the
same decks). The filter's plate went from 6.9 to 4.7 um square (99 to 47 fF at tt).

The node's parts at tt and -40 C are listed below, before the change from a gain bench run with the
present C_P decks on the blocks of commit a36606a (its 25 ps steps do not touch C_P) and after it
from the run of section 3 (schematic with wire loads).

| part | before (fF) | after (fF) |
|---|---|---|
| filter side: plate, R_P's share, the filter's 2 fF and the bench's 6 fF wire, ring input | 117.0 | 64.6 |
| pump output, mean of the up and down decisions held | 56.3 | 35.4 |
| whole node | 173.3 | 100.1 |
| tau_P with R_P = 9.724 kohm (ns) | 1.685 | 0.973 |

The ring's VPROP input is 8.8 fF of the filter side after the change (the run's filter-side deck
with and without the ring).

## 2. Measurement

The filter side of C_P is the AC admittance at VPROP at 160 MHz, less R_P's current, with the ring
at its band and operating VCTRL and loaded by the output buffer and the divider held in reset. The
pump cannot be read the same way, because REF does not run at the operating point and the pump's ISC
line then carries picoamperes, so an unbiased pump read 48 fF. Its output is read instead in a
transient from the step run's settled state, with each decision held for 15 ns and then a 1 uA tone
at 160 MHz into VPROP for eight cycles. C_P is the sum of the two.

I_P was the mean current into the filter between the pump's current turns. The turn sits inside the
steering edge's charge excursion (about -12 uA for 0.2 ns before it and +7 uA after it at tt and -40
C), and moving the bounds 0.15 ns either side of the turn changed that mean from 2.04 to 1.89 and
1.95 uA (the step record of the old bench's run at that point, reprocessed). Each window's mean also
carries the pump's own capacitance charging for 2 to 6 ns after the edge. I_P is now the current
over the 5 ns before each decision, where the node has settled (2.014 against 2.055 uA on that
record), which is the pump's current before its own capacitance takes a share, so that capacitance
belongs in C_P. With the whole node's C_P and this I_P, VPROP's mean step lies within -0.02% to
+1.34% of I_P * R_P * (1 - (2 tau_P / T) tanh(T / 2 tau_P)) at the six points (vprop_step_err_pct),
where the old pair read it 7.6% under at tt and -40 C and 9.1% under at ss and 125 C (the old
bench's runs on commit a36606a). On the blocks before the change, the step record that the old bench
read as -12.87% at tt and -40 C gives -4.31% with the new arithmetic.

The tangents and the step run now take 10 ps steps. At 25 ps the CK periods scattered by 150 ppm,
and the step and tangent decks of a 25 ps run of the present blocks at tt and -40 C, rerun at
10 ps, read the alternating step 185.1 against 181.5 ppm and kappa_P 0.010906 against 0.010760 /V.
At 5 ps they moved by a further 0.05% and -0.1%.

The ring's own share is printed in two parts. VCTRL moves against VPROP's step, and kappa is 50
times kappa_P, so ring_vctrl_pct is kappa times VCTRL's window step over the ring's step.
ring_own_err_pct is the rest of the ring's step against kappa_P times VPROP's, and ring_lag_ns is
the first-order lag on VPROP's waveform that gives that rest over the same windows.

## 3. Figures

The six points are listed below (`signoff sim -j 1 signoff/leajit.toml gain --corner C --at temp=T`,
schematic with wire loads, N = 16, commit bc4ed40; the ss and ff 125 C runs were made on the working
tree of that commit before two docstrings changed). The old figures are from the clean-clone
sign-off run of commit 0fe2fd7, and the old tau_P (filter alone) from the runs in the note on VMID's
move, which the bench reproduced at tt -40 C and ss 125 C on commit a36606a. At tt and ss at 125 C
no band's kappa window reaches 800 MHz, so the bench prints the step and then fails.

| figure | tt, -40 C | ss, -40 C | ff, -40 C | tt, 125 C | ss, 125 C | ff, 125 C |
|---|---|---|---|---|---|---|
| band, code | 13, (2, 49) | 14, (2, 38) | 11, (3, 39) | 11, (3, 35) | 13, (2, 35) | 10, (3, 37) |
| R_P (kohm) | 9.724 | 10.892 | 8.430 | 10.586 | 11.859 | 9.178 |
| tau_P old, filter alone (ns) | 1.052 | 1.338 | 0.799 | 1.146 | 1.457 | 0.870 |
| C_P filter side, pump (fF) | 64.6, 35.4 | 72.6, 40.0 | 57.4, 33.5 | 64.4, 37.1 | 72.3, 39.3 | 57.2, 34.5 |
| tau_P new, whole node (ns) | 0.973 | 1.227 | 0.767 | 1.074 | 1.323 | 0.842 |
| I_P settled, window mean (uA) | 2.018, 2.081 | 1.995, 2.018 | 2.625, 2.690 | 2.871, 2.872 | 1.725, 1.759 | 2.559, 2.600 |
| VPROP's step (mV) | 17.88 | 19.06 | 20.71 | 27.14 | 17.81 | 21.63 |
| vprop_step_err_pct | +0.92 | -0.02 | +1.34 | +0.05 | +0.35 | +0.55 |
| ring's step, ideal (ppm) | 185.5, 193.2 | 207.6, 218.9 | 175.0, 180.7 | 176.8, 189.1 | 214.9, 236.9 | 191.8, 209.5 |
| VCTRL's step (uV) | -10.8 | -9.3 | -14.1 | -14.5 | -13.3 | -19.0 |
| ring_vctrl_pct | -3.11 | -2.63 | -3.55 | -3.01 | -3.71 | -4.56 |
| ring_own_err_pct | -1.91 | -2.64 | -1.06 | -3.74 | -6.23 | -4.76 |
| ring_lag_ns | 0.113 | 0.165 | 0.058 | 0.282 | 0.453 | 0.375 |
| prop_step_err_pct | -4.00 | -5.15 | -3.17 | -6.50 | -9.27 | -8.42 |
| prop_step_err_pct, old | -12.9 | -12.7 | -7.3 | -14.3 | -16.8 | -15.2 |
| gain_error_pct | +0.82 | +1.54 | -4.67 | no window | no window | -1.45 |

The row prop_step (within +-3%) is still missed at every point, by 0.17% at ff and -40 C and by up
to 6.3% at ss and 125 C.

## 4. What remains: the ring

The filter and pump side now holds VPROP's step within 1.34% of the design's node, so the shortfall
is the ring's, in two parts. First, the ring's converters couple VPROP's step into VCTRL with the
opposite sign. An AC run of the filter-side deck at tt and -40 C, with VCTRL fed through 1 Gohm
instead of 1 kohm and no pump, gave VCTRL / VPROP = 6.3e-4 at 30 MHz, within 10 degrees of opposite
phase, and the step run shows VCTRL stepping by about -25 uV within a nanosecond of each decision.
Times kappa / kappa_P = 50 that is 2.6 to 4.6% of the step. Its size is set by the VCTRL node's
impedance (C2 = 0.8 pF, and C1 through R). Second, the ring's frequency follows VPROP with a lag of
0.06 ns at ff and -40 C to 0.45 ns at ss and 125 C, which costs 1.3 to 1.8% of the step per 0.1 ns
at T = 20 ns. Both belong to the ring's next revision, whose converters are rebuilt. The formula is
unchanged.

## 5. The pump and the other benches

The cp bench was run at every point on the new blocks and at ff -40 C and ss 125 C on the blocks
of commit a36606a (`signoff sim -j 1 signoff/leajit.toml cp --corner C --at temp=T`, schematic with
wire loads). Its figures are listed below.

| figure | tt, -40 C | ss, -40 C | ff, -40 C | tt, 125 C | ss, 125 C | ff, 125 C |
|---|---|---|---|---|---|---|
| q_err_prop_pct | +2.64 | -3.95 | +4.79 | -1.27 | -3.25 | +1.67 |
| q_err_prop_pct, old blocks | | | +5.37 | | -2.23 | |
| pdump_err_mv | -288.9 | -502.4 | -50.3 | -104.5 | -207.6 | -43.9 |
| pdump_err_mv, old blocks | | | -39.4 | | -156.4 | |

cp_charge_prop is now met at every point (worst +4.79% at ff and -40 C, against +5.37% before). The
smaller pairs leave pdump further from VPROP where the bench reads it worst, at the highest code,
where the returns differ from the units by more than the buffer's tails (30% more at both points
run on both blocks). No row holds that figure. cp_mismatch (3.09% at ff, 125 C and 1.71 V),
cp_power (506.6 uW at ss and 125 C, still missed), cp_charge_int (-11.56% to +15.46%), cp_low_code
and cp_low_leak moved by at most 1 uW or 0.06% where they were compared.

The spur bench read ref_spur at -78.51 dBc (ss, -40 C) and -92.07 dBc (ss, 125 C), against -78.7 and
-90.5 dBc in the sign-off run. The lf bench at tt and -40 C read lf_preset_settle at 1.228 us and
lf_leakage at 7.4 pA, and vprop_hold_mv at 25.0 mV, against 1.23 us, 7 pA and 37.2 mV in the run of
the note on the pump's proportional current through the return.
