# Loop bench: DT moved back and forth between the short runs

The bench settles DT as the calibration would, from the dt that each short run of the whole deck
measures (four REFD edges, two of each sign). At tt the three short runs read 8.59 ps and 9.13 ps at
DT = 4 and 10.98 ps at DT = 5, while the DTC alone, loaded by the detector and the PFD at a 10 ps
largest step, gives 9.46 ps and 11.36 ps. The few edges and the 25 ps largest step of the whole deck
leave about 0.5 ps of scatter, so a choice of x nearest 1 on every run moved DT from 4 to 5 and back.

DT now moves as the logic moves it: the first short run picks the step whose x is nearest 1 (the coarse
estimate), and a later run moves it only when x leaves 0.6 to 1.4. The pump target hardly depends on
the scatter, because dt_table*exp(x^2/2)/x is flat at x = 1: 8.59 ps and 9.46 ps at DT = 4 give targets
1.8% apart.
