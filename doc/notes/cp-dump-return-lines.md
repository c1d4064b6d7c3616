# Pump: proportional dump return on the shared bias lines

The proportional path dumps into pdump, which must sit at VPROP's level while it sources or sinks the
whole I_P (up to 80 uA). A class-AB follower sat 0.1 to 0.2 V below VPROP at the lowest code and 0.5 V
below at the highest. pdump is now fed by return sources of 100 bottoms that replace a unit which leaves
it, and a 5T buffer at 5 uA tails holds it within about 10 mV of VPROP at the lowest code. With the
returns' bottoms on bias_p and bias_n, their drains swung by about 0.3 V every decision and kicked both
lines through 100 gate overlaps, and the integral up cycle read +32% at tt and 27 C. The returns now hang
on their own lines (rbias_p and rbias_n, fed by 4 more range output units, I_C/2), so the kicks reach
only the returns. At the highest code the returns still differ from the units by the units' 7% up/down
mismatch, more than the buffer's tails, and pdump then leaves VPROP by up to 1 V (pdump_err_mv).
