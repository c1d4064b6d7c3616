# Loop substitute: the ring ran 630 ppm slow in the whole deck

The first pass of the ten locked cycles (whole deck at ss, tracking idle, VCTRL preset at the settling
run's 0.8373 V) ran CK at 799.65 MHz, where the ring fit had given 800.13 MHz, so the loop would have
started 9 ps a cycle away from lock.

The fit deck started the bias block from its own operating point, and the whole deck starts it from the
state that loop.py captures after 3 us of its switched-capacitor line (`bias_state`). The same first
pass without that state ran at 800.16 MHz, 40 ppm from the fit. The ring's fixed current is filtered
at the starving gates, and the filter holds whatever its lines carry when OSCEN rises 2 ns into the run,
for about 30 us. Started from the captured state, the bias block is still moving at 2 ns (VMID moved
from 0.8058 to 0.8081 V over the first 110 ns), so the ring holds a current a little off its DC value.

The fit deck now starts the bias block from the same state, so the behavioural ring is fitted to the
ring that the whole deck runs. The whole deck's own ring therefore drifts slowly towards its DC
frequency during a long run, which the trim of loop.py does not see; this stays open for the loop
bench.
