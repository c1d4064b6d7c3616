# Loop bench: neighbouring pump codes read almost the same current

The loop bench picks the pump code whose measured proportional current is nearest the calibration's
target. Its first version measured five to seven codes in one run of bias and pump, started from the
bias block's settled state, with each code held for 120 ns up and then down. At tt the codes (2, 51) to
(2, 55) read 2.150, 2.156, 2.162, 2.175 and 2.188 uA up, steps of 0.3% to 0.6% where the mantissa
steps by 1.9%, and (2, 51) read again at the end gave 2.225 uA, 3.5% above its first reading. At ff
(3, 48) and (3, 49) read 3.354 and 3.344 uA. The pump's range and mantissa lines take microseconds to
follow a change of code, so each window read mostly the codes before it. The chosen codes were (2, 53)
at tt, 0.6% above the target by that reading, and (3, 48) at ff, 7.4% below it.

In the closed loop the code never changes, and the pump starts from its operating point at that code,
so the loop runs were not affected beyond the choice of code. The bench now holds one code from the
start of a 1.2 us run under alternating decisions, reads the last ten pairs of cycles and prints their
drift against the ten pairs before, and measures a second or third code only where the measured ratio
to nominal points to another code. From the same bias state it chose (2, 54) at tt (2.168 uA against a
target of 2.170 uA) and (3, 54) at ff (3.616 uA against 3.621 uA), and the last pairs still drifted by
-1.5% and -1.0%. By those ratios the loop runs' codes gave about 2% under the target at tt and 11% under
it at ff.
