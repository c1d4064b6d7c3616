# Ring: band 13 stops at the top of the control range at ff with high passives

At the ff_high_passives crossing (ff, res_high_po and MIM high, 1.89 V, 125 C) the ring bench failed in
band 13. The band ran at 1.67 GHz with VCTRL = 1.2 V, sped up to 2.2 GHz within a few cycles of the
step to 1.3 V and then stopped. The stop is a true DC state of the ring and not a bench artefact. The
nodes a, b and c settle together at 0.913 V, ra at 1.26 V and CK at 0.06 V, and every stage carries
216 uA with both its top and bottom starving devices in triode (upa at 1.70 V, dna at 0.11 V). The
same state was reached with VCTRL held at 1.3 V from the start. With a 4 ps time step instead of the
bench's 17 ps, band 13 still ran at 1.22 V and stopped at 1.25 V.

The runs below are short transients of the ring with the bias block, the divider and the output buffer
as loads (schematic with wire loads), EN raised at 1 ns and VCTRL held through 1 kohm. A band counts
as running when CK still swings rail to rail after 60 ns.

| Corner                        | Band | Runs up to VCTRL | Stops at VCTRL | Last frequency while running |
|-------------------------------|------|------------------|----------------|------------------------------|
| ff_high_passives              | 12   | 1.4 V            | 1.5 V          | 1.28 GHz                     |
| ff_high_passives              | 13   | 1.22 V           | 1.23 V         | 1.78 GHz                     |
| ff_high_passives              | 14   | 1.5 V            | not seen       | 2.42 GHz                     |
| ff_high_passives              | 15   | 1.6 V            | not seen       | 2.26 GHz                     |
| ff, res and cap low, 125 C    | 13   | 1.3 V            | not tried      | 1.91 GHz                     |
| tt, 27 C                      | 13   | 1.3 V            | not tried      | 1.16 GHz                     |

Once stopped, the ring does not restart when VCTRL falls. A 20 uA, 100 ps current kick into node a
of the stopped band 13 died away at VCTRL = 1.2 V and at 1.0 V, and only grew into oscillation at
0.6 V. A loop that drives VCTRL upwards while CK is missing can therefore hold the ring stopped.

## Cause

The stop comes from the bank switch, not from the balance between the tuned top devices and the fixed
bottom devices. The pull-down is the stronger side at this corner, with a peak of 494 uA in the bottom
device against 374 uA in both top devices of stage a at VCTRL = 1.2 V. In band 13 the two-unit capacitor
of bit 1 is the only one connected, through its 0.84 um switch. At 1.2 V its lower plate (sa1) swung by
+-0.26 V against a 1.09 V swing on node a, so the switch resistance is no longer small against the
capacitor at the ring's frequency. The capacitor is then partly decoupled, which raises the frequency
further and adds a loss on every node. As VCTRL rises the swing on node a shrinks (1.23 V at 1.0 V, 1.03
V at 1.22 V) until the oscillation collapses into the balanced state. A high frequency alone does not
stop the ring, since bands 14 and 15 run at 2.2 to 2.3 GHz with node a swinging 1.2 V and 1.6 V. Band 14
has half the capacitor behind a switch of the same time constant, and band 12 runs at a lower frequency,
so both reach the collapse later or not at all. At the nominal ff corner the lower plate swings just as
far (+-0.28 V at 1.3 V), but node a still swings 1.31 V and the ring runs. Why only the crossing with
high passives collapses inside the control range was not isolated. The lower fixed current there, which
follows the bias block's resistor, is the likely reason.

## Fix

The bank switches are to be widened, so that the switch time constant stays small at the fastest
frequency of each band. A private copy of the ring with every bank switch twice as wide (the plate
shorts unchanged) was run on the same transients. The fix is not yet in the ring schematic.

The trial gave the results below at ff_high_passives unless the corner is named.

| Band | VCTRL | Present ring         | Switches 2x                      |
|------|-------|----------------------|----------------------------------|
| 12   | 1.5 V | stops                | runs at 0.86 GHz                 |
| 13   | 1.3 V | stops                | runs at 1.05 GHz, a swings 1.55 V |
| 13   | 1.5 V | stops                | runs at 1.10 GHz                 |
| 14   | 1.3 V | runs at 2.30 GHz     | runs at 1.43 GHz                 |
| 15   | 1.3 V | runs at 2.16 GHz     | runs at 1.95 GHz                 |
| 15 (ss_low_passives) | 1.3 V | runs at 1.55 GHz | runs at 1.39 GHz |

With four times the width every band ran as well, but band 15 fell to 1.64 GHz at ff_high_passives
because of the larger off-switch junctions. The upper bands of the present ring owe part of their
frequency to the decoupled capacitors, so the wider switches change the band ladder (band 14 at
1.3 V falls from 2.30 to 1.43 GHz). The unit capacitor, the band overlap, kappa and the bias-line
noise must be checked again with the full ring bench at every corner and crossing before the change
is taken. Clamping the tuning current or tuning the bottom devices as well would leave the switch
resistance in place, so neither was tried.
