# Loop substitute: the behavioural divider's edges came out 47 ps apart

The settling run takes the ring and divider from a behavioural view and keeps the rest on transistors,
so that it can run at a larger time step than the whole deck's 25 ps. At a 100 ps largest step the
divider's period in the pre-run (pump idle, VCTRL constant, so every period is exactly 20 ns) alternated
between 19.953 and 20.047 ns, in step with DSIGN, and the 1 ns phase step started 118 ps short.

The divider's inner node is a B-source, and its edge passed within a single step. ngspice's truncation
error control did not shorten the steps on it, nor on the real output inverter behind it, nor on a
two-inverter chain driven by a 400 ps ramp (errors up to 21 ps), because with reltol = 1e-3 and
trtol = 7 the charge tolerance of a 40 ps edge still allows a step of about 70 ps. An RC on the inner
node changed nothing. Only the edges that follow a source's time point (REF's corners) were resolved.

The pre-run, which sets the anchor of the phase step, now runs at the whole deck's 25 ps. The settling
run uses a largest step of 200 ps and a source whose only job is to place time points every 60 ps from
150 ps before to 270 ps after each expected REFD edge, since ngspice cuts the step to a tenth of the gap
after every time point. Against the same 60 cycles at 25 ps (ss, 100 ps phase step, schematic with the blocks of the first revision), the
phase errors differ by 1.35 ps rms, with 202 steps a cycle in place of 918.
