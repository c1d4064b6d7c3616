# Ring: band-bank plates crept after start

The first closed-loop run on transistors at tt (ring, divider, detector, bias, filter, buffer and PFD
on transistors, pump and DTC behavioural, band 11) never locked. The divider ran away at about 32 ps a
reference cycle while VCTRL stood still. A ring-only run at band 11 and a fixed VCTRL showed the cause:
the frequency rose by about 0.18% over the first microsecond and was still rising at 5e-4 per
microsecond at 1.1 us, more than twice the fastest frequency change that the bang-bang pump can make
(about 2e-4 per microsecond at 20 nA into 40 pF).

A set band bit turned its switch off and left the capacitor's lower plate floating. Each low swing of
the stage took that plate below ground, so the off switch conducted backwards and pumped the plate up,
while only leakage pulled it back. The plate's level, and with it the junction load, crept like 1/t.

A set bit now also shorts the capacitor's two plates through a minimum NMOS, so the plate follows the
stage node and never goes below ground. The same ring-only run then held its frequency to 1e-6 from
50 ns on, at 3.6% lower frequency for band 11 (710.7 MHz against 737.7 MHz). Two other keepers were
tried first and rejected: a long PMOS to VDD or a long NMOS to VSS held the plate, but its channel added
30 to 75 fF to the plate and cost 17 to 30% of the band's frequency.
