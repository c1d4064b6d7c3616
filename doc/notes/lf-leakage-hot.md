# lf: released leakage at 125 °C

The released filter leaks 7.9 pA at tt and 27 °C, within the 0.1 nA target, but 510 pA at 125 °C at ff, tt and
ss alike. The current is reverse junction leakage from the drain diffusions of the six preset switches on VCTRL
and hold into the substrate, and their channel leakage is below 1 pA. Nearly two thirds of it comes from the
VHI hold switch (W=30), which is sized for settling at ss. It pulls VCTRL down like a 0.5 nA pump offset, which
is 13% of the smallest tracking current (4 nA). No fix is applied in the schematic. A drawn switch with its
drain shared between two fingers would roughly halve that part, and the pump's tracking range must cover the
rest at 125 °C.
