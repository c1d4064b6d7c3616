# Spur bench: decisions that did not alternate

The first lock run placed the DIV edges 5 ps either side of REFD, timed from the mid-swing crossings
of a short run, and every one of the 32 decisions in the window was up. REFD comes from the DTC's
output inverter with a 60 ps 20-80% edge, and DIV from a 2 um / 1 um inverter, the divider's own
output size, which drives the detector's input stages and the PFD with a 125 ps edge. With edges that
unequal the detector does not decide at equal mid-swing crossings. At tt it turned from down to up with
the DIV source 17.5 ps ahead of the REF source, about 16 ps of DIV lead at the pins (spur bench, tt,
27 C, single-path pump, schematic). The bench now finds that threshold itself, in two short runs with
the ring held off that step DIV across it in 8 ps and then 1 ps steps.

At ss and -40 C the 1 ps steps first gave DDDDDDDDDUUDD. Near the threshold the REFD delay moved by
up to 2 ps from cycle to cycle in a run with a 25 ps largest step, so the decisions scattered over
4 ps. The threshold is now the middle of the span from the first up to the last down, that span must
stay within the skew, and DIV is set 8 ps either side of the threshold. A lock run whose window holds
two equal decisions in a row stops the bench.

The detector offset row is measured with both inputs driven alike, so it does not include this slope
difference. In the loop it is a static phase offset between REFD and DIV.
