# Pump: proportional current over the reference cycle

The proportional path must deliver I_P for the whole 20 ns of each decision, so that VPROP holds its
step over the cycle. Its current into the held VPROP was read in 1 to 5 ns slices of every measured
cycle of the alternating-decision runs at tt and 125 C (the previous revision's cp bench, which still
ran the highest code, `signoff sim signoff/leajit.toml cp --corner tt --at temp=125`, before the
mantissa line's start-up drive, schematic with wire loads), against the up current of the steady
tracking point at VINT 0.7 V. The table below gives the slices of the fifth pair. After the first 2 ns
the sixth to eighth pairs differ from it by under 0.5%.

| code | VINT, VPROP | decision | 0.5-2 ns | 2-5 ns | 5-10 ns | 10-15 ns | 15-19.9 ns |
|---|---|---|---|---|---|---|---|
| (7, 63), 81.1 uA | 0.4 V, VMID - 0.2 V | up | -3.6% | +0.3% | 0.0% | -0.1% | -0.1% |
| (7, 63) | 0.4 V, VMID - 0.2 V | down | +11.2% | +10.3% | +10.0% | +10.0% | +10.2% |
| (7, 63) | 1.3 V, VMID + 0.2 V | up | -5.8% | -0.3% | -0.4% | -0.5% | -0.5% |
| (7, 63) | 1.3 V, VMID + 0.2 V | down | +6.6% | +3.0% | +2.8% | +2.6% | +2.6% |
| (0, 32), 0.326 uA | 0.4 V, VMID - 0.2 V | up | +120% | +4.2% | +1.0% | -0.6% | -0.9% |
| (0, 32) | 0.4 V, VMID - 0.2 V | down | +14.0% | +2.5% | +1.2% | +0.5% | +0.4% |

After the first 2 ns each decision's current is flat within 0.7% to the end of the cycle at the highest
code, and within about 5% falling to 1% at the lowest code, where the steering edge's charge decays over
about 5 ns. The pump therefore holds its current for the whole cycle. The down current is a steady 2.6
to 10% above the up current at the highest code, the same difference as the steady tracking points (85.1
against 81.1 uA at VINT 0.7 V at tt and 125 C, and 101.9 against 94.0 uA at ss and 125 C in the
cold-start bench's run of `signoff sim signoff/leajit.toml cp --corner ss --at temp=125`, where
prop_mismatch_pct reads 4.03%). It is a static mismatch of the proportional sinks, which the matching
loop sets from the integral unit whose nmos bottom runs near triode at 0.8 uA, and it grows as VPROP
falls. The bench holds VPROP on a source, so a VPROP that moves within the cycle is not tested here, but
the pump's units are cascoded and their steady current changed by under 0.5% between VPROP = VMID - 0.2
V and VMID + 0.2 V at tt and 125 C. The shape of VPROP over the cycle seen in the spur bench therefore
points to the R_P return and the buffered VMID that it returns to rather than to the pump's current.

The proportional sinks share bias_n with the integral sink, and the matching loop moves bias_n so that
the integral sink matches the up unit at VINT. The proportional sinks at VPROP then take the integral
path's correction with them. The table below gives the lowest code's steady proportional currents
against VINT (cp bench runs of this revision: `signoff sim signoff/leajit.toml cp --corner C --at
temp=T`, ss with `--at vdd=1.71`, schematic with wire loads, VPROP at the bias block's VMID).

| corner | temp | up | down at VINT 0.4 V | 0.7 V | 1.0 V | 1.3 V | worst up/down |
|---|---|---|---|---|---|---|---|
| tt | 125 C | 0.3264 uA | 0.3315 uA | 0.3293 uA | 0.3278 uA | 0.3265 uA | 1.6% |
| ss | -40 C | 0.3835 uA | 0.4686 uA | 0.4276 uA | 0.4074 uA | 0.3961 uA | 20% |
| ss | 125 C | 0.3838 uA | 0.3963 uA | 0.3912 uA | 0.3880 uA | 0.3856 uA | 3.2% |
| ff | -40 C | 0.2677 uA | 0.2750 uA | 0.2722 uA | 0.2702 uA | 0.2686 uA | 2.7% |

At ss and -40 C the proportional down step is 20% larger than the up step at VINT 0.4 V
(prop_mismatch_pct 21.4% over the mid and lowest codes), and 17% at the highest code at VINT 0.7 V
(105.9 against 90.5 uA). cp_charge_prop does not see it, because it judges each cycle against its own
side's steady current. In the loop an unequal step shifts the detector's balance point and changes the
proportional gain that the calibration reads from one side. The proportional sinks need their own bias
line, held by a replica at VPROP's level, or a matching loop of their own.
