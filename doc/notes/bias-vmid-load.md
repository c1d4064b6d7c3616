# bias: VMID load regulation

VMID is buffered by a two-stage amplifier (LVT NMOS pair, LVT PMOS output, a 35 µA sink from one IREF copy
and 2.5 ISC copies). It must hold VMID within 1 mV while 25 µA is drawn from it or pushed into it. The bias
testbench steps a 25 µA load for 1.2 µs each way and compares the last 0.2 µs of each step with the rest level.
Drawing current stays under 1 mV at every point. Pushing current in, so that the output sinks, misses at
125 °C and at ss: the output PMOS then runs at about 10 µA, the first stage's output must swing about 0.17 V,
and the first stage's gain falls to about 80, so the error reaches 2.4 mV at ff 125 °C.

The attempts, each from the bias testbench (signoff sim, schematic with wire loads):

| first-stage load, output PMOS | worst sink error | where |
|---|---|---|
| W=4 L=4, W=42 L=1.5 | 2.95 mV | ff 125 °C |
| W=8 L=3, W=42 L=1.5 | 2.1 mV (DC, scratch run) | ff 125 °C |
| W=8 L=6, W=28 L=2 (kept) | 2.37 mV | ff 125 °C (1.42 mV tt 125 °C, 2.19 mV ss 125 °C) |

A wider output PMOS (W=112) raised the first stage's output toward VDD and made it worse (3.6 mV). The
W=8 L=3 load with the 58 kΩ Miller nulling resistor of the kept version rang (VMID steps of 4 to 10 mV, and
1.0 to 1.5% ripple on ISC), so it was not kept. A cascoded first stage or a class-AB output, which holds the
output PMOS current up while sinking, is the next step. The figure stays a listed miss until then.
