# Loop at ff: the operating point lies beyond the logic's kappa window

At ff (1.89 V, 125 C, res and cap low) band 9 is nearest 800 MHz at VMID (741.0 MHz, band 10 gives
863.2 MHz), and the ring needs VCTRL = 1.113 V, just beyond VHI (1.101 V). The logic measures kappa as
the chord between VLO and VHI, 0.403 /V, while the tangent at the operating point is 0.319 /V, because
the band's tuning flattens towards its top. The calibration then sets the pump for a kappa 26% higher
than the ring has, and the proportional gain of the ff loop run is about 21% under the design value
from this term alone (ring alone, schematic, loop bench at ff).

The band ladder at ff leaves 800 MHz about 8% from the centre of both neighbouring bands, so every band
choice puts the operating point near an end of the window. The fix belongs to the ring and the logic:
either the bands overlap so that the chosen band's operating point lies near VMID, or the logic measures
kappa about the operating VCTRL once acquisition has settled. Until then the term stays in the gain
error at ff.
