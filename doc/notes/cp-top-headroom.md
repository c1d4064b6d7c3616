# Pump: pmos tops out of saturation at VCTRL = 1.3 V

A standard pfet bottom under a pfet_01v8_lvt top left 0.43 to 0.65 V across the bottom, and a 0.15 um
standard top under a pfet_01v8_hvt bottom still left 0.42 V at tt. At VCTRL = 1.3 V the top then had
under 0.1 V and ran in triode, so its source followed the drain. Each switch between VCTRL and dump then
moved the unit's node by the buffer's offset, and the current drifted with the cascode follower, which
gave a 17% steered-cycle error at 4 nA. The pmos units are now a pfet_01v8_hvt bottom (w=2, l=4) under a
0.25 um standard top, which leaves 0.22 to 0.39 V across the bottom over the corners and keeps the top
saturated up to VCTRL = 1.3 V at 1.71 V.
