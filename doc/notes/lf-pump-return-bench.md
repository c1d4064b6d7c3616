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

## 3. Run time

The pump costs about 20 s of simulation for every microsecond it is in the deck (a design deck under
build/ with the same blocks, 2 µs and 4 µs runs at tt), so the presets were shortened from 5 µs to
2.5 µs each. The settling figure is unchanged by that, since every preset settles in under 2 µs and
its level is averaged over the last 0.4 µs of its window.
