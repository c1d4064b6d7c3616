# Spur bench: run time, and DIV from the divider's output stage

The spur bench took about 17 minutes a corner, and its row runs at ss at -40 and 125 C. Most of the
time went to three detector-threshold runs of the whole deck with the ring held off (62 REF cycles
in all), to a lock run of 42 REF cycles, and to the ring's gains, which were read in eight runs of
90 to 100 ns, each started from the operating point. The bench now works as follows.

1. The ring's gains come from four or five short bisection runs at the bias block's VMID (the
   first reads VMID from the operating point), one run with VCTRL held at VMID and VMID +- 0.2 V,
   and one run that steps VCTRL and VPROP about the operating point. Each window holds 12 ring
   cycles. VPROP comes from the loop filter's R_P and C_P. For the steps of VPROP their return is
   held at VMID plus the offset by a source from ground, because a step through the VMID buffer's
   output moves VMID for tens of nanoseconds, and the swing is read in the run.
2. The threshold search leaves out the ring, its divider and the output buffer, which touch
   neither input path. One REF cycle gives the REFD and DIV path delays. A coarse run steps DIV
   in 32 ps about the offset at which the edges meet at the pins, and moves on by 256 ps if it
   does not bracket the threshold. A fine run steps DIV in 2 ps with the lock run's time step.
3. The bias block settles for 4 us instead of 6 us, and the bench stops if the pump line still
   moves by more than 50 uV in its last microsecond.
4. The lock run holds 8 REF cycles of settling and a window of 16, an even count, so every tone
   at a multiple of f_ref/2 falls on a bin.

DIV was driven by two kit inverters sized as the divider's output stage. It now comes from the
divider's own output flop and driver, taken out of its subcircuit in the netlist and clocked from
50 ohm sources, so the stage follows the divider. The pin-alignment estimate is not the
threshold. At ss and -40 C the estimate was 235 ps with the old gate and 69 ps with the divider's
stage, and the threshold came out at 23.5 ps, 46 ps from the estimate, so the coarse run spans
+-128 ps.

The bench now gives the figures in the table below (signoff sim, schematic, on a shared machine),
with the lock run taking about five minutes of each.

| point | ref_spur_dbc | band, VCTRL | code | threshold | minutes (processor) |
|---|---|---|---|---|---|
| ss, -40 C | -73.88 | 14, 0.837 V | (2, 45) | 24.0 ps | 9.4 (9.2) |
| ss, 125 C | -82.46 | 12, 1.025 V | (2, 51) | 56.2 ps | 9.3 (9.2) |

A run before the last four changes (32-cycle window, 6 us of
settling, a third threshold stage of 4 ps, code (2, 44)) gave -77.68 dBc, against -78.0 dBc
before, in 13.5 minutes of processor time. The reference tone is more than 40 dB under the row
in every run. The pin-alignment estimate missed the threshold by 45 to 46 ps at -40 C and by 53 ps at
125 C.
