# Capture bench: minutes

The capture bench times REFD for each dither sign in two 25 ns runs and then runs 21 cycles of
alternating signs (418 ns at a 25 ps largest step) through the DTC, the detector and the capture flop.
The runs are as long as the row needs, so only the solver was changed. With KLU the deck took 31.7 s and 31.6 s
against 34.0 s and 32.8 s with the default solver at ss and −40 °C (two runs of each, alternated), and
every figure reads the same to its last printed digit.

The figures and minutes of each point are listed in the table below (capture bench, `signoff sim -j 1`,
schematic; old deck at commit a36606a, new deck as committed).

| corner | temp (°C) | sign_errors | dt_ps | refd_delay_ps | minutes old | minutes new |
|---|---|---|---|---|---|---|
| tt | −40 | 0 | 62.45 | 309.55 | 0.54 | 0.52 |
| tt | 125 | 0 | 64.70 | 327.90 | 0.52 | 0.49 |
| ss | −40 | 0 | 86.90 | 406.50 | 0.55 | 0.52 |
| ss | 125 | 0 | 87.95 | 413.25 | 0.53 | 0.51 |
| ff | −40 | 0 | 44.15 | 236.55 | 0.57 | 0.54 |
| ff | 125 | 0 | 46.00 | 265.50 | 0.54 | 0.51 |

The six points took 3.1 minutes against 3.3, beside other design runs (load average 5 to 6 on 8
cores).
