# lf: mid preset slower from the buffered VMID

With the bias block's buffered VMID in place of the divider tap, the mid preset of VCTRL and VINT
settled to 1 mV in 2.06 us at tt and 125 C against 1.39 us from the divider (lf bench,
`signoff sim signoff/leajit.toml lf --corner tt`, schematic). The preset charges C1 (40 pF) from 0.4 V to
VMID through the mid switches, about 18 pC, and the buffer delivers it at its output current instead of
through the divider's 4.9 kohm. The low and high presets, which still come from the divider, are
unchanged (1.16 and 1.31 us). The fix belongs with the buffer's output current or with a preset of VINT
from the divider's own VMID level; the lf block is unchanged.
