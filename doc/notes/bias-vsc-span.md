# bias: V_SC for the kappa window's span

## 1. Requirement

The calibration reads kappa over a window whose span is VHI - VLO = 0.222·VDD, from the resistive
divider, while the logic takes it as 0.4 V. The loop gain therefore follows
I_SC·R_P/(dt·(VHI - VLO)), with I_SC = 0.671·C_SC·V_SC·f_REF and dt the DTC's unit step. That figure must
hold within ±4% over tt, ss and ff, -40, 27 and 125 °C and VDD from 1.71 to 1.89 V.

## 2. Design

C_SC and the DTC's load are the same 2 × 2 µm MIM plate, so their corner cancels. What remains is
V_SC·R_P/(rho·R_DTC·VDD), where rho is the part of the DTC step that is not its R·C. Three terms move:

1. VDD enters through the span. rho rises only 0.9% for 5% more VDD, so V_SC must follow VDD almost
   in proportion, where the former V_SC (0.6 of a flat level plus 0.4 of VDD) followed it at 0.4.
2. R_P (res_high_po, 0.69 µm wide) rises 8.9% from -40 to 125 °C at tt, against 7.3% for the DTC's
   5.73 µm wide resistor, so the ratio R_P/R_DTC rises 1.5% over temperature.
3. rho falls with temperature, by 3.2% at tt and 4.9% at ss from -40 to 125 °C.

Both temperature terms raise the figure when hot. V_SC is therefore a fixed share of VDD less a drop
that rises with temperature. A copy of IREF flows through 25 µm of 0.69 µm res_high_po from VDD into
node vpt, and the drop is the beta multiplier's own I·R, which rises with temperature as the mobility
falls. Two resistors divide vpt into vtgt, the amplifier's target for V_SC. vtgt is 0.623 V at tt,
27 °C and 1.8 V, and 0.601 V at ss 1.71 V -40 °C, so the charge switch keeps its 1 V of gate drive.
The weights came from a least-squares fit of V_SC = a·VDD + b·(I·R) over the 27 points below, which
gave a = 0.379 and b = -0.97, and the resistor lengths were then set by the points' own runs.

## 3. Figures

The DTC's unit step u and rho at each point come from the dtc bench (`signoff sim signoff/leajit.toml dtc
--corner C --at temp=T --at vdd=V`, schematic). R_P, VHI, VLO, the plate's capacitance and vtgt come from
an operating point of the bias block at the same point (a design deck under build/, schematic with wire
loads). The figure is normalised to its mean over the 27 points, and V_SC is taken as vtgt, which the
amplifier holds within the bias_isc_error row. The table gives both the former network and the new one.

| corner | temp (°C) | VDD (V) | u (ps) | rho | R_P (kΩ) | VHI - VLO (V) | former vtgt (V) | former figure | new vtgt (V) | new figure |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.80 | 1.953 | 0.7434 | 9.72 | 0.4010 | 0.6144 | -1.4% | 0.6383 | +1.5% |
| tt | 27 | 1.80 | 1.988 | 0.7394 | 10.00 | 0.3999 | 0.6100 | -0.9% | 0.6230 | +0.3% |
| tt | 125 | 1.80 | 2.029 | 0.7195 | 10.59 | 0.3978 | 0.6108 | +3.6% | 0.6004 | +0.9% |
| ss | -40 | 1.80 | 2.747 | 0.7586 | 10.89 | 0.4009 | 0.6287 | -2.3% | 0.6386 | -1.6% |
| ss | 27 | 1.80 | 2.769 | 0.7472 | 11.20 | 0.3997 | 0.6207 | -1.3% | 0.6231 | -1.8% |
| ss | 125 | 1.80 | 2.804 | 0.7212 | 11.86 | 0.3976 | 0.6170 | +3.1% | 0.6003 | -0.6% |
| ff | -40 | 1.80 | 1.351 | 0.7367 | 8.43 | 0.4011 | 0.6023 | -1.5% | 0.6363 | +3.1% |
| ff | 27 | 1.80 | 1.401 | 0.7464 | 8.67 | 0.4003 | 0.6020 | -2.2% | 0.6203 | -0.2% |
| ff | 125 | 1.80 | 1.444 | 0.7337 | 9.18 | 0.3981 | 0.6083 | +2.0% | 0.5963 | -0.9% |
| tt | -40 | 1.71 | 1.952 | 0.7430 | 9.72 | 0.3806 | 0.6004 | +1.6% | 0.6015 | +0.8% |
| tt | 27 | 1.71 | 1.971 | 0.7331 | 10.00 | 0.3796 | 0.5960 | +2.9% | 0.5861 | +0.3% |
| tt | 125 | 1.71 | 2.012 | 0.7132 | 10.59 | 0.3776 | 0.5969 | +7.5% | 0.5634 | +0.6% |
| ss | -40 | 1.71 | 2.770 | 0.7649 | 10.89 | 0.3804 | 0.6146 | -0.1% | 0.6014 | -3.2% |
| ss | 27 | 1.71 | 2.749 | 0.7418 | 11.20 | 0.3794 | 0.6068 | +2.4% | 0.5858 | -2.0% |
| ss | 125 | 1.71 | 2.771 | 0.7129 | 11.86 | 0.3775 | 0.6031 | +7.4% | 0.5630 | -0.6% |
| ff | -40 | 1.71 | 1.340 | 0.7304 | 8.43 | 0.3805 | 0.5884 | +2.3% | 0.5997 | +3.3% |
| ff | 27 | 1.71 | 1.378 | 0.7342 | 8.67 | 0.3799 | 0.5881 | +2.3% | 0.5836 | +0.6% |
| ff | 125 | 1.71 | 1.439 | 0.7310 | 9.18 | 0.3779 | 0.5943 | +5.4% | 0.5595 | -1.7% |
| tt | -40 | 1.89 | 1.970 | 0.7497 | 9.72 | 0.4214 | 0.6284 | -4.8% | 0.6745 | +1.2% |
| tt | 27 | 1.89 | 2.006 | 0.7462 | 10.00 | 0.4202 | 0.6238 | -4.4% | 0.6594 | +0.2% |
| tt | 125 | 1.89 | 2.055 | 0.7284 | 10.59 | 0.4179 | 0.6247 | -0.4% | 0.6369 | +0.6% |
| ss | -40 | 1.89 | 2.756 | 0.7612 | 10.89 | 0.4212 | 0.6427 | -5.2% | 0.6751 | -1.4% |
| ss | 27 | 1.89 | 2.785 | 0.7516 | 11.20 | 0.4200 | 0.6347 | -4.5% | 0.6597 | -1.7% |
| ss | 125 | 1.89 | 2.823 | 0.7262 | 11.86 | 0.4177 | 0.6309 | -0.3% | 0.6371 | -0.3% |
| ff | -40 | 1.89 | 1.364 | 0.7437 | 8.43 | 0.4215 | 0.6162 | -5.1% | 0.6724 | +2.6% |
| ff | 27 | 1.89 | 1.400 | 0.7461 | 8.67 | 0.4206 | 0.6159 | -4.7% | 0.6565 | +0.6% |
| ff | 125 | 1.89 | 1.455 | 0.7393 | 9.18 | 0.4183 | 0.6221 | -1.4% | 0.6327 | -0.7% |

The former network spread from -5.2% to +7.5%, because its V_SC followed VDD at 0.4 while the span
follows it at 1, and because nothing took out R_P's temperature slope. The new network spreads from
-3.2% (ss, -40 °C, 1.71 V) to +3.3% (ff, -40 °C, 1.71 V). What is left is the process corner's own
rho at -40 °C (ss above ff), which no term of V_SC follows.

## 4. Limits of these figures

V_SC is taken as vtgt. In the bias testbench (six points, the note on VMID as the return of R_P, section 4) the held
V_SC sits 0.3% to 1.3% under vtgt, most at ss 125 °C, which moves the figure by under 1% against the
others. The ISC line's error against C_SC·V_SC·f_REF is the bias_isc_error row, which
adds its own ±2% at most. The dtc bench's rho table replaces the scratch DTC deck of the earlier design
of V_SC, so its weights are now fitted to the committed DTC. A change of the DTC, of R_P's width or of
the divider needs the fit again.

## Taken out again

The law above lowered ISC at 1.71 V, and at ff, 125 C and 1.71 V the pump's lowest code then drew
2.648 nA down against 2.454 nA up at VINT = 0.4 V, so cp_mismatch read 7.6% against its 5% (cp bench in
the clean-clone sign-off run of this design, schematic). The same bench gave 3.1% with the earlier
V_SC section and the new VMID buffer, and 7.6% with the earlier pump and the new bias block, so the
V_SC law alone moved the row. cp_mismatch was met before, so the earlier V_SC section (0.6 of a flat
level plus 0.4 of VDD) is back, with the new VMID buffer kept. The window's span stays a term of the
gain bench (kappa_span_pct), and the next attempt must leave the lowest code's down current at 0.4 V
within the row at ff, 125 C and 1.71 V.
