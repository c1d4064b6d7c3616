# Pump: supply power at the highest code

cp_power is judged at the highest code (r = 7, m = 63) in tracking, the largest of six steady points (up
and down at VINT 0.7 V with VPROP at VMID, and at the two diagonal ends of VINT 0.4 to 1.3 V and VMID
+-0.2 V). The table below gives the supply power of each point at ss and 125 C, where the row misses (cp
bench, `signoff sim signoff/leajit.toml cp --corner ss --at temp=125 --at vdd=1.71`, schematic with wire
loads, operating points of two REF cycles).

| decision | VINT 0.4 V, VMID - 0.2 V | VINT 0.7 V, VMID | VINT 1.3 V, VMID + 0.2 V |
|---|---|---|---|
| up | 483.0 uW | 507.6 uW | 492.4 uW |
| down | 320.1 uW | 344.1 uW | 332.2 uW |

The lowest code draws about 80 uW at the same corner, most of it the fixed tails of the dump buffers and
cascode followers and the 11.9 uA mantissa line. Every up point draws about 163 uW more than its down
point, which is I_P (94 uA at ss and 125 C) at 1.71 V: in an up decision the up units feed VPROP and the
return source feeds the down units, which dump into pdump, so the supply carries I_P twice. In a down
decision the up units dump into pdump and the return sinks their current, so it carries I_P once.

The start-up drive of the mantissa line adds about 1.8 uW (its reference stack's 1 uA), so the figure
rose from 505.4 to 507.6 uW. The figure needs about 8 uW (4.5 uA at 1.71 V) less at the highest code.

One change has been tried on the operating points alone: the matching amplifier's tails halved, from
eight integral units each way to four, which halves the range of its correction. The table below gives
it against the present pump (the same decks with only the four tail devices changed, run from the
bench's settled bias block at each point).

| corner | figure | present | tails of four units |
|---|---|---|---|
| ss, 125 C | cp_power_uw | 507.6 uW | 485.1 uW |
| ss, 125 C | mismatch_pct | 0.395% | 0.398% |
| ss, -40 C | cp_power_uw | 487.1 uW | 467.5 uW |
| ss, -40 C | mismatch_pct | 0.918% | 0.772% |
| ff, 125 C, 1.71 V | mismatch_pct | 3.085% | 40.6% |

Halving the tails saved 22.5 uW at ss and 125 C, with their folds, and the steady output currents there
moved by under 0.02%. At ff and 125 C at 1.71 V, however, the integral sink at VINT 0.4 V needs more
correction than four units give, the loop runs out of range and the lowest code sinks 3.93 nA against
2.61 nA up (40.6%), so the change would break cp_mismatch and is not in the pump. A cut in power must
come from the return path itself, for example a return that takes over the dumping unit's current
instead of drawing a second I_P.
