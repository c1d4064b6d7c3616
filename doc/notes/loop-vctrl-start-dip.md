# Loop bench: VCTRL dips 25 mV when the ring starts

Every closed-loop run with the earlier rings showed VCTRL falling by about 25 mV in its first nanoseconds
and recovering over about 60 ns, well before the first tracked edge at 100 ns. A 160 ns run of the loop
deck at tt (band 12, VCTRL 0.916 V, pump code (1, 25)) with the pump's bias lines, the filter's inner
node and the ring's tuning nodes probed placed the dip exactly at the rise of OSCEN (2 ns). The pump's
bias lines moved by less than 10 mV, and C1's node (hold) started equal to VCTRL, because at the
operating point with the `.ic` on VCTRL nothing but R and the open preset switches reaches hold.

The cause is the ring's enable. While OSCEN is low the switch at the foot of the VCTRL V-to-I
(xvtien) is open, so the source of the W = 20 um tuning device (vtis) floats up to VCTRL less a
threshold, 0.81 V. When OSCEN rises the source falls to its working level of 0.31 V, and the device's
gate-source capacitance draws about 20 fC from VCTRL, whose own capacitance is mostly C2 (0.8 pF). The
charge then comes back from C1 through R, so hold ends 0.6 mV low. In a copy of the netlist with that
switch held on from the start, the dip fell to 4 mV, which is what the stage mirror's drain swing couples
through the same device.

The bench keeps this start. The short runs that trim VCTRL and find the divider's edges contain the
same kick, so the 0.6 mV is trimmed out with the rest and the phase step at the first tracked edge is
unchanged. On the chip the sequence holds VCTRL with PRESET while the ring starts, and the preset switch
returns the charge.

The fix belongs to the ring: the V-to-I's source must stay at its working level while the ring is
stopped. The ring now in analog/ring.sp runs its tuning converters with no enable switch and stops only
the stages, and with it the short trim run of the loop bench at tt moves VCTRL by less than 0.3 mV when
OSCEN rises.
