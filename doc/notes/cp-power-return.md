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
rose from 505.4 to 507.6 uW. No design change has been simulated for this row yet. The present figure
needs about 8 uW (4.5 uA at 1.71 V) less at the highest code. The candidates are the matching
amplifier's tails (eight integral units each way, 15 uA at ss and 125 C, which set its correction range)
and the second master diode of the return lines (I_C / 2 each way). Each changes a loop or a line that
cp_mismatch and cp_charge_prop depend on, so each needs the whole bench at every corner.
