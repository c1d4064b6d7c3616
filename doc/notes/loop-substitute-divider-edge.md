# Loop substitute: the behavioural divider's edge was a hand copy

The settling run's behavioural divider drove DIV through a copy of the transistor divider's output
inverter (W = 2 and 1 um), written into the bench, from a B-source node with a fixed 40 ps edge. The
copy would go stale with any change of the divider, and the edge that the detector saw came from the
copy and the bench's guess, not from the divider at the corner.

The behavioural DIV now takes its 10-90% rise time and its delay behind the CK edge from the
transistor divider itself, timed in the ring-fit run at the corner, where ring, divider, output buffer,
bias block and both detectors come from the netlist that sign-off gives the bench. DIV is loaded
there as in the top level, by the detector and PFD inputs and the 8 fF wire, in place of a 20 fF
estimate. The B-source then drives DIV with a tanh edge of that rise time, so no device of the
divider is written into the bench.

At ss (1.71 V, -40 C) the divider's edge is 249.8 ps from 10% to 90% and it rises 624 ps after CK
(loop bench at ss, ring-fit run, schematic), against the 40 ps node and copied inverter of the
earlier view.
