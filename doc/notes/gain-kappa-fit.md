# Gain: kappa from the fit's slope at N * f_ref

## 1. Arithmetic

The calibration measures kappa in the band that the search picked, with three windows of 64 REF
cycles at VLO, VMID and VHI. Each window is a count of CK cycles, taken from the divider's count and
its Gray-coded position read at both ends, so it resolves one CK cycle (0.78 MHz over 1.28 us). The
logic places the three counts at -0.2, 0 and +0.2 V, the span of VLO and VHI at 1.8 V, fits the
parabola through them and finds where it reaches N * f_ref. Kappa is the parabola's slope there
divided by N * f_ref, which the logic knows exactly. When N * f_ref lies outside the counted f(VLO)
to f(VHI), the neighbouring band is measured.

The arithmetic is kappa_fit, window_count and counted_frequency in tools/leajit/gain.py. The gain
bench runs each level for 24 CK cycles with the divider held in reset as the load, and it takes the
window's count from that frequency and from the CK phase at a REF edge of the same run, so the
1.28 us windows are not simulated. The divider's read across a CK edge is taken as exact. The
parabola's slope scales exactly as 1/span, so the term splits into two shares, listed in the table
below:

| figure | meaning |
|---|---|
| gain_kappa_pct | tangent kappa at the operating point against the logic's kappa, the term of gain_error |
| kappa_span_pct | 0.4 V against VHI - VLO as VCTRL reaches them, the span's share of the term |
| kappa_fit_pct | tangent against the fit over the real span, the counts' and the fit's share |

The span is 0.222 VDD, so at 1.71 V the logic reads kappa about 5% low and at 1.89 V 4 to 5% high. V_SC
is to be derived from the window's span as well as from the DTC's edge (Leajit architecture, section 4,
bias row), and the rho term will then carry the opposite share. Until the bias block does so, the
span's share stays in the kappa term.

## 2. Figures

The bench's runs are listed below (`signoff sim signoff/leajit.toml gain --corner C --at temp=T`,
schematic with wire loads, N = 16). The fit's share stays within the 3% that the third window was
added for.

| figure | tt, -40 C | ss, -40 C | ff, -40 C | ff, 125 C |
|---|---|---|---|---|
| band | 13 | 14 | 11 | 10 |
| counted f(VLO), f(VMID), f(VHI) (MHz) | 736.72, 823.44, 902.34 | 705.47, 800.78, 879.69 | 732.03, 810.94, 875.78 | 785.94, 862.50, 932.03 |
| VHI - VLO reached (V) | 0.4011 | 0.3814 | 0.4215 | 0.4183 |
| VCTRL at 800 MHz (V) | 0.7959 | 0.8321 | 0.8621 | 0.7207 |
| tangent kappa (/V) | 0.5332 | 0.5848 | 0.4402 | 0.4596 |
| logic's kappa (/V) | 0.5312 | 0.5454 | 0.4624 | 0.4927 |
| kappa_span_pct | -0.26 | +4.88 | -5.10 | -4.38 |
| kappa_fit_pct | +0.64 | +2.24 | +0.31 | -2.45 |
| gain_kappa_pct | +0.37 | +7.23 | -4.81 | -6.72 |

At tt and ss at 125 C the band ladder leaves 800 MHz beyond the window in both neighbouring bands, so no
kappa is measured there (the note "Gain: the ring's proportional step carries VMID's move" gives the
step at those points). At ff and 125 C the old chord over f(VMID) read 8.8% above the tangent (the note
"Gain: +17.3% at ff and 125 C against the 14% of the budget"). From the same band the logic's kappa now
reads 7.2% above it, 2.5% from the counts and the fit and 4.6% from the span.

## 3. The gain_error row

This is a recorded attempt at gain_error (within +-14%). The terms of the same runs multiply to the
figure as follows.

| term (%) | tt, -40 C | ss, -40 C | ff, -40 C | ff, 125 C |
|---|---|---|---|---|
| gain_rho_pct | -0.95 | -5.20 | +0.97 | +3.82 |
| gain_isc_pct | -0.54 | -1.07 | -0.12 | -0.34 |
| gain_pump_pct | +8.44 | +12.84 | +7.12 | +10.86 |
| gain_kp_pct | +1.53 | -2.35 | -4.03 | +5.31 |
| gain_prop_pct | +38.07 | +37.27 | +50.08 | +77.97 |
| gain_kappa_pct | +0.37 | +7.23 | -4.81 | -6.72 |
| gain_code_pct | +0.55 | -0.78 | -0.56 | +0.57 |
| gain_error_pct | +51.14 | +50.91 | +47.27 | +101.66 |

The row is missed at every point that reaches a figure. The proportional step through the real
return is the largest term (the note "Gain: the ring's proportional step carries VMID's move"). Without it the figure would be +9.5%, +9.9%, -1.9%
and +13.3%, and the next largest term is the pump's. Its proportional current at the calibrated
code, read in the same windows as the step, is 7 to 13% above the code's share of the ISC line, with
the filter released at the operating point. At ss and -40 C at code (2, 38) the up current is
1.925 uA and the down current 2.219 uA against 1.836 uA. The old pump run, with VCTRL preset to VMID,
read -5.5% at (2, 52) at tt and -40 C and -2.6% at (3, 43) at ff and 125 C. Why the two differ was
not traced, and the pump's bench holds only the lowest code (cp_charge_prop).
