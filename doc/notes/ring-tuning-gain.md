# Ring: tuning gain below target

With inverters of W=4 and W=2 against starving devices carrying 200 uA, K_vco/f was only 0.19 /V in band 0
at tt. The frequency rose only as about the 0.55 power of the starving current, because the slow input
ramp of a starved stage leaves its own narrow inverter devices in control of the edge for much of the
transition. The inverters were widened to W=12 and W=6, so the starving devices set the delay, and the
fixed share of the reference current was cut to 30 uA against a 14.5 kohm degeneration resistor. K_vco/f
is now about 0.5 /V at VMID, and the larger inverter gates became part of the fixed node load.
