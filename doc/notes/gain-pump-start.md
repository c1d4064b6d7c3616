# Gain bench: the pump took 15 us to come up from a cold start

The gain bench reads the proportional path's charge per cycle at the code that the calibration picks,
with the pump fed from the bias block's ISC line. From a cold start the first runs read 8 nA at code
(2, 52) after 4.5 us, and 0.23 uA after 8 us, against about 2.1 uA. The ISC line is up within about
0.6 us, but the pump's mirrors then charge their gates from the line's own small currents. The
mantissa reference settles near 3 us, the range diode near 4.5 us, and the proportional bias lines
(bias_p, bias_n) only between 10 and 15 us at tt, because at code (2, 52) they carry about 200 nA into
several picofarads of gate (schematic, bias block of 17:33). A 20 us run with a 1 ns largest step showed the charge per cycle steady
from about 15 us.

The bench now runs the bias block alone for 3 us, holds its node voltages as initial conditions while
the pump deck's operating point is found, and then runs the pump before it measures. The
pump's mirrors then start from the operating point that this ISC line gives them. At tt this gave
2.0979 uA, against 2.0951 uA after a 17 us cold start (0.13% apart), in 76 s against 239 s of
run time. The bench fails when the charge of the last four measured pairs differs from the first four by
more than 1%. At ss and -40 C the charge still moved by 1.07% after 3 us, so the pump now runs
for 5 us.

The cold start itself is the pump's own figure and is not judged here. In the loop the pump is first
used in acquisition, about 7 us after enable (bias, band search and kappa windows), so a pump that
needs 15 us at this code is a risk to the lock-time row that the pump's bench should show.
