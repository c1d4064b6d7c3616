# Ring: native-pair tuning converters with a folded output

The single-device converters carry their LVT threshold into a band's frequency, and the VPROP
converter nearly turns off at VMID - 200 mV at ss and -40 C (Leajit design review, section 5, cases
24, 25, 29 and 33). This note records the attempts at a differential replacement. None of them
meets every ring row yet, so the ring schematic keeps the single-device converters. Both attempts'
schematics and bench changes are kept on the branch wt-ring-b.

## 1. Input devices

A differential pair must work with VCTRL from 0.4 to 1.3 V at 1.71 V and -40 C. The 3.3 V native
NMOS (nfet_03v3_nvt, W=40 L=0.5) needs little gate-source voltage, while the LVT NMOS of the same
size needs about 0.6 V. The table below gives the gate-source voltage at a forced source current
(a DC run of the device alone with the drain at 1.2 V, schematic, outside the project's benches).

| corner | native, 100 uA | native, 600 uA | LVT, 100 uA | LVT, 600 uA |
|---|---|---|---|---|
| ss, -40 C | 0.026 V | 0.128 V | 0.630 V | 0.739 V |
| tt, -40 C | -0.011 V | 0.090 V | 0.609 V | 0.718 V |
| tt, 125 C | -0.185 V | -0.028 V | 0.543 V | 0.694 V |
| ff, 125 C | -0.235 V | -0.080 V | 0.522 V | 0.671 V |

A native pair therefore leaves room for its tails at VCTRL = 0.4 V. At the top of the range its
sources sit near 1.2 V at ss and -40 C and up to 1.4 V at ff and 125 C, above the tuning diode's gate
(0.8 to 1.1 V). The input arm's drain therefore goes to VDD, and the reference arm's drain goes to a
fold node. A source from VDD feeds the fold node, and the rest of its current (the source less both
reference arms) flows through a PMOS cascode into an NMOS diode, whose copy draws twice that current
from the tuning diode. The tuning current then rises with VCTRL and with VPROP.

## 2. First attempt

The attempt used split tails of 370 uA with 2.4 kohm between the sources, the VPROP pair at 1/50 of
the width and tails with ten of the same resistor units in series, the VCTRL pair referenced to VLO
through a 2 Mohm and 16 pF filter with a transmission-gate start-up short, and the tails on a third
filtered line (an NMOS diode of W=8 L=1 fed from the fixed line). The fold source was a PMOS copy of
the fixed line (W=23 L=0.35) and the cascode gate sat on the reference arm's source.

Three faults were found on the way. With the fixed current taken from ISC, every DC and .noise run
of the bench saw no current at all (ISC at 0.27 V), since the switched-capacitor reference only
runs in a transient with REF switching, so the fixed line, the tails and the noise estimate all
need IREF while the bench takes its operating points in DC. With the cascode gate on the filtered
VLO the fold node sat at 1.31 to 1.40 V at ss and -40 C, so the fold source left saturation and its
current fell from 522 to 472 uA over the VCTRL range. With the gate on the reference arm's source
the fold node sat at 1.21 to 1.34 V.

The ring bench gave the figures below at tt (signoff sim, schematic with wire loads).

| row | tt, -40 C | tt, 125 C | limit |
|---|---|---|---|
| kappa_p_lin_pct | 1.20% | 1.59% | 10% |
| kappa_p_ratio_dc (at VMID) | 0.02177 | 0.02275 | 0.0194 to 0.0206 |
| kappa_p_ratio_dc, worst over VCTRL 0.4 to 1.3 V | +16.0% | +25.0% | |
| kappa_800 | 0.184 | 0.071 | 0.3 to 0.62 |
| band overlap | -110.5% | -432.9% | 10% |
| bias_fm_dbc | -98.05 dBc/Hz | -103.09 dBc/Hz | -102 dBc/Hz |
| ring_power_mw | 4.50 mW | 6.43 mW | 5 mW |
| line_settle_us (four lines) | 0.824 us | 0.824 us | 2 us |
| band at VMID near 800 MHz | 12, 799.1 MHz | 10, 788.8 MHz | |

The VPROP converter is now linear, but the rest is missed. Band 12 at VMID ran at 799.1 MHz at -40
C and 1353.9 MHz at 125 C, a factor of 1.69 against 1.455 for the single-device converters. The
cause is the fold current, which is a copy of the fixed PMOS line while the tails are copies of an
NMOS line. Its excess over the reference arms was 93 uA at ss and -40 C and 444 uA at ff and 125 C
(VCTRL = 0.4 V, DC runs of the bench deck), so the tuning current carries a large offset that
follows IREF's temperature drift and its process spread, and kappa falls to 0.07 where that offset
dominates. The VPROP devices at the minimum width (0.42 um) and their W=1 tails do not scale the
transconductance exactly to 1/50, which leaves the ratio 9 to 14% high.

## 3. Second attempt

The second attempt takes the fold current from its own filtered line, an NMOS copy of the tail line
into a PMOS diode of the fold source's length (L=1), so that the fold current follows the tails
through one device of each kind. The fold source is 8% above both reference arms' tails. The VCTRL
pair is referenced to 2/9 of VDD (a res_high_po divider inside the ring, filtered and shorted at
start-up like the other lines), at the bottom of the control range, so that the tuning current is
(VCTRL - vref)/R with only a small offset that follows IB. The tails carry 400 uA with 3 kohm between
the sources (I_T*R = 1.2 V), and the VPROP pair is 1 um wide. In a DC run at ss and -40 C the
tuning diode's input current was 51, 158 and 263 uA at VCTRL = 0.4, 0.85 and 1.3 V.

The ring bench gave the figures below (signoff sim, schematic with wire loads).

| row | tt, -40 C | tt, 125 C | ss, -40 C | limit |
|---|---|---|---|---|
| kappa_p_lin_pct | 1.87% | 0.75% | 1.96% | 10% |
| kappa_p_ratio_dc (at VMID) | 0.02033 | 0.01945 | 0.02009 | 0.0194 to 0.0206 |
| kappa_p_ratio_dc, worst over VCTRL 0.4 to 1.3 V | +4.59% | +2.87% | +4.84% | |
| kappa_p_ratio at the 800 MHz point | 0.02106 | 0.01922 | 0.01971 | |
| kappa_800 | 0.196 | 0.234 | 0.449 | 0.3 to 0.62 |
| band overlap | -17.4% | -17.2% | -5.7% | 10% |
| bias_fm_dbc | -97.41 dBc/Hz | -95.50 dBc/Hz | -91.27 dBc/Hz | -102 dBc/Hz |
| ring_power_mw | 4.83 mW | 5.45 mW | 2.92 mW | 5 mW |
| line_settle_us (five lines) | 0.969 us | 0.895 us | 1.311 us | 2 us |
| f_min, f_max | 166.0, 1746 MHz | 225.2, 2007 MHz | 109.5, 1294 MHz | |
| band 12 at VMID | 721.5 MHz | 1057.9 MHz | | |

The converters now do what the review asked of them. The VPROP converter is linear within 2%, and
kappa_P/kappa stays within +4.8% of 1/50 over the whole VCTRL range. The ring as a whole is further
from its rows than before, for three reasons.

1. Band 12 at VMID still moves by a factor of 1.466 from -40 to 125 C at tt (1.455 with the
   single-device converters). The tuning current is now close to flat, but the fixed currents, the
   tails and the fold's offset all come from IB, whose beta-multiplier current rises with
   temperature, and the fixed current sets most of the frequency at VMID. ISC is flat, but it
   exists only in a transient with REF switching, while the bench takes its operating points, its
   converter slopes and its .noise run in DC, where ISC is zero.
2. The tuning slope is too small against the fixed current, so kappa falls to 0.2 at tt and the
   bands no longer overlap. More slope means more converter current or more mirror gain.
3. The folded path has five noisy devices (tail, fold source, cascode, NMOS diode and its copy)
   between the converter and the tuning diode, against one in the single-device converter, and its
   tuning line reaches -91 to -97 dBc/Hz. The converter already takes about 2 mW, and the ring
   draws 5.45 mW at tt and 125 C, so more current is not available.

A ring that closes case 24 needs a fixed current that is flat and also exists in DC, for example a
V/R current from a divider level through a threshold-free converter of its own (its noise is
filtered), or a bench that takes its operating points from a settled transient. The converter's
noise needs a path with fewer devices, such as a PMOS-input pair for the lower half of the range,
which the native pair then only extends.
