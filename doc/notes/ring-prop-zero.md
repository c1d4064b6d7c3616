# Ring: zero on the VPROP converter

## 1. Fault

With the whole VPROP node at 0.1 pF, VPROP's mean step under alternating decisions lies within 1.4% of
I_P·R_P·(1 − (2 tau_P/T) tanh(T/2 tau_P)) at every point, but the ring's step still fell 3.2 to 9.3%
short of kappa_P times it (doc/notes/gain-prop-step-node.md). Two parts of the shortfall are the ring's.
The VPROP and VCTRL converters share the tuning diode `ptun`, which carries the 400 um VCTRL device's
drain and the starving gates, about 0.4 pF. Its pole makes the ring's frequency lag VPROP by 0.06 ns (ff,
-40 C) to 0.45 ns (ss, 125 C), the most where the tuning current is lowest. The converters also couple
VPROP's step into VCTRL with the opposite sign, which costs 2.6 to 4.6% of the step through
kappa/kappa_P = 50.

A scratch deck made from the gain bench's tangent deck at ss and 125 C (band 13, VCTRL 0.603 V, the
bias block, output buffer and divider as in the bench) drove VPROP through 50 ohm with 100 ps edges,
±20 mV about VMID: held for 80 ns each way, then alternating every 20 ns. The ring's alternating step
was 0.930 of its held step, and 0.978 at ff and -40 C (band and VCTRL of that point's bench run).

## 2. Fix

A cap_mim_m3_1 plate across the VPROP converter's degeneration (`pvs0` to VSS) puts a zero near the
tuning diode's pole, on the proportional path only. In the scratch deck at ss and 125 C the alternating
step rose to 0.990 of the held step with 10 fF and 1.051 with 20 fF, and to 1.020 with 10 fF at ff and
-40 C. The plate is 2.2 um square, 13.3 fF at the high capacitor corner (AC run of the kit's device at
ss and 125 C), about 12 fF at tt. The held step, and so kappa_P and its linearity, do not change.

## 3. Figures

The gain bench's runs with the zero capacitor are listed in the table below, beside the runs without it (the note "Gain: the proportional node's own capacitance and the pump's settled current")
(`signoff sim -j 1 signoff/leajit.toml gain --corner C --at temp=T`, schematic with wire loads). At tt
and ss at 125 C the bench prints the step and then stops for the kappa window, so signoff reads no
value there.

| point | prop_step_err_pct without | with | gain_error_pct without | with |
|---|---|---|---|---|
| tt, -40 C | -4.00 | +2.55 | +0.82 | +7.68 |
| ss, -40 C | -5.15 | +3.37 | +1.54 | +10.68 |
| ff, -40 C | -3.17 | +1.42 | -4.67 | -0.18 |
| tt, 125 C | -6.50 | +0.40 | no window | no window |
| ss, 125 C | -9.27 | +0.08 | no window | no window |
| ff, 125 C | -8.42 | -3.68 | -1.45 | +3.64 |

The zero capacitor scales with R·C at the corner, largest at ss, while the lag it cancels grows with temperature,
largest at 125 C. The spread across the points is therefore 7.1%, wider than the row's ±3%, and
prop_step stays missed at ss -40 C (+3.37%) and ff 125 C (-3.68%). This is the third recorded design
attempt at the row (the stiff return in doc/notes/bias-vmid-return.md, the node's capacitance in
doc/notes/gain-prop-step-node.md, this zero capacitor). The lag itself belongs to the converters, which the ring's
next revision replaces.

gain_error moves up with the zero capacitor, because the ring's lag had offset the pump's own term. At ss and
-40 C the proportional current reads 8.6% above its code (gain_pump_pct), from the proportional sinks
that share `bias_n` with the integral path (doc/notes/cp-proportional-hold.md), and gain_error is
+10.7% against its ±14% row.
