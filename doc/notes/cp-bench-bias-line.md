# Pump bench: the switched-capacitor line has no operating point

The bias block's ISC line is a filtered copy of the switched-capacitor current, so it exists only while
REF runs. In an operating point the line sits at 0.17 V and the pump carries nothing, and from a
transient start the lowest code carries 0.5 nA instead of 3.2 nA after 4 us, because the mantissa and
range chain and the matching loop start from zero at nanoamperes. The cp bench measures its currents at
operating points and its charges from an operating point, so it takes the bias block's IREF line (the
same W=4 L=2 diode kind, about 10 uA at tt) on the pump's ISC port. Currents and power then follow the
beta multiplier's spread (-30% at ss, +51% at ff) instead of the switched-capacitor current's. A bench on
ISC needs each point held for several microseconds after the bias and the pump have settled.
