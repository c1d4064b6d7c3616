# Capture bench: largest time step

The capture bench ran its two delay runs and its 418 ns run of 21 reference cycles at a 10 ps
largest step, about 90 seconds of processor time a point. The decisions it checks are taken with
DIV at the undithered REFD edge and the dither at its largest step, 44 to 64 ps either side, so the
runs now take a 25 ps largest step. At tt and -40 C the REFD delays gave a dither of 62.45 ps
against 62.25 ps at the old step, with no sign error in either run, and the bench took 37 seconds
(signoff sim, schematic).
