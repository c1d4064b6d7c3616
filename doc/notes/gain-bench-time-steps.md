# Gain bench: time steps against run time

The first version of the gain bench ran its DTC, ring and pump decks at the steps of their own block
benches and took well over ten minutes a corner. The steps were then set from runs that compared two
steps on the same deck (tt, schematic).

| deck | steps compared | change of the figure | kept |
|---|---|---|---|
| DTC, dt of codes 0 to 15 | 10 ps against 50 ps | up to 0.6 ps on one code | 10 ps |
| DTC, dt at DT = 4 | 5 ps against 10 ps | 0.2% | 10 ps |
| ring at VLO, VMID and VHI | 12.5 ps against 25 ps | chord kappa 0.25% | 25 ps |
| ring tangents at 800 MHz | 12.5 ps against 25 ps | kappa 0.45%, kappa_P 0.6% | 25 ps |
| pump, charge per cycle | 50 ps against 100 ps | 0.24% | 100 ps, paced |

At 50 ps the DTC's crossings fall between time points that truncation control does not place on the
edge, so the step of one code moved by up to 0.6 ps. Only codes 0 to 15 are run, since dt at DT = 15 is
above 1.4 sigma at every corner, and the bench fails when it is not.

The divider held in reset tripled the time of every ring deck (4.4 ms a step against 1.1 ms), because
its input stages still switch with CK. The band search only picks the band, and the logic moves to a
neighbour when the target lies outside the band's reach, so that deck loads CK with the divider's 5 fF
input instead. The decks that give f(VLO), f(VMID), f(VHI) and the tangents keep the divider.

The pump deck runs with a 1 ns largest step, and a pacing source with a corner every 100 ps holds the
step at 100 ps over the measured cycles only.
