# Divider bench: one run for every modulus

The divider bench ran nine transients, one for each modulus, and each started the ring and the
bias block again and spent 15 ns on their start before RSTB rose. It now runs every modulus in
one transient from one start of the ring: RSTB falls for 4 ns between moduli, the code changes
1 ns after it falls, and each modulus is counted from its own release, as before. Each window
holds the first DIV edge and two full periods (three before), at 40 time steps a CK cycle (50
before), since the check counts edges and the CK frequency is averaged over many cycles.

The ring's VPROP now comes from the loop filter's R_P and C_P, and CK is loaded by the output
buffer into 50 fF instead of a kit inverter, both taken from the netlist. The runs are listed in
the table below (signoff sim, schematic, on a shared machine).

| point | CK | ratio_errors | minutes (processor) |
|---|---|---|---|
| tt, -40 C, three periods, 50 steps a cycle | 1730.1 MHz | 0 | 4.7 (4.5) |
| tt, -40 C | 1729.1 MHz | 0 | 3.0 (2.9) |
| ss, -40 C | 1312.8 MHz | 0 | 3.2 (3.1) |

The bench is still twice the 1.5 minutes a point that the CI budget gives it. The ring, the bias
block and the running divider are about 2100 equations at 40 steps of a 0.58 ns cycle, and nine
moduli need about 400 CK cycles.
