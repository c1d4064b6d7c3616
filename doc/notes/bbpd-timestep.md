# bbpd: time step too small at source breakpoints

Some bisection runs stopped with "Timestep too small" at a breakpoint of the source ramps (3.75 ns, trouble
with vrefd#branch), and the spacings that failed changed with the maximum step. The 50 ohm sources drove
input pins of only a few femtofarads, a time constant near 0.15 ps that the trapezoidal steps met badly at
the ramp corners. The REFD and DIV pins now carry their wire loads of 2 fF each (cw_refd, cw_div). With
them, 18 spacings at two step settings ran without a failure, and so has every bisection since.
