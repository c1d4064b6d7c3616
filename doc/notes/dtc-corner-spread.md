# DTC: dither step spread over corners

With the step set to the nominal 2.25 ps at tt and 27 °C, dtc_large is missed at ff (23.2 ps at −40 °C and
25.4 ps at 125 °C, against at least 32 ps), while dtc_small holds everywhere with 9% margin at ss and −40 °C.
The sign-off runs of benches/dtc.sp give the following figures.

| corner | temp (°C) | dt_min_ps | dt_max_ps | d0_ps |
|---|---|---|---|---|
| tt | −40 | 2.36 | 37.31 | 142.2 |
| tt | 125 | 2.25 | 35.72 | 140.4 |
| ss | −40 | 3.64 | 58.81 | 199.9 |
| ss | 125 | 3.22 | 51.08 | 184.8 |
| ff | −40 | 1.40 | 23.21 | 98.3 |
| ff | 125 | 1.60 | 25.41 | 110.6 |

The step is an absolute R·C, and the kit's resistor and MIM corners move with the transistor corner, so
runs with an ideal driver give 0.69 to 1.44 times the tt step from the passives alone. The output inverter
widens this to 0.64 to 1.63, because the PMOS threshold sets how far x must fall before REFD rises. The two
rows allow a ratio of 2.0 between the largest and smallest step (4 ps against 32/16 ps), the passives alone
need 2.1 and the block shows 2.53, so no choice of nominal step meets both rows. Larger 3 um plates (ratio
2.37, but below the resistor's head resistance), an NMOS-heavy output inverter (2.65 down to 2.49, kept) and
weak switches that shield the units (above 5, since their resistance rises steeply with temperature) were
run and did not close it. A fix needs the REF period as the time reference, for example a switched-capacitor
bias (I = C·V·f_REF) feeding a current-limited edge so that dt is a MIM ratio times the period, which is an
architecture change. The same spread enters the loop gain through σ = Δt/x, far outside the ±8% budgeted for
Δt in the Leajit architecture, section 3.
