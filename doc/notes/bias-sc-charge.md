# bias: switched-capacitor charge and amplifier range

The plate charges its switch junctions and wiring along with C_SC, so I_SC is above C_SC·V_SC·f_REF by a
fraction that moves with the corner, because junction and MIM capacitance have separate corners. With
V_SC near 0.9 V the charge switch had too little gate drive at ss 1.71 V and −40 °C and left the plate short
of V_SC, so the error spread from −3.4% (ss) to +3.2% (ff) against the ±2% row, whichever switch size was
tried. V_SC was divided to 0.6 V, which gives the LVT NMOS 1 V of gate drive at ss, so 1.5 µm switches settle
the 53-unit plate and add about 1% of charge. The spread is then −0.7% to +0.9%, and the block's fixed ratio
(I_ISC = 0.671·C_SC·V_SC·f_REF, two thirds of the plate's current) carries the remaining 0.7%.

The first amplifier drove the supply PMOS gates directly. At ff 125 °C those LVT gates sit at 1.27 V, above
the PMOS-input stage's range, so its gain collapsed and vsc sat 107 mV above its target. The amplifier now
drives an NMOS into a PMOS diode, and the diode sets the gate level at every corner.
