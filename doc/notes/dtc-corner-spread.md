# DTC: dither step spread over corners

The five-bit DTC of the second revision holds dtc_small and dtc_large at every corner and temperature with
more than 10% margin: dt_min is at most 2.87 ps (ss, 27 °C) against 4 ps, and dt_max is at least 43.7 ps
(ff, −40 °C) against 32 ps. The sign group has 33 units and the code 1, 2, 4, 8 and 16, so the two loads
sit symmetrically about 32 units and dt = u·(DT + 1) with u = 1.99 ps at tt and 27 °C. The figures below
come from benches/dtc.sp on the schematic with wire loads, one run a row
(`signoff sim signoff/leajit.toml dtc --corner C --at temp=T`, with `--at vdd=V` for the supply rows).

| corner | temp (°C) | VDD (V) | dt_min_ps | dt_max_ps | u_ps | rho_rel | dtc_power_uw |
|---|---|---|---|---|---|---|---|
| tt | −40 | 1.80 | 2.10 | 62.7 | 1.953 | 1.005 | 127 |
| tt | 27 | 1.80 | 2.19 | 63.8 | 1.988 | 1.000 | 131 |
| tt | 125 | 1.80 | 2.24 | 65.1 | 2.029 | 0.973 | 141 |
| ss | −40 | 1.71 | 2.77 | 88.6 | 2.770 | 1.035 | 123 |
| ss | 27 | 1.71 | 2.87 | 88.1 | 2.749 | 1.003 | 126 |
| ss | 125 | 1.71 | 2.80 | 88.7 | 2.771 | 0.964 | 132 |
| ff | −40 | 1.89 | 1.43 | 43.7 | 1.364 | 1.006 | 133 |
| ff | 27 | 1.89 | 1.42 | 44.8 | 1.400 | 1.009 | 138 |
| ff | 125 | 1.89 | 1.59 | 46.7 | 1.455 | 1.000 | 161 |
| tt | 27 | 1.71 | 2.08 | 63.2 | 1.971 | 0.991 | 117 |
| tt | 27 | 1.89 | 1.95 | 64.1 | 2.006 | 1.009 | 147 |

The step spreads from 0.69 to 1.39 of its tt value, close to R·C_unit alone (0.68 to 1.45 in the same
runs), because ρ, the part of the step that is not R·C, now stays within 0.964 to 1.035 of tt. Scaling the
four-bit DTC's spread (0.64 to 1.63) had predicted about 3.24 ps at ss and 39.8 ps at ff for a 2.0 ps step.
The testbench measures ρ as u/(R_DTC·C_unit), with R_DTC from a DC run on a copy of xres and C_unit from an
AC run on a copy of dtc_unit at the same corner, and prints rho_rel against its tt 27 °C value
(ρ = 0.7394, from the tt row above, which the deck gives as rho_rel = 1).

Three changes make ρ steady. The driver is a single 60 um pull-down of about 10 Ω behind a small gate and
pre-driver, so it is a small part of the 291 Ω path. The resistor is larger (291 Ω against 190 Ω), because
the observer's trip near half of VDD gives a smaller log factor than the old low trip point. The observer's
first stage is an LVT inverter, because a standard-threshold observer lagged its own trip at ss and −40 °C
(design note "DTC: observer lag at ss and −40 °C"). What remains follows the observer's trip, whose share of
VDD rises at ss and 125 °C, and its lag, which is still largest at ss and −40 °C.

Single steps between codes scatter by up to 0.26 ps (dnl_ps 0.08 to 0.26), in a pattern that repeats every
five codes and does not follow the bits. It comes from the testbench's 10 ps time step: a run of codes 0 to
11 with a 2 ps step (tt, 27 °C, xres l = 3.55 um) gave steps of 1.890 to 1.894 ps after the first (1.853 ps). The
end codes, and so u, carry at most that scatter.

The LVT observer leaks while parked: the parked supply current is 10.7 uA at ff and 125 °C (about 2.6 uA in
the four-bit DTC) and 24 nA at tt and 27 °C. REFD stays within 0.25 mV of VSS in the park window, and the
REFD droop across the select change stays at or below 0.17 mV.

## Four-bit DTC of the first revision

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
