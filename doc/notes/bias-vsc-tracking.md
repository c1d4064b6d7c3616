# bias: V_SC against the DTC step

The calibrated loop gain follows V_SC/rho_DTC, where rho_DTC is the part of the DTC step that is not its R·C.
V_SC must hold that ratio within ±4% over the six corner and temperature points and VDD ±5%. Three versions
of the V_SC source were run in the bias testbench (schematic with wire loads; attempt 1 as plain ngspice runs
of the deck, attempts 2 and 3 with signoff sim) and compared with
the rho_DTC table of the five-bit DTC (first design, a short scratch deck of the DTC, codes 0 and 31). The
errors below are (V_SC/V_SC(tt, 27 °C, 1.8 V))/rho_rel − 1.

| point | rho_rel | attempt 1 | attempt 2 | attempt 3 (kept) |
|---|---|---|---|---|
| tt −40 °C | 0.995 | +5.6% | +0.5% | +1.3% |
| tt 125 °C | 0.994 | −5.1% | +2.7% | +0.6% |
| ss −40 °C | 1.022 | +7.5% | +0.5% | −1.6% |
| ss 125 °C | 0.970 | not run | +5.5% | +1.2% |
| ff −40 °C | 1.008 | not run | −3.0% | +0.5% |
| ff 125 °C | 1.039 | −11% | −1.0% | −1.6% |
| tt 27 °C 1.71 V | 0.988 | not run | not run | −1.1% |
| tt 27 °C 1.89 V | 1.012 | not run | not run | +1.1% |

1. V_SC was the gate voltage of an nfet_01v8 diode of the DTC driver's length at 2.5 µA. It was a replica of
   the old DTC, whose rho moved from 1.13 at ss to 0.93 at ff. The five-bit DTC's rho spans only 0.97 to
   1.04, so the diode's −0.46 mV/K made the error −11% at ff 125 °C.
2. A copy of the beta multiplier's current through 45 kΩ of res_high_po was added in series with the diode.
   That drop rises with temperature and cancels the diode's slope, and the sum was divided to 0.68 so that
   V_SC is near 0.6 V. The same circuit at 0.88 V, undivided, left the charge switch too little gate drive
   at ss. The worst point was +5.5% at ss 125 °C, where rho falls with temperature and V_SC did not.
3. The resistor was cut to 28 kΩ, and V_SC is now 0.6 of that flat level plus 0.4 of VDD, weighted by three
   resistors into the amplifier's reference node. The VDD share follows rho's own rise with supply, and it also
   lowers V_SC at ss (1.71 V) and raises it at ff (1.89 V). The worst point is −1.6% (ss −40 °C and
   ff 125 °C). The weights came from a fit of the attempt-2 figures, which the run then confirmed to 0.5%.

The table of rho_DTC came from the first five-bit DTC and a short deck, not from benches/dtc.sp. The weights
must be fitted again, and the runs repeated, when the DTC bench's own table replaces it.
