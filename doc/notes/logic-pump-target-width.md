# Logic: pump target product width

The calibration formed σ·exp(x²/2)·scale in 40 bits before dropping its 16 fraction bits, while the
product needs up to 56 bits. The target therefore came out about 21 times low, the tracking code fell to
the lowest one, and a later estimate set CAL_FAIL on the code range. The logic bench's case tt_sigma7
(tb/loop_tb.sv, σ = 7 ps at the tt step) showed it: the first coarse estimate gave x = 1.11 and a target
near 701 units from gain.py's pump_target, while the logic set code (0, 32) and then CAL_FAIL. The
product is now formed in 56 bits, and the fixed-point model in tools/leajit/tables.py, whose errors
against gain.py are given in the logic chapter, follows the same widths.
