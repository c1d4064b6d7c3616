# Pump: range diode and mantissa bottoms in triode

With the bias block feeding IREF, the lowest tracking code (range 0, mantissa 20) read 3.3% above its
share of the mid code (range 1, mantissa 17) at ss and -40 C, against 0.4% at ff and 125 C. The range
diode and the mantissa bits are l=4 nfet_01v8 bottoms under minimum-length nfet_01v8_lvt tops. The tops
left only 33 to 39 mV across each bottom, which is triode for a device in weak inversion at -40 C, so
the unit's current followed its drain. The tops of the range diode drain into range_gate and those of
the bits into bias_p, about 0.12 V higher at the lowest code, and the short tops' drain-induced barrier
lowering passed that difference on to the bottoms. An operating-point run at ss found 5.64 nA in each
bit unit against 5.43 nA in each range-diode unit at the lowest code, and only 0.9% more at the mid code.

The tops are now nfet_01v8_lvt w=4 l=0.5, which hold every bottom at 0.13 to 0.19 V at the three
corners. The lowest code then reads within 0.16% of its share at ss and within 0.29% at every corner and
both temperatures (cp bench, low_code_err_pct). The lowest code's current fell by 3.9% at ss and 1.6%
at tt, and the mid code's by 0.9% and 1.3%, because the bits no longer carry more than the range-diode
units.
