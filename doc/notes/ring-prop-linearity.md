# Ring: VPROP input not linear over 200 mV at ss

The VPROP input is a copy of the VCTRL converter at 1/50 of its width with 50 times its degeneration, so
kappa_P/kappa is the resistor ratio of 1/50 wherever the two run at the same current density. That
ratio holds (kappa_p_ratio_dc 0.0196 to 0.0202 at ss -40 C, tt -40 C and ff 125 C). Its linearity over
VMID +- 200 mV does not. The bench reads the slope of the voltage across the VPROP degeneration and
gives its worst deviation from the centre value (kappa_p_lin_pct).

| converter (VCTRL device, VPROP device at 1/50) | run | kappa_p_lin_pct |
|---|---|---|
| W=42, L=0.5, 64 uA at VMID | tt 27 C | 14.7 |
| W=168, L=0.5, 104 uA at VMID | tt 27 C | 10.7 |
| W=400, L=0.5, 252 uA at VMID (the present ring) | tt 27 C, ss -40 C, ff 125 C | 10.1, 18.5, 6.8 |
| as above with each bulk tied to its source | ss -40 C | 18.5 |
| W=400, L=0.25 | ss -40 C | 22.7 |

The runs are the bench's converter sweep (a DC sweep of VPROP with VCTRL at 0.85 V) on the schematic
with wire loads. At ss and -40 C the LVT threshold leaves only about 0.21 V across the degeneration at
VMID (0.807 V at 1.71 V), so at VMID - 200 mV the converter is nearly off and its slope falls. A wider
device gains only the weak-inversion slope of about 80 mV a decade, and a tied bulk 30 mV. The next step
is to lift the VPROP input by a PMOS source follower biased from the filtered line, or to take it
through a degenerated pair against a local replica of VMID. Either one changes the ratio's form, so
kappa_P/kappa would no longer be set by the resistors alone and must be measured at every corner.
