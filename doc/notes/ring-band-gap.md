# Ring: gap between the two fastest bands

A unit bank capacitor of 5.4 fF against about 19 fF of fixed load per node first gave a band ratio of
5.4 from band 0 to band 15, with a tuning gain of only 0.3 /V. The bank is binary, so the step between
adjacent bands grows towards the fast end, and at tt band 14 reached 1364 MHz at VCTRL = 1.3 V while
band 15 started at 1365 MHz at 0.4 V, which is no overlap. The inverters were widened, which raised the
fixed node load, and the tuning gain was raised to about 0.5 /V, so each band now spans a ratio of 1.4
to 1.5 against a largest band step of 1.26. The unit capacitor was then set to 12.9 fF from the range
ends at ss and ff. The least overlap at tt is now 40%, between bands 14 and 15.
