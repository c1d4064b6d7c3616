# Gain: the logic's kappa chord reads 4.6% above the loop's kappa at tt

The calibration takes kappa as the chord (f(VHI) - f(VLO)) / (0.4 V * f(VMID)), and the loop runs at
the tangent kappa where the band gives N * f_ref. At tt, N = 16, the gain bench (schematic) gave the
chord 0.4833 /V in band 12 and the tangent 0.4612 /V at VCTRL = 0.919 V, so gain_kappa_pct = -4.57,
against the 2% that the gain budget gives the kappa measurement.

Two causes add up. Band 12 runs at 774.2 MHz at VMID, so the chord is normalised by a frequency 3.2%
below the 800 MHz at which the loop runs. The band's curve also bends down (about -51 MHz/V^2), so
the slope at 0.919 V is 1.9% below the chord's. The first part goes away if the logic divides by
N * f_ref, which it knows exactly, instead of f(VMID): the chord then reads 0.4677 /V, 1.4% above the
tangent. VLO and VHI are taps of a divider from VDD, 0.361 and 0.583 of VDD, so their span is 0.380 V at
1.71 V and 0.420 V at 1.89 V. A logic that takes 0.4 V reads kappa 5% high at 1.71 V and 5% low at
1.89 V on top of this, and the bench's chord includes that.

The logic is not written yet, so the bench keeps the calibration as the architecture (section 2, step 3)
describes it. The change to N * f_ref is open for the logic and is not run here.
