# DTC bench: end codes and the detector as its load

The DTC bench stepped through all 32 codes, two reference cycles each, in a 1.35 us run at a
10 ps step, while its rows read only the end codes (dtc_small at code 0, dtc_large at code 31).
It now holds code 0 for reference edges 1 and 2 and code 31 for edges 3 and 4, every bit changing
together, which is also the hardest code change for the REFD droop check. The mean step u is
taken between the end codes, as before, and the step-by-step linearity figures (step_err_ps,
dnl_ps and dt_NN_ps) are no longer printed. The run is 165 ns long.

REFD was loaded by kit transistors sized as the detector's and the PFD's inputs. The bench now
loads it with the bbpd and pfd cells from the netlist, on their own supply so that vsup still
feeds the DTC alone, with DIV rising 200 ps after each REF edge from 50 ohm and the PFD disabled
as in tracking. At tt and 27 C the new bench gives dt_min 2.01 ps, dt_max 63.8 ps and u = 1.993 ps
(signoff sim, schematic), 0.3% above the 1.988 ps that the calibration's table holds, and rho at
tt and 27 C is now 0.74138, which the deck takes as its reference for rho_rel. At tt and -40 C it
gives dt_min 2.06 ps and dt_max 62.6 ps.

The bench still measures R and C on its own copies of the delay resistor and of one load unit,
which must follow the DTC's sizes by hand.
