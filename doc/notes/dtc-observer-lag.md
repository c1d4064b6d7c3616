# DTC: observer lag at ss and −40 °C

The step of the five-bit DTC is R·C_unit times ρ, where ρ is the log of VDD over the level of x at which
the observer switches, plus the driver's share of the resistance. The first five-bit cut observed x with a
standard-threshold inverter (nfet_01v8 2 um, pfet_01v8 4 um), whose DC trip stays within 0.46 to 0.51
of VDD over the corners in a DC sweep of the inverter alone. Its ρ still rose to 1.30 of tt at ss and
−40 °C and fell to 0.85 at ff and 125 °C. The x node itself was steady: its 50% crossing gave
u/(R·C_unit·ln 2) of 0.921, 0.930 and 0.924 at tt 27 °C, ss −40 °C and ff 125 °C. The observer lagged
instead. At ss and −40 °C, 1.71 V leaves only about 0.3 V of overdrive for the two devices together at
the trip. With a 4 um and 4 um standard-threshold stage, obs rose only when x had fallen to 0.30 of VDD
at ss and −40 °C, against 0.38 at tt and 0.41 at ff and 125 °C. The lag is a fixed voltage below the
trip, so it scales with the R·C slope and adds to every step.

LVT devices in the first stage (nfet_01v8_lvt 4/0.15, pfet_01v8_lvt 12/0.35) with a minimum-size second
stage keep the observer on its DC trip, and ρ now stays within the figures of the corner-spread note.
The runs below were made on a short deck with the dtc testbench's sources and loads, codes 0 and 31 only,
on the schematic with wire loads. The tt column gives ρ = u/(R·C_unit) with R and C_unit from copies of the
kit devices, and the other columns give ρ against that value.

| first stage | tt 27 °C ρ | ss −40 °C | ss 125 °C | ff −40 °C | ff 125 °C |
|---|---|---|---|---|---|
| nfet 8/0.5, pfet 2/0.5 (DC trip 0.39 of VDD) | 1.69 | 1.17 | 0.95 | 1.00 | 0.86 |
| nfet 2, pfet 4, L = 0.15 | 0.91 | 1.30 | 0.94 | 0.98 | 0.85 |
| Schmitt trigger, pfet 4, nfet 2, feedback 1 | 1.32 | 1.24 | — | — | 0.81 |
| LVT nfet 2, pfet 4/0.35 | 0.82 | 1.05 | — | — | 1.06 |
| LVT nfet 4, pfet 8/0.35 | 0.81 | 1.03 | 0.97 | 1.00 | 1.04 |
| LVT nfet 4, pfet 12/0.35 (kept) | 0.75 | 1.04 | 0.96 | 1.00 | 1.00 |
| LVT nfet 4, pfet 12/0.5 | 0.82 | 1.08 | 0.97 | 1.00 | 1.02 |
| LVT nfet 8, pfet 24/0.35 | 0.75 | 1.02 | 0.95 | 1.04 | 1.01 |

The remaining spread follows the DC trip's share of VDD, which rises at ss and 125 °C (0.517 against
0.495 at tt for the kept stage), and the lag, which is still largest at ss and −40 °C.
