# Pump: cold start of the mantissa, range and bias lines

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

## 4. Range and bias lines

The mirror line now settles in time, but the unit currents do not. Each code's current passes two more
slow lines after `man_ref`. The range diode `rng_gate` charges about 7 pF from I_M (0.5 to 1 uA), and the
master diode `bias_p` (130 hvt bottoms, about 9 pF) is pulled down from VDD by the range's output I_C, 608
nA at the acquisition code and 32 nA at the lowest code. `bias_n`, the return lines and the cascode
followers follow `bias_p`. In a scratch copy of the bench's cold start at ss and 125 C (same fixture and
decks, acquisition code, schematic with wire loads, the schematic of this note's section 2) ISC was up 0.55
us after EN, `man_ref` had settled 1 us after EN, `rng_gate` then took 3 us to reach its level and
`bias_p` had moved 0.05 V of its 0.84 V 3 us after EN. At ss and -40 C the mantissa line settles 1.2 us
after EN, so every later line has 1.8 us.

The lines also interact through the pump's own loops, so `bias_p` alone is not enough. In the scratch
runs with drives on `rng_gate` and `bias_p` only, the matching amplifier carried `bias_n` up to 100 mV past
its level as it came up, and while the return line `rbias_p` was still high `pdump` fell from 0.80 V to
0.34 V. The measured integral current moved with both, although `bias_p` was within 1 mV of its level.

## 5. Drives tried on the range and bias lines

Every drive compares a sense copy of its line with a copy of the current that feeds it, as the mantissa
drive does, and is switched off at r = 6 and 7, where the lines are fast on their own and a reference
would cost power at the highest code. The form that came closest (kept in the branch history as commit
af67e2d, then taken out, see section 6) has these parts.

| line | sense | reference | stages |
|---|---|---|---|
| `rng_gate` | D/8 diode units in the diode's own products (one from r = 4 up) | I_M / 8 from the mantissa bits, fractions by length | fast pull-up to 0.15 of the settled current, landing pull-up to 0.92 |
| `bias_p` | ten master units | eight range output units | fast pull-down to 0.125, landing pull-down to 0.97, also on `pcasc_p` and `rbias_p` |
| `bias_p`, from below | five master units | four range output units | pull-up where the master units carry 1.05 times as much |
| `bias_n` | five `bias_n` units | five master units | fast pull-up to about 0.2, landing pull-up to 0.925, also on `pcasc_n` and `rbias_n` |

The forms below failed, in the order they were tried. Each figure comes from the scratch copy of the
bench's cold start and its settled twin (acquisition code, schematic with wire loads) at the corner named.

1. A single nfet diode at the range comparison node, with the sense units on their tops. The node settled
   at 0.25 V, below the sense units' compliance, so the pull-up stayed on at the settled line (ss, 125 C).
   Bare sense bottoms fixed it.
2. Fractions of the I_M copy by width. A 1 um wide copy carried 0.87 units and a 0.5 um one 0.66, so the
   copy exceeded the sense unit and the drive stayed on. With both faults the settled integral current
   read 81.5 nA against 72.8 nA (ss, 125 C). Fractions by length fixed it.
3. A stacked diode at the same node. It needed 0.9 V to conduct, charging the node delayed the drive by
   0.45 us, and the line then overshot by 30 mV (ss, 125 C).
4. One stage per line with small bleeds (2 to 19 nA). The pull-up's gate rose at about 0.3 V/us once the
   line had passed its level, the drive stayed on for over 1 us and `rng_gate` overshot by 16 mV, which
   `bias_p` followed. With larger bleeds and short mirror devices the best one-stage form read 103.4%
   (integral) at ss and 125 C, where the cp bench gave isc_start_err_pct = 3.401 as the scratch run did,
   and 103.0% at tt and 125 C.
5. No drive on `bias_n`. The matching amplifier lifted `bias_n` 100 mV past its level and the integral
   current read 87.4% at ss and 125 C.
6. Two stages without the recovery stage. At -40 C the fast stage's lag carried `bias_p` 36 to 70 mV past
   its level, and the diode alone brought it back: 122% at tt and -40 C, 113% at ss and -40 C.
7. A recovery stage with a top on its bleed. The bleed had no headroom at the diode's level and the stage
   stayed on, so the settled integral current read 66.3 nA (ss, 125 C). A bare bleed fixed it. With
   sixteen pull-up units instead of eight the stage ran away against the pull-down, and the integral
   current read 3.5% of its settled value at ss and 125 C.
8. Overshoot recovery on `rng_gate`. An hvt diode added on the comparison node conducted together with the
   nfet diode, since Vtn + |Vtp| is below VDD, and both drives stayed on. A separate comparator, enabled
   through three nfet switches near 1 V, starved its reference (1.2 nA) and stayed on at the settled line.

## 6. Figures of the closest form

The table below gives each figure of the closest form as a ratio of the start current to the settled
twin's, over the REF cycle that ends 3 us after EN (scratch copy of the bench's cold start, schematic of
commit af67e2d with wire loads). isc_start_err_pct is the largest deviation of the three.

| corner | temp | mirror line | integral unit | proportional unit | isc_start_err_pct |
|---|---|---|---|---|---|
| tt | -40 C | 100.17% | 101.09% | 100.86% | 1.09 |
| tt | 125 C | 99.96% | 99.25% | 99.06% | 0.94 |
| ss | -40 C | 100.11% | 99.74% | 99.64% | 0.36 |
| ss | 125 C | 99.98% | 98.93% | 98.71% | 1.29 |
| ff | -40 C | 99.89% | 101.82% | 101.83% | 1.83 |
| ff | 125 C | 99.94% | 99.48% | 99.64% | 0.52 |

The cp bench on the same schematic (`signoff sim -j 1 signoff/leajit.toml cp --corner ss --at temp=125
--at vdd=1.71` and `--corner tt --at temp=125`) gave isc_start_err_pct = 1.289 and 0.9403, the scratch
figures. By the scratch figures the row is met at three points and missed at three. The lowest code (0, 32) is far from
settled at 3 us even so: its integral unit carried 24.2% and its proportional unit 17.1% of their settled
currents at ss and 125 C, against 0.29% and 0.07% without the drives.

The table below compares the other rows of the cp bench at ss and 125 C on the two schematics (`signoff
sim -j 1 signoff/leajit.toml cp --corner ss --at temp=125 --at vdd=1.71`, schematic with wire loads). It
shows why the form was taken out again.

| row | without the drives (committed) | with the drives (af67e2d) |
|---|---|---|
| isc_start_err_pct | 100 | 1.289 |
| cp_mismatch | 0.3747% | 0.428% |
| cp_low_code | 0.3679% | 1.134% |
| cp_charge_int | -11.53% | -11.44% |
| cp_charge_prop | -2.225% | -2.161% |
| cp_power | 507.6 uW | 507.7 uW |
| cp_low_leak | 0.2453% | 0.2438% |

cp_low_code weakened because the lowest code's tracking-up current at VINT 0.7 V rose from 3.849 nA to
3.900 nA (+1.3%) while the mid code's rose from 17.77 nA to 17.87 nA (+0.56%). In the scratch settled twin
at the lowest code, taking out the `bias_p` drive alone brought its integral current back to 3.836 nA
against 3.849 nA without any drive, while longer fast pull-downs (3.896 nA) and pull devices without drain
junctions (3.897 nA) did not. The shift therefore comes from the drive's operating point and not from its
pull devices' leakage, and its cause is not yet found. The drives' references add 3.2 uW at the
acquisition code (settled twin at ss and 125 C, 115.7 uW against 112.6 uW) and 0.1 uW at the highest
code (cp_power). The bench took 6.4 processor minutes at ss and 125 C with the drives against 4.2 without them.

## 7. State after the second attempt

isc_start stays missed on the committed schematic (99.8 to 100%, section 3). A form that meets it must
leave the lowest code's settled current where it is, which the `bias_p` drive of section 5 does not yet
do, and must land `rng_gate` without overshoot. `rng_gate` comes back from an overshoot with a 0.4 us
time constant, and 0.5 mV of it is still 1.1% of the current at 125 C. At -40 C the `bias_p` drive only
starts once `rng_gate` is within about 30 mV of its level, because its reference follows `rng_gate`
exponentially, so the range line must settle earlier there.

## 8. Cause of the lowest code's shift

The shift of section 6 comes from drive devices that are not off at the settled line. In the scratch
settled points of the lowest code (0, 32) at ss and 125 C (bench fixture, settled bias block, tracking
up at VINT 0.7 V, schematic of commit af67e2d with wire loads) the master diode carried 38.61 nA against
38.10 nA without the drives, while the range output gave 37.67 nA in both. The currents of the drive
devices at that point are listed in the table below, with the same point at ff and 125 C.

| device | ss, 125 C | ff, 125 C |
|---|---|---|
| `bias_p` fast pull-down, nmos 8 x 4/0.15 at zero gate voltage | 0.73 nA out of the line | 6.69 nA out of the line |
| `rbias_p` fast pull-down, nmos 6 x 4/0.15 | 0.55 nA | 4.92 nA |
| `bias_p` recovery pull-up | 0.55 nA into the line | 7.17 nA into the line |
| `bias_n` landing pull-up | 7.9 nA | 4.8 nA |

The fast pull-downs leak through their channels at zero gate voltage, up to a quarter of the lowest
code's 26.8 nA I_C at ff and 125 C. The recovery stage fights the leak, because its mirror (nfet 0.5/0.15,
drain near 1.4 V against its diode's 0.15 to 0.3 V) multiplies the excess by far more than eight through
drain-induced barrier lowering, so its threshold sits near 1.01 to 1.03 instead of 1.05. The `bias_n`
landing stage has the same fault, and at ss and -40 C it stays on at every code (17.3 nA at the lowest,
6.2 nA at the mid code), where the matching amplifier takes 8.8% of the copy's current out of `bias_n`.
Taking out the fast pull-down alone gave 3.846 nA at the lowest code against 3.849 nA without drives, and
taking out the recovery pull-up alone gave 3.963 nA (scratch settled points, ss and 125 C).

## 9. Third attempt

The third form keeps the drives of section 5 and changes the parts that stayed on at the settled line.

| part | second attempt | third attempt |
|---|---|---|
| `bias_p`, `pcasc_p`, `rbias_p` fast pull-downs | nmos 4/0.15 on the fast diode | pmos lvt 4/0.35 from the line to VSS, gate pulled low by an 8-fold mirror of the fast diode and held at VDD by two mantissa units and an hvt diode |
| `bias_p` landing pull-downs and their diode | nmos 0.5/0.15 | nmos 0.5/1 |
| recovery and `bias_n` comparison mirrors | nmos 0.5/0.15 | nmos 0.5/1 |
| range comparison diode, landing and fast mirrors | nmos 0.5/0.15 | nmos 0.5/0.5 |

A pmos pull-down's gate is 0.7 V or more above its source once the stage is off, so it carries no channel
current. The table below gives the lowest and mid codes' settled integral currents (tracking up, VINT
0.7 V, scratch settled points, schematics with wire loads). The third form's figures were taken before
the range mirrors were lengthened, and those mirrors carry nothing at the settled line.

| corner | temp | lowest code, no drives / second / third | mid code, no drives / second / third |
|---|---|---|---|
| ss | 125 C | 3.849 / 3.900 / 3.846 nA | 17.770 / 17.875 / 17.771 nA |
| ff | 125 C | 2.759 / 2.749 / 2.756 nA | 12.747 / 12.798 / 12.750 nA |
| ss | -40 C | 3.833 / 3.833 / 3.833 nA | 17.696 / 17.696 / 17.695 nA |

The lowest code still reads 0.1% low at ss and 125 C. The recovery pull-up (hvt pmos 8 x 0.42/0.35,
gate at VDD) puts about 0.07 nA into `bias_p` beyond its channel current, and taking it out gave
3.853 nA. The pmos fast pull-downs account for 0.04% and the long landing pull-downs for +0.08% in the
other direction.

With the short comparison mirrors replaced, the cold start lost the help that the second attempt's
over-sensitive recovery stage had given it. The figures below are isc_start_err_pct of each variant
tried, from the scratch copy of the bench's cold start and its settled twin (acquisition code,
schematics with wire loads).

| variant | tt -40 | tt 125 | ss -40 | ss 125 | ff -40 | ff 125 |
|---|---|---|---|---|---|---|
| range mirrors at l=0.15 | 0.29 | 5.41 | 1.72 | 0.93 | 3.39 | 5.12 |
| range mirrors at l=0.5 (commit 70a6b5c) | 1.30 | 0.18 | 1.28 | 0.91 | 3.14 | 1.06 |
| same, range landing bleed of four units | 0.28 | 0.53 | 1.58 | 4.57 | 1.79 | 0.15 |
| no range fast stage, bleed of two units | 1.89 | 1.06 | 2.04 | 4.45 | 1.48 | 1.21 |
| no range fast stage, landing mirror of twelve | 0.60 | 0.53 | 1.43 | 0.68 | 0.44 | 4.43 |
| same, two mantissa units standing in the comparison | 2.82 | 1.36 | 2.76 | 4.63 | 2.58 | 4.74 |
| same as the twelve, recovery threshold 1.033 | 0.61 | 0.65 | 1.44 | 4.10 | 0.42 | 4.03 |
| commit 70a6b5c with six landing pull-up units | 2.06 | 4.32 | 2.69 | 3.59 | 0.93 | 1.03 |
| range mirrors at l=0.15, short recovery and `bias_n` mirrors | 0.34 | 1.14 | 1.81 | 0.56 | 3.73 | 0.93 |

The last form reads the lowest code 1.0% low at ff and 125 C (2.731 nA), because its recovery stage
holds `bias_p` at the settled line again. No form is met at all six points. Every miss is the range
line's overshoot and its slow return: `rng_gate` passed its level by 22 mV at ss and 125 C, 15 mV at
ff and 125 C and 8 mV at ff and -40 C, and came back with a 0.4 us time constant, while `bias_p`
followed it down and came back only on its diode's excess. The overshoot comes from the comparison
node `rsu_sense`, whose diode carries only nanoamperes as the landing stage fades out, so the node
lags the line more the nearer it gets. The range fast stage never fires at the acquisition code, since
its 64-unit bleed exceeds sixteen times the whole reference (I_M / 8, 4.75 units at m = 38).

The cp bench on commit 70a6b5c (`signoff sim -j 1 signoff/leajit.toml cp --corner C --at temp=T`,
schematic with wire loads) is compared with the committed schematic in the table below. The committed
figures at ff come from the same command on the committed schematic, and those at ss and 125 C from
section 6. Each cell gives the committed figure and then that of commit 70a6b5c.

| row | ss, 125 C | ff, -40 C | ff, 125 C |
|---|---|---|---|
| isc_start_err_pct | 100 / 0.912 | 100 / 3.142 | 100 / 1.059 |
| cp_mismatch (1.71 V) | 0.3747 / 0.3753% | 0.3417 / 0.3417% | 3.088 / 3.527% |
| cp_low_code | 0.3679 / 0.2588% | 0.2816 / 0.2595% | 0.4345 / 0.3251% |
| cp_charge_int | -11.53 / -11.52% | +15.48 / +15.5% | -6.817 / -6.78% |
| cp_charge_prop | -2.225 / -2.18% | +4.793 / +5.401% | +1.666 / +2.616% |
| cp_power | 507.6 / 507.7 uW | 398.1 / 398.3 uW | 418.0 / 418.5 uW |
| cp_low_leak | 0.2453 / 0.2455% | 0.1211 / 0.1212% | 0.447 / 0.4472% |

cp_charge_prop goes from met to missed at ff and -40 C and moves by about one point at ff and 125 C,
cp_mismatch at ff, 125 C and 1.71 V rises from 3.088% to 3.527%, and cp_power rises by 0.1 to 0.5 uW at
the highest code although the drives' references are switched off there. None of these causes is
traced. cp_low_code moves the other way because the lowest code's current still reads about 0.1% low
(2.756 nA against 2.759 nA at ff and 125 C). The form was therefore taken out again, and the pump is the
one without drives. The bench took 5.13 processor minutes at ff and -40 C with the drives against 3.77
without them, 4.36 against 3.97 at ff and 125 C, and 4.13 at ss and 125 C.

## 10. Remaining fault

isc_start stays missed after three attempts. The form that leaves the settled currents within 0.1%
(commit 70a6b5c) read 0.912% at ss and 125 C, 1.059% at ff and 125 C and 3.142% at ff and -40 C in the
cp bench, and 0.18% to 3.14% over the six points in the scratch runs. A form that meets the row needs a
range line that lands without overshoot at every corner, for example a comparison node held out of its
nanoampere range near fade-out by a bias that matches the bleed exactly, and the moves of
cp_charge_prop, cp_mismatch and cp_power in the table above traced.
