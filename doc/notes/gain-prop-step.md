# Gain: the ring's proportional step carries VMID's move

## 1. Measurement

The ring's proportional step is measured through the real return. Decisions that alternate every
REF cycle are driven into BUP and BDN through 50 ohm with 100 ps edges, 2 ns after each REF edge, and
the pump at the calibrated code drives the filter, released at the operating point, whose R_P
returns to the bias block's VMID. The pump first runs 5 us without the ring. A second run starts
from every node voltage at its end, with the ring at its band and VCTRL, loaded by the output
buffer and by the divider held in reset. Each window runs from one turn of the pump's current into
the filter to the next, so the pump's own delay drops out. The ring's mean frequency in a window
comes from its CK phase, carried on at each bound from the last edge before it. The step is
(f_up - f_down) / (f_up + f_down) over three pairs of windows, and I_P is the mean current of the
same windows.

For R_P and C_P on a stiff return the step is kappa_P * I_P * R_P * (1 - (2 tau_P / T_REF)
tanh(T_REF / 2 tau_P)), since every turn starts from the other level. That is the design's
kappa_P * I_P * R_P * (1 - tau_P / T_REF) for one decision, taken to alternating decisions, so
prop_step_err_pct is the measured step against it, with kappa_P (tangent), R_P and tau_P from the
same bench run. The term gain_prop_pct replaces the step of the ideal source floating on VMID in
gain_error.

In an earlier form of the run, a restart that held only the bias block's and the pump's own nodes
left the down current drifting by 1.4% over six cycles (tt, 125 C), so every node is carried over. Interpolating the CK phase
across a bound, where the frequency turns, would read the step a few percent low.

## 2. Figures

The bench's runs at the six points are listed below (`signoff sim signoff/leajit.toml gain --corner C
--at temp=T`, schematic with wire loads, N = 16). At tt and ss at 125 C no band's kappa window
reaches 800 MHz, so the ring runs outside the window at the VCTRL that the levels' parabola gives,
and the code comes from the tangent kappa in place of the logic's. The bench prints the step there
and then fails on the missing window.

| figure | tt, -40 C | ss, -40 C | ff, -40 C | tt, 125 C | ss, 125 C | ff, 125 C |
|---|---|---|---|---|---|---|
| band, VCTRL (V) | 13, 0.796 | 14, 0.832 | 11, 0.862 | 11, 1.085 | 13, 0.604 | 10, 0.721 |
| code (range, mantissa) | (2, 49) | (2, 38) | (3, 39) | (3, 35) | (2, 35) | (3, 37) |
| I_P (uA) | 2.128 | 2.072 | 2.746 | 3.006 | 1.836 | 2.715 |
| R_P (kohm), tau_P (ns) | 9.724, 1.052 | 10.892, 1.338 | 8.430, 0.799 | 10.586, 1.146 | 11.859, 1.457 | 9.178, 0.870 |
| kappa_P (/V) | 0.01083 | 0.01142 | 0.00845 | 0.00690 | 0.01315 | 0.00968 |
| I_P * R_P (mV) | 20.69 | 22.57 | 23.15 | 31.83 | 21.77 | 24.92 |
| VPROP's step, mean over a decision (mV) | 26.16 | 27.77 | 31.28 | 54.63 | 35.91 | 41.97 |
| VMID's step (mV) | 7.52 | 7.78 | 9.86 | 24.54 | 16.45 | 18.11 |
| ring's step (ppm) | 276.7 | 306.5 | 270.0 | 373.5 | 469.1 | 392.0 |
| ideal return's step (ppm) | 200.4 | 223.3 | 179.9 | 194.5 | 244.5 | 220.3 |
| prop_step_err_pct | +38.1 | +37.3 | +50.1 | +92.0 | +91.9 | +78.0 |

The row prop_step (within +-3%) is missed at every point. The ring's step is kappa_P times VPROP's
own step within -3.5% to +2.2% at every point, so the excess is VPROP's, and VMID's step makes up
nearly all of it.

## 3. Cause

R_P returns to VMID, and the bias block's VMID buffer moves with the pump's current (Leajit design
review of the architecture, section 5, case 22). The ring's VPROP input is referenced to ground, so it
sees VPROP's move from its rest, which is I_P * R_P plus VMID's own move. The fix is the stiff return
of the Leajit architecture (section 4, lf and bias rows), with the VPROP converter referenced to the
same node. It belongs to the bias block, the filter and the ring, so this bench only shows it, and the
prop_step row stays missed until then.

In the gain bench's VLO and VHI runs VMID also rings at about 40 MHz, 90 mV peak to peak at first and a
third of that two periods later, from the start of the run, which begins from the bias block's settled
state (ss, -40 C, schematic). VPROP follows it through R_P. The tangent run therefore takes kappa and
kappa_P from the voltages that both inputs reach in each window, solved together, since kappa is 50
times kappa_P and VCTRL also creeps through R into C1.

## 4. With the stiff return

Once R_P returned to the follower and decoupling bank of the bias block, the same bench in the
clean-clone sign-off run of commit 0fe2fd7 (schematic) read the return's move during the step run
as 0.10 mV at most, and the step fell below the design value instead: -12.9% (tt, -40 C), -12.7% (ss,
-40 C), -7.3% (ff, -40 C), -14.3% (tt, 125 C), -16.8% (ss, 125 C) and -15.2% (ff, 125 C). The return
is no longer the cause. The lf bench shows VPROP ending each cycle 22 to 80 mV from its mean against 9
to 19 mV from R_P and C_P alone, so the pump's proportional current most likely falls as VPROP swings
away from VMID, and that is the next thing to trace. prop_step stays open with these figures.

## 5. The node's own capacitance

Most of that shortfall came from the bench's C_P and I_P, which took the filter alone and the
window's mean current, while the node also carried the pump's output and the ring's input (0.173 pF at
tt and -40 C). With the node brought back to 0.1 pF and read whole, and I_P taken as the pump's settled
current, VPROP's step lies within 1.34% of the design's node at every point, so the pump's current
holds. prop_step then reads -3.2% (ff, -40 C) to -9.3% (ss, 125 C), and what is left is the ring's
coupling of VPROP into VCTRL and its lag. The figures are in the note on the proportional node's own
capacitance.
