# Pump bench: simulation time

## 1. Runs

The pump bench ran 53 transients a point at a largest step of 50 ps (20 ps in the alternating
decisions), about 13 minutes a point and 130 minutes a sign-off. It now makes three kinds of run, as the
table below shows.

| run | what it gives | length | largest step |
|---|---|---|---|
| cold start | isc_start, the bias block's settled nodes, ISC and VMID at the corner | 4.2 us | 2 ns |
| operating points, one deck | currents, power and buffer errors at 37 points (17 at a supply where only cp_mismatch is asked) | 8 REF cycles a point, 2 at the highest and acquisition codes | 0.5 ns |
| alternating decisions at the lowest code | cp_charge_int and cp_charge_prop at VINT 0.4 and 1.3 V, VPROP = VMID +-0.2 V | 400 ns each, four runs | 200 ps, chgtol 1e-18 |

The cold start replaces the 3 us settling run. At tt and 125 C its ISC line read 0.72425 V against the
settling run's 0.72431 V, and every later run still fails when its ISC line leaves that level by more
than 1 mV. Each operating point of the mid and lowest codes still runs eight REF cycles from its own
operating point on the released line and averages over the last four. Two cycles averaged over the
second read the same currents within 0.06% at tt and 125 C, but at ss and -40 C the lowest code's
integral currents still fell by up to 1.5% after the second cycle, which read as 2.8% of mismatch and
1.3% of code error where the eight-cycle runs read 0.92% and 0.24%. The points of the highest and
acquisition codes run two cycles and average over the second. Their supply power read 463.5 uW after two
cycles at tt and 125 C against 461.7 uW after eight in the earlier bench, and the difference is the
start-up drive's 1.8 uW. With eight cycles at every point the deck took 7.9 minutes at ff and -40 C
against 3.7 with two, while the sixteen points of the mid and lowest codes took only 10 s more with
eight cycles than with two at ss and -40 C, so most of that time went to these nine points. All the
points now share one deck, which saves a start of ngspice and the model parsing for each code. The
supply power rose by about 1.8 uW at every code, which is the start-up drive's reference current ("Pump:
cold start of the mantissa line", section 2).

The alternating decisions set the step. With ngspice's default charge tolerance of 1e-14 C, two hundred
times the integral path's 64 aC a cycle, the step control does not follow the steering edges, and a 100
ps largest step moved cp_charge_int from -5.82% to -5.40% at tt and 125 C against 20 ps (40 ps failed
with a time step too small). With chgtol = 1e-18 and a 200 ps largest step the four runs read within
0.05% of the 20 ps figures on both paths (-5.79% and +1.34% against -5.83% and +1.34%) with a third of
the time points. The start-up pairs stay, because the integral charge still rises from 57 to 62 aC a
cycle over the eight pairs.

The highest code's alternating decisions have no row and are no longer run. At a supply other than the
corner's own only the mismatch points run, since cp_mismatch is the only row asked there. The ss corner
already runs at 1.71 V, so signoff runs its cp_mismatch points as full points a second time.

## 2. Minutes

The table below gives each point's minutes from its run folder's file times (runs of `signoff sim -j 1
signoff/leajit.toml cp` with the options in the last column), and the processor minutes of its ngspice
runs where the bench printed them (sim_cpu_min). The machine was shared with other work (load average 12
to 16 on 8 cores), so the wall-clock minutes run up to twice the processor minutes. The earlier bench
took 15.9 wall-clock minutes at tt and 125 C on the same machine under a lighter load. The tt -40 C, ss
-40 C and ff rows ran every operating point for eight cycles; the tt 125 C and ss 125 C rows ran the
bench as it stands.

| corner | temp | point | cold start | operating points | alternating decisions | total | processor | options |
|---|---|---|---|---|---|---|---|---|
| tt | -40 C | own supply | 1.07 | 4.67 | 4.55 | 10.29 | 6.46 | `--corner tt --at temp=-40` |
| tt | -40 C | 1.71 V, mismatch only | 1.65 | 2.30 | - | 3.95 | 2.30 | `--corner tt --at temp=-40` |
| tt | 125 C | own supply | 0.63 | 2.35 | 1.56 | 4.55 | 4.53 | `--corner tt --at temp=125` |
| tt | 125 C | 1.71 V, mismatch only | 1.15 | 1.19 | - | 2.35 | 2.01 | `--corner tt --at temp=125` |
| ss | -40 C | 1.71 V | 1.73 | 6.82 | 4.83 | 13.38 | not printed | `--corner ss --at temp=-40 --at vdd=1.71` |
| ss | 125 C | 1.71 V | 1.06 | 2.71 | 2.09 | 5.86 | 4.85 | `--corner ss --at temp=125 --at vdd=1.71` |
| ff | -40 C | own supply | 1.71 | 7.95 | 4.23 | 13.90 | not printed | `--corner ff --at temp=-40` |
| ff | -40 C | 1.71 V, mismatch only | 0.84 | 1.84 | - | 2.68 | 2.40 | `--corner ff --at temp=-40` |
| ff | 125 C | own supply | 1.68 | 4.33 | 2.25 | 8.27 | 4.96 | `--corner ff --at temp=125` |
| ff | 125 C | 1.71 V, mismatch only | 1.73 | 3.17 | - | 4.91 | 2.47 | `--corner ff --at temp=125` |

A sign-off asks eight full points (the six corner temperatures, and ss once more at 1.71 V for
cp_mismatch, because nothing in the bench's environment tells the two ss points apart) and four
mismatch-only points (tt and ff at 1.71 V). At 4.5 to 4.9 processor minutes a full point as the bench
stands (5.0 and 6.5 with eight cycles at every point) and 2.0 to 2.5 a mismatch-only point the bench
needs about 46 minutes a sign-off, against the design review's 130 before and the 25 minutes that CI's
budget gives it. The alternating decisions (2.1 to 4.8 wall-clock minutes a full point) and the cold
start (0.8 to 1.7 at every point) are the largest parts left, so the bench still misses that budget.
