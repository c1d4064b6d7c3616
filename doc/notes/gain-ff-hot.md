# Gain: +17.3% at ff and 125 C against the 14% of the budget

The gain bench (`signoff sim signoff/leajit.toml gain --corner ff --at temp=125`, schematic, N = 16,
table step 2.0 ps) gave gain_error_pct = 17.29 at ff, 1.89 V and 125 C. The 1.988 ps table of the DTC's
own tt run picks the same code from the same figures, so the error is the same, with the rho and code
terms at +4.29 and +0.19. The terms of the run multiply to it as follows.

| term | % | what |
|---|---|---|
| gain_kappa_pct | +8.81 | tangent 0.4595 /V at 0.720 V against the chord 0.4223 /V |
| gain_kp_pct | +6.22 | kappa_P / kappa = 0.02124 at the operating point, against 1/50 |
| gain_rho_pct | +4.92 | V_SC and the filter against the DTC's step (1.463 ps at DT = 6) |
| gain_pump_pct | -2.55 | 2.774 uA of proportional charge per cycle against 2.846 uA from the code and the ISC line |
| gain_isc_pct | -0.34 | ISC line 8.275 uA against 0.671 * C_SC * V_SC * f_REF |
| gain_code_pct | -0.41 | code (3, 43) against the target 3.454 uA |

The kappa term is the largest. Band 12 at tt and band 10 here are the bands nearest 800 MHz at VMID,
and band 10 runs at 862 MHz there, so the chord is divided by a frequency 7.8% above the one at which
the loop runs, and the loop sits at 0.720 V, below VMID. VHI - VLO is 0.418 V at 1.89 V, which the
logic takes as 0.4 V, and that alone raises the chord by 4.6%. Dividing the chord by N * f_ref, which
the logic knows, would give 0.4550 /V here (a kappa term of +1.0%) and bring the figure to about +9% at
ff and about -9% at tt, with the code left as it is (gain-kappa-chord.md).

The kp term follows the ring. Its converters' ratio is held to 1/50 within 3% at VMID by the ring
bench's kappa_p_ratio_dc row, while the loop here runs 0.17 V below VMID, and the bench's tangents
there give 0.02124 (0.01953 at tt, 0.07 V above VMID). Why the ratio moves with VCTRL was not traced.
No change is made here, and the row stays missed at ff and 125 C.
