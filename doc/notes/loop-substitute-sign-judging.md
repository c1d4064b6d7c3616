# Loop substitute: decisions were judged against the behavioural run's lock point

The ten transistor cycles of the two-run substitute counted a decision as wrong where its sign
differed from that of DIV less REFD less the settling run's mean phase error. That lock point came
from the behavioural divider, whose DIV edge was a 40 ps B-source step behind a copied output
inverter, while the ten cycles run the transistor divider, whose edge at the detector differs in shape
and so moves the detector's balance point by several picoseconds. A decision on a small phase error
could then be counted wrong, or a wrong one right, by the choice of that point, and nothing judged
whether the pump and filter carried a decision to the ring at all.

Each decision is now judged by the correction that it makes, against the decision itself. Three checks
add up to sub_sign_errors, and each is printed with its own count.

| check | right when | judged |
|---|---|---|
| ring period | the mean CK period over 0.3 to 0.7 of the cycle moves against the change of decision (an up after a down or idle cycle shortens it) | every cycle whose decision differs from the one before |
| VPROP | VPROP less VMID over the same window has the decision's sign and is at least 1 mV | every cycle |
| VINT | VINT moves, from one decision read to the next, in the direction that BUP and BDN steered it for at least half that time | cycles with one decision for most of the interval |

Where a decision repeats, only the integral path moves the ring's period, by about 6 fs a CK cycle at
tt (I_P/100 into C1, kappa 0.46 /V), a hundredth of the proportional step and close to the numerical
error of edges taken from a 25 ps step, so those cycles are judged by VINT alone. The first of the
ten cycles is compared with the cycle before the release, when ACQ held VPROP at VMID. The whole deck
at tt is judged the same way over its last ten cycles, against the decision held in the cycle before
them. The phase error at the detector is still printed for each cycle, but no count depends on it.
