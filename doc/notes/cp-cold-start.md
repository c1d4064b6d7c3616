# Pump: cold start of the mantissa line

## 1. Fault

Every pump current is copied from the PMOS diode `man_ref`, 625 units of pfet_01v8 (w=2, l=4) that carry
the one ISC copy (10 uA at tt). The line also holds the mantissa copies and the tails of the dump
buffers and cascode followers, about 130 pF of gate in all. From a cold start the ISC copy alone pulled
the line down at about 0.08 V/us. In a scratch cold start at tt and 27 C (EN at 1.5 us, acquisition code
(4, 38), schematic with wire loads) the mantissa's 32-unit copy carried 4 nA of its 516 nA at 2.5 us
after EN, came within 4% at 4.5 us and settled near 6.5 us after EN.

## 2. Start-up drive

A sense copy of 62 units is compared with a stack of eight ISC copies (w=4, l=2 like the ISC diode). The
stack carries 0.101 to 0.108 of ISC over the corners at -40 and 125 C (operating points of the stack
alone), so the comparison follows ISC and not a device's width. While the sense copy carries less than
the stack, the difference flows in an hvt diode and is mirrored eight times into an nfet diode, less a
second stack's current, and that diode drives a pull-down of six units on the line. The drive fades out
as the line's units reach 0.89 to 0.95 of their settled current, and below that point the second stack
empties the pull-down's gate, so the drive leaves nothing on the settled line. At the settled line the
sense copy runs in triode and carries the stack's current, about 1 uA from the supply.

Two earlier forms failed in scratch runs at tt and 27 C. With a plain nfet diode on the pull-down's gate
the gate discharged through its own falling current, and after 1 us the pull-down still carried about
10% of ISC. With twenty pull-down units the line slewed at about 8 V/us while its gates were still off,
and it overshot its level by 0.13 V before the sense copy turned the drive off.

## 3. Figures

The table below gives the cold-start figures of the cp bench (`signoff sim signoff/leajit.toml cp
--corner C --at temp=T`, ss with `--at vdd=1.71`, schematic with wire loads). The bench ramps VDD over 1
us, raises EN through 1 kohm at 1.2 us with REF running through 50 ohm from the start, and holds the
pump's outputs. Each figure is the average over the REF cycle that ends 3 us after EN, against the same
average in a run from the settled bias block (acquisition code (4, 38), tracking up, VINT 0.7 V).

| corner | temp | mirror line | integral unit | proportional unit |
|---|---|---|---|---|
| tt | -40 C | 0.046% | 99.98% | 100.00% |
| tt | 125 C | 0.719% | 99.91% | 99.79% |
| ss | -40 C | 0.079% | 99.88% | 100.00% |
| ss | 125 C | 0.082% | 99.98% | 100.00% |
| ff | -40 C | 0.096% | 99.98% | 100.00% |
| ff | 125 C | 0.476% | 100.00% | 99.87% |

The mirror line is within 0.72% at every corner, with the least margin at 125 C, where the line's last
approach is slowest. isc_start_err_pct is the largest of the three figures, so the row reads 99.8 to
100% and stays missed until the unit currents settle in time (section 4).

## 4. Remaining fault

The mirror line now settles in time, but the unit currents do not. Each code's current passes two more
slow lines after `man_ref`. The range diode `rng_gate` charges about 7 pF from I_M (0.5 to 1 uA) at the
lower ranges, and the master diode `bias_p` (130 hvt bottoms, about 9 pF) is pulled down from VDD by the
range's output I_C, 608 nA at the acquisition code and 32 nA at the lowest code, so it needs about 13 us
at the acquisition code and much longer at the lowest code. `bias_n`, the return lines and the cascode
followers follow `bias_p`. In a scratch cold start at ss and 125 C with the drive in place (EN at 1.5
us) `bias_p` had moved 0.05 V of its 0.8 V at 3 us after EN, and 6.5 us after EN the proportional
current into VPROP had only reached 3.7 uA. Each of these lines needs a start-up drive of its own, or a
smaller load, before isc_start can be met.
