# Pump: mirror ratios that moved with the corner

The first pump divided the bias current with single wide devices against narrow unit devices (for
example a 32 um master against 1 um units). At ss and -40 C the replica loop ran out of range and the up
current came out 20% to 50% above the down current, with the tracking current 40% off its tt value. The
kit shifts each corner's threshold by an amount that depends on the instance's w and l, and in weak
inversion a few millivolts between a narrow and a wide device change the ratio by tens of percent. Series
stacks of identical devices, tried next, gave 1.16 to 1.28 times the intended ratio, varying with current.
Every ratio in the tracking path is now made of identical unit instances repeated with the kit device's m
(the range diode, the mantissa bits, the master diode, the nmos diode, the amplifier tails and the
units), so the ratios hold at every corner. The 11.8 nA code reads 11.9, 11.5 and 12.1 nA at tt, ss and ff.
