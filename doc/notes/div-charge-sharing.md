# Divider: dynamic output sharing charge with the retime flop

The output select flop was first taken straight from its TSPC output stage into the transmission gate
at the input of the static retime flop. While the clock of a TSPC flop is low its output floats, and
the master transmission gate of the retime flop opened onto its own input node in that phase, so the
two shared charge and the select output sagged from 1.8 V to about 1.1 V. DIV then stayed high for
every modulus at tt and 3 GHz. A static inverter now sits between the dynamic node and the transmission
gate. The output is now taken from E of cell 1, and it reaches the retime flop through such an inverter.
