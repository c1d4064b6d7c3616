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
diodes' own time constant of about 160 ns on 16 pF. The diodes and the IB mirror now carry 80 uA, twice
the earlier current, with the diodes twice as wide, so the stage copies keep their currents. The line
then settles in 1.17 us at ss and -40 C and 1.07 us at ss and 125 C. These figures come from the
bench's cold-start run alone (schematic with wire loads, outside signoff). The extra 80 uA costs about
0.14 mW. The gates' channel charge on release is a few fC, under 0.3 mV on 16 pF.

The settled levels moved with the wider diodes (at ss and -40 C pfilt from 0.645 to 0.661 V and nfilt
from 1.048 to 1.016 V), because the minimum-width NMOS diode and its copies no longer sit at one width.
The fixed current of the stages fell a little, and f_max at ss and -40 C fell from 1313 to 1259 MHz
(ring bench, signoff sim, schematic).

At ss and 125 C the lower fixed current moved band 13 to 862.7 MHz at VMID, and the bench's rough
estimate from the end bands left band 12 (540.5 to 864.7 MHz) out of the VMID sweep, so the bench
stopped. A band whose measured span reaches 800 MHz is now swept at VMID as well.

The ring bench gave the figures below with the gates and the 80 uA diodes (signoff sim, schematic with
wire loads, one run a point). Every ring row holds at the six points except ring_kappa_p_linearity,
which was missed at the same three points before the change (the VPROP converter's headroom).

| point | line settle | f_min | f_max | overlap | band, VCTRL | kappa_800 | linearity | noise | power | minutes |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C | 1.167 us | 95.4 MHz | 1259 MHz | 18.7% | 14, 0.913 V | 0.554 | 19.1% | -105.1 dBc/Hz | 1.09 mW | 5.0 |
| ss, 125 C | 1.066 us | 138.3 MHz | 1537 MHz | 16.2% | 13, 0.673 V | 0.584 | 11.5% | -106.5 dBc/Hz | 1.17 mW | 5.1 |
| tt, -40 C | 0.823 us | 141.1 MHz | 1700 MHz | 15.7% | 13, 0.831 V | 0.519 | 12.2% | -107.2 dBc/Hz | 1.30 mW | 5.3 |
| tt, 125 C | 0.823 us | 194.7 MHz | 1973 MHz | 31.2% | 11, 1.148 V | 0.331 | 8.7% | -109.7 dBc/Hz | 2.18 mW | 5.1 |
| ff, -40 C | 0.596 us | 218.4 MHz | 2374 MHz | 17.6% | 11, 0.835 V | 0.474 | 8.7% | -108.7 dBc/Hz | 1.78 mW | 5.9 |
| ff, 125 C | 0.621 us | 277.6 MHz | 2501 MHz | 37.4% | 9, 1.114 V | 0.304 | 6.8% | -111.5 dBc/Hz | 2.82 mW | 5.2 |

kappa_p_ratio_dc read 0.01999 to 0.02001 at every point. At ff and 125 C kappa_800 fell from 0.315
to 0.304, 1.3% above the row's lower limit.
