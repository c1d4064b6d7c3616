# lf: mid preset slower from the buffered VMID

With the bias block's buffered VMID in place of the divider tap, the mid preset of VCTRL and VINT
settled to 1 mV in 2.06 us at tt and 125 C against 1.39 us from the divider (lf bench,
`signoff sim signoff/leajit.toml lf --corner tt`, schematic). The preset charges C1 (40 pF) from 0.4 V to
VMID through the mid switches, about 18 pC, and the buffer delivered it at its output current instead of
through the divider's 4.9 kohm. The low and high presets, which still come from the divider, were
unchanged (1.16 and 1.31 us).

The buffer's 58 kohm Miller nulling resistor, which puts its zero on the output pole with the preset
switch onto C1, removed the slow tail. With it, and with the lf block unchanged, the mid preset settles
in 0.61 to 0.91 us at every corner and temperature, and the slowest preset is the high one from the
divider. The table below gives the lf bench's figures (`signoff sim signoff/leajit.toml lf --corner C
--at temp=T`, schematic with wire loads).

| corner | temp | mid | low | high (settle_us) | leak_pa |
|---|---|---|---|---|---|
| tt | -40 C | 0.65 us | 1.04 us | 1.23 us | 7.8 |
| tt | 125 C | 0.84 us | 1.16 us | 1.31 us | 371 |
| ss (1.71 V) | -40 C | 0.63 us | 1.32 us | 1.85 us | 7.8 |
| ss (1.71 V) | 125 C | 0.66 us | 1.46 us | 1.66 us | 371 |
| ff | -40 C | 0.61 us | 0.80 us | 0.93 us | 7.8 |
| ff | 125 C | 0.91 us | 0.89 us | 1.00 us | 371 |

The high preset at ss and -40 C keeps the least margin (1.85 us against 2 us). Its VINT switch has
about 0.7 V of gate drive there with the body effect on, and C1 settles through it and the divider's
4.9 kohm. A wider switch would add junction leakage at 125 C, which is already 371 pA against 700 pA.
