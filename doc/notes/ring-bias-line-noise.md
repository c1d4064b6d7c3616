# Ring: FM noise of the bias lines

The first ring was heavily starved. Its starving gates carried the beta multiplier's and the mirrors'
noise, mirrored from 10 uA up to about 330 uA a stage, and an estimate made outside the project put the
bias lines at about -75.5 dBc/Hz at 1 MHz (Leajit design review, section 4, case 21). The ring now takes
its fixed current from IB through 2 Mohm and 16 pF filters at the starving gates, and adds a tuning
current from a degenerated converter that bypasses the filters. The filtered lines are then 46 dB down
at 1 MHz, and the bias-line noise is set by the unfiltered tuning path.

For a converter of degeneration R whose current enters the stages through mirrors, the relative
frequency noise is kappa times V_eff times the mirrors' relative current noise, where V_eff is the
tuning current over its slope (about 0.4 V here), plus kappa times the resistor's sqrt(4kTR). With
kappa fixed by the loop, only the mirror path can be made quieter: fewer mirror devices, more current and
more overdrive in each, and more gate area against flicker. Three tuning paths were simulated at tt,
schematic with wire loads, each with the bench's fixed-point run and its .noise weighting.

| tuning path | converter current at VMID | band, frequency | kappa (/V) | bias-line noise at 1 MHz |
|---|---|---|---|---|
| PMOS diode (W=2.75, L=0.35) to the top devices, PMOS copy and NMOS diode to the bottom ones | 64 uA | 12, 871 MHz | 0.60 | -99.0 dBc/Hz |
| bottom devices only, through a PMOS mirror (W=80, L=0.7) and an NMOS diode (W=4.5, L=0.3) | 104 uA | 14, 840 MHz | 0.51 | -99.1 dBc/Hz |
| top devices only, from one PMOS diode (W=36, L=0.35), filters then 6.4 pF | 252 uA | 15, 977 MHz | 0.39 | -106.8 dBc/Hz |

In the first path the diodes' and the copy's flicker made about two thirds of the noise, and in the
second the thermal noise of the low-overdrive PMOS mirror and the NMOS diode took over. The ring now
tunes only its top starving devices, from one diode carrying the converter's full current, so one mirror
device lies between the converter and the stages. The rise is then tuned and the fall is not, so the
duty cycle of CK moves with VCTRL. With the filters at 16 pF the ring bench gives bias_fm_dbc of
-105.1 dBc/Hz at worst (ss, 125 C) and -109.8 dBc/Hz at best (ff, 125 C) at the 800 MHz point, at tt,
ss and ff and at -40 and 125 C, and the tuning line makes all but 0.1 to 0.7 dB of it.
