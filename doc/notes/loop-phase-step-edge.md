# Loop bench: the 1 ns phase step started at 950 ps

The bench places the reference so that the divider is 1 ns late at the first tracked edge, from the
divider's edges and the REF to REFD delay of a short run with tracking idle. A run of the whole deck
with the behavioural bias, pump, filter and DTC (transistor ring, divider and detectors, tt) started at
943.5 ps. The REF times that the bench writes into the PWL are where each edge starts to rise, while
the delay and the divider's edges are 50% crossings, so every step came out half an edge (50 ps) short,
in the earlier benches too.

The placement now takes half an edge off the first REF time. A second cause, smaller, is that the REF
edges are breakpoints and so move ngspice's time steps: the same VCTRL gave 800.0113 MHz with REF from
100 ns and 800.0076 MHz with REF from 109.75 ns in the same deck. Every short run after the first now
places REF where the main run will, and the bench goes on once a short run's own placement is within
5 ps of the one it asks for.
