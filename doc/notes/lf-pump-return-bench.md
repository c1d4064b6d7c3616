# lf: the pump's proportional current through the return

## 1. Bench

The lf testbench drives the real pump (cp on the bias block's ISC line, code r = 5, m = 53, 17 µA
nominal) into a released filter of its own, so its proportional current returns through R_P into the
bias block's VMID. The decisions move 2 ns after each REF edge: 16 alternating cycles, then five up and
five down. The figures it prints are listed in the table below. No row holds them.

| figure | meaning |
|---|---|
| vmid_step_pct | VMID's cycle-averaged move between up and down cycles, half of it, over the cycle-averaged step across R_P (I_P·R_P), alternating cycles 6 to 15 |
| vmid_run_pct | largest cycle-averaged move of VMID from its rest level in the runs of equal decisions, over I_P·R_P |
| vmid_run_end_pct | the same in the last cycle of each run, which shows how far the buffer has pulled back |
| ip_rp_mv, ip_ua | the step across R_P and the pump current it implies with R_P at the corner |
| vprop_hold_mv, vmid_hold_mv | mean distance of VPROP and of VMID at the end of each alternating cycle from that cycle's mean |

## 2. Pump powered late

A first version powered the pump 2 µs before its test, to keep it out of the presets' run time. It
failed: the unpowered pump's PMOS drains on VCTRL and VINT sit in an n-well at 0 V, so their junctions
clamped the preset filter and VCTRL stopped 24 mV short of VMID (lf bench at tt, -40 °C, schematic).
The pump now runs from the start on a filter of its own, whose VMID is the bias block's.

## 3. Figures

The table gives the lf bench's figures (`signoff sim signoff/leajit.toml lf --corner C --at temp=T`,
schematic with wire loads, with the bias block of the note on VMID as the return of R_P). The last
column is the run's CPU time.

| corner | temp (°C) | vmid_step_pct | vmid_run_pct | vmid_run_end_pct | I_P·R_P (mV) | I_P (µA) | vprop_hold (mV) | vmid_hold (mV) | settle (µs) | leakage (pA) | CPU time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | +0.048% | 1.46% | 0.10% | 139.9 | 14.4 | 37.2 | 2.51 | 1.23 | 7 | 4m06s |
| tt | 125 | -0.140% | 2.14% | 0.28% | 142.6 | 13.5 | 41.0 | 2.15 | 1.30 | 370 | 4m32s |
| ss | -40 | -0.220% | 2.14% | 0.39% | 155.2 | 14.2 | 79.9 | 2.19 | 1.75 | 7 | 3m59s |
| ss | 125 | -0.207% | 1.95% | 0.23% | 169.0 | 14.3 | 64.2 | 2.09 | 1.63 | 370 | 3m49s |
| ff | -40 | +0.472% | 1.81% | 0.09% | 109.9 | 13.0 | 22.3 | 2.18 | 0.93 | 8 | 5m07s |
| ff | 125 | +0.013% | 3.60% | 0.07% | 113.7 | 12.4 | 24.6 | 1.86 | 1.01 | 371 | 4m18s |

Under alternating decisions VMID's cycle-averaged move stays within 0.5% of I_P·R_P (+0.47% at ff
-40 °C). In runs of equal decisions the bank integrates I_P for the first cycles, up to 3.6% of I_P·R_P
(ff 125 °C), and the follower pulls it back to 0.4% or less by the fifth cycle. The pump's
cycle-averaged current reaches 12.4 to 14.4 µA at this code, under the nominal 17 µA, and does not
follow ISC (8.5 to 11.9 µA over the corners in the bias bench). The droop of section 4 is part of the
shortfall, and the rest was not traced.

## 4. VPROP's hold within the cycle

VPROP does not hold its step for the whole cycle, and VMID is not the cause. With an ideal current,
VPROP's value at the end of a cycle would lie about 2·I_P·R_P·tau_P/T_ref (9 mV at ff 125 °C, 19 mV at
ss -40 °C) above its cycle mean, from the R_P·C_P rise alone. The bench reads 22.3 mV (ff -40 °C)
to 79.9 mV (ss -40 °C), while VMID ends its cycles within 1.9 to 2.5 mV of their means at every point. The rest is the
pump's proportional current changing within the cycle at the highest code.

## 5. Run time

The pump costs about 20 s of simulation for every microsecond it is in the deck (a design deck under
build/ with the same blocks, 2 µs and 4 µs runs at tt), so the presets were shortened from 5 µs to
2.5 µs each, and the bench still takes 3.8 to 5.1 minutes of CPU a point, over the 1.5 minutes that CI allows.
Each preset is judged inside its own 2.5 µs window, with its level averaged over the window's last
0.4 µs, so a preset that needs more than about 2.1 µs still reads as a miss.
