# Pump: switch charge at VCTRL

With transmission gates steering each unit between VCTRL and dump, every edge of BUP put about 150 aC of
the same sign into VCTRL, against 80 aC of signal in a 20 ns cycle at 4 nA. A switch that turns on takes
all of its channel charge from VCTRL, because the unit's node returns to VCTRL's voltage, while one that
turns off returns only part of it. Make-before-break timing made it worse (about 530 aC), since both
gates then short VCTRL to dump through the buffer's offset. The units now steer with their cascode
devices: each unit has one top to VCTRL and one to dump, both in weak inversion with almost no channel
charge, and only the gate overlap couples into VCTRL. Shorted devices driven from the opposite gate
cancel that overlap step, sized by transient at tt; the residual is given by the bench's q_err_pct.
