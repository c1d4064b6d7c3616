# Loop bench: the starting phase error came out 1.5 ns

The closed-loop bench places the reference so that the divider is 1 ns late at the first tracked edge.
It finds the divider's edges in a short run with the pump off and then shifts the reference in the
main run. In the first runs with the ring on transistors the main run started 1.52 ns late, not 1 ns.

The ring was enabled from the operating point, where its three stages sit at their metastable middle.
It started from numerical noise, so the phase at which it came up differed between the short run and
the main run, and the divider's edges moved by 0.58 ns between the two.

The ring's enable is now a port of its own at the top level (OSCEN), and the bench raises it 2 ns into
the run. The ring then starts from its stopped state (a = 0, b = 1, c = 0) at a fixed time in both runs,
with the bias already running from the operating point.
