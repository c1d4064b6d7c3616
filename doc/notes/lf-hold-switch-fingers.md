# lf: hold switches in fingers

The preset settling row holds VCTRL to within 1 mV of its level in at most 2 µs after each code change, and the
leakage row holds the released filter to at most 700 pA. With the VHI hold switch at W=30 in one finger, the
VLO to VHI step took 2.45 µs at ss and −40 °C, and the filter leaked 510 pA at 125 °C. The leakage was mostly
sidewall current from the field edge of each hold-side drain, which for a single finger is as long as the
device is wide. The settling time is set by C1 charging through the hold switch and the divider's Thevenin
resistance (about 5.3 kΩ at ss with the resistors high), and the divider alone puts a floor of about 1.4 µs
under it.

The hold switches are now drawn in even finger counts with hold on the inner diffusions, so the hold node
sees gate edges only. The VHI switch is W=80 in four fingers, the VMID switch W=16 in two, and the VLO switch
W=4 in two. The junction areas in the schematic follow that layout. A W=60 VHI switch in two fingers gave
1.98 µs, too close to the row. The lf bench now gives the figures in the table below.

| figure | worst | where |
|---|---|---|
| preset settling to 1 mV | 1.86 µs (VLO to VHI) | ss, −40 °C |
| leakage of the released filter | 371 pA, 10.6% of 3.5 nA | 125 °C, every corner |

Each figure comes from `signoff sim signoff/leajit.toml lf --corner C --at temp=T` at tt, ss and ff and both
temperature ends, on the schematic with wire loads.
