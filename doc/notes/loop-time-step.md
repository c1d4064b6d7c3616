# Loop bench: the deck ran 4000 steps a reference cycle

The first closed-loop deck used `.tran 5p`, and ngspice took the print step as its largest step, so it
ran 4000 steps a reference cycle (250 a ring cycle) and 40 cycles took 13 minutes. With a largest step
of 25 ps (50 a ring cycle at 800 MHz) the deck runs about 820 steps a reference cycle, and truncation
control still shortens the steps on edges. A 50 ps step halved the steps again but moved the ring's
frequency by 0.4%, because trapezoidal integration of an oscillator errs by about (2*pi/steps)^2/12.
The bench trims VCTRL on the whole deck at the same step, so that error does not reach the loop. KLU in
place of the default sparse solver saved about a fifth of the time.
