# lf: preset settling

With a preset switch on VCTRL alone, C1 charges through R, so the settling time constant is at least
R·C1 = 800 ns. Settling a 0.4 V step to 1 mV in 2 µs that way needs a source resistance (divider and switch)
below about 500 Ω, and a resistive divider that stiff would draw about 1 mA, well over the bias block's 0.3 mW.
Each level therefore also drives the R–C1 node (hold) through its own switch, so C1 charges through that switch
and the divider's 4.9 kΩ Thevenin resistance. The lf testbench then settles in 1.32 µs at tt and 1.09 µs at
ff, but the VLO to VHI step takes 2.44 µs at ss. There the LVT hold switch has about 0.7 V of gate drive at
VHI = 1.0 V with the body effect, measures about 8.8 kΩ, and the divider tap first dips by 0.36 V. A W=40
switch gave 2.14 µs and more junction leakage at 125 °C, so W=30 is kept and the ss figure stays above the
2 µs target; only a stiffer (buffered) level source would close it.
