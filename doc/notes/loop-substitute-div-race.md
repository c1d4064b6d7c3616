# Loop substitute: at ff the settling run did not move from the 1 ns step

The first settling run at ff (1.89 V, 125 C, DT = 9, pump code (4, 32), schematic, loop bench) started
995.8 ps from lock and ended 989.5 ps from it after 360 cycles, with no locked cycle. The first six
decisions were up, and every later one came out at random (+ and - about equally) while DIV stayed
about 960 ps behind REFD. The run's largest step was 1 ns, with time points only from 150 ps before
to 270 ps after each expected REFD edge.

The detector is clocked from DIV: DIV reaches the StrongARM's tail through two inverters and the input
pair through four, so the race needs the clock to arrive before DIV's own data edge. Far from REFD the
behavioural DIV edge (185 ps from 10% to 90% at ff) was crossed in two steps of about 220 ps, the clock
and DIV's data rose in the same step, and the pair saw both inputs high at once. At ss the same run
settled (227 cycles), because the slower edges there fell across more steps.

The settling run now places time points from 350 ps before to 1130 ps after each expected REFD edge,
every 60 ps within 150 ps before and 270 ps after it and every 100 ps beyond, so DIV's edge is
resolved wherever the 1 ns step and its overshoot put it.
