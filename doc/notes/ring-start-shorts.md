# Ring: start-up shorts of the filtered lines

The filters of the fixed lines (2 Mohm and 16 pF) are shorted while the ring's EN is low, so that the
lines settle at their diodes before the ring starts. The shorts were a PMOS on the low line (pfilt, 0.63
to 0.92 V) and an NMOS on the high one (nfilt, 1.01 to 1.19 V). Each stops a body-affected threshold
short of its line, so from a cold start the lines crept for about 30 us through the filters alone
(Leajit design review, section 5, case 23).

Each short is now a transmission gate of LVT devices, closed by EN low. The ring bench measures the
time from the bias block's EN until both lines stay within 1 mV of their operating point, from a cold
start with the supplies ramped from 0 V and the ring's EN held low (row ring_line_settle, at most 2 us).

The first gates (NMOS W=1 L=0.15, PMOS W=2 L=0.35) took 2.78 us at ss and -40 C and 1.85 us at tt and
125 C. With the gates four times as wide it was 2.20 us at ss and -40 C, and the tail then followed the
diodes' own time constant of about 160 ns on 16 pF. These figures come from the bench's cold-start run
alone (schematic with wire loads, outside signoff). The diodes and the IB mirror now carry 80 uA, twice
the earlier current, so the stage copies keep their currents while the diodes settle twice as fast.
The extra 80 uA costs about 0.14 mW, and the gates' channel charge on release is a few fC, under
0.3 mV on 16 pF.

Each diode was first made one device of twice the width. The lines then settled at other levels (at
ss and -40 C pfilt 0.661 V against 0.645 V and nfilt 1.016 V against 1.048 V), because the narrow
devices do not scale with width, and the stages' fixed current fell. Band 13 at tt and -40 C then
needed VCTRL = 0.832 V instead of 0.796 V, and the gain bench read prop_step at +3.63% against +2.55%
with the earlier ring (tt, -40 C, signoff sim of both rings on one machine, schematic). At ss and
125 C band 12 dropped out of the bench's VMID sweep, since the rough estimate from the end bands
left it out, and the bench stopped. Each diode and the copy are now two devices of the earlier width,
so every device sits exactly where it did, and the levels lie within 2 mV of the earlier ones
(pfilt 0.6433 V and nfilt 1.0495 V at ss and -40 C). The bench now also sweeps at VMID every band
whose measured span reaches 800 MHz.

The ring bench gave the figures below with the gates and the paired diodes (signoff sim, schematic
with wire loads, one run a point, minutes of wall time on the shared machine). Every ring row holds
at the six points except ring_kappa_p_linearity, which was missed at the same three points with the
same figures before the change (the VPROP converter's headroom).

| point | line settle | f_min | f_max | overlap | band, VCTRL | kappa_800 | linearity | noise | power | minutes |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C | 1.246 us | 101.0 MHz | 1317 MHz | 19.6% | 14, 0.831 V | 0.585 | 19.1% | -105.5 dBc/Hz | 1.00 mW | 4.2 |
| ss, 125 C | 1.132 us | 142.8 MHz | 1598 MHz | 20.3% | 12, 1.022 V | 0.554 | 11.5% | -105.1 dBc/Hz | 1.57 mW | 3.7 |
| tt, -40 C | 0.870 us | 145.0 MHz | 1734 MHz | 16.3% | 13, 0.791 V | 0.535 | 12.2% | -107.3 dBc/Hz | 1.25 mW | 4.4 |
| tt, 125 C | 0.864 us | 196.7 MHz | 2019 MHz | 34.3% | 11, 1.082 V | 0.368 | 8.7% | -109.1 dBc/Hz | 2.10 mW | 4.0 |
| ff, -40 C | 0.613 us | 217.7 MHz | 2330 MHz | 12.8% | 11, 0.859 V | 0.443 | 8.7% | -108.9 dBc/Hz | 1.82 mW | 4.8 |
| ff, 125 C | 0.638 us | 274.8 MHz | 2513 MHz | 39.5% | 9, 1.112 V | 0.316 | 6.8% | -111.2 dBc/Hz | 2.82 mW | 4.8 |

kappa_p_ratio_dc read 0.01999 to 0.02001 at every point.

The gain bench on this ring (signoff sim, schematic) read the figures below. The earlier ring gave
+7.68% and +2.55% at tt and -40 C in a run on the same machine.

| point | band | gain_error | prop_step | minutes |
|---|---|---|---|---|
| tt, -40 C | 13 | +10.05% | +2.42% | 5.5 |
| ss, -40 C | 14 | +11.15% | +3.63% (missed) | 5.7 |
| ff, 125 C | 10 | +3.82% | -2.77% | 7.2 |

At tt and -40 C the gain error moved by +2.4 points mostly through the fit's kappa term (+1.98% to
+2.79%) and the code's quantisation (-0.58% to +0.83%), since VCTRL at the operating point moved
from 0.796 to 0.792 V.
