# Bias bench: minutes

The bias bench is one 14 µs transient of the bias block at a 0.5 ns largest step, with its start-up
from VDD, its restart from EN, the switched-capacitor reference and the VMID load steps. No part of it
is longer than a row needs, so only the solver was changed. With KLU the deck took 45.5 s and 47.2 s
against 46.8 s and 52.3 s with the default solver at ss and −40 °C (two runs of each, alternated), and
every figure reads the same to its last printed digit.

The figures and minutes of each point are listed in the table below (bias bench, `signoff sim -j 1`,
schematic; old deck at commit a36606a, new deck as committed).

| corner | temp (°C) | startup_us | isc_err_pct | isc_ripple_pct | minutes old | minutes new |
|---|---|---|---|---|---|---|
| tt | −40 | 0.539 | +0.128 | 0.0504 | 0.81 | 0.74 |
| tt | 125 | 0.648 | +0.184 | 0.0249 | 0.73 | 0.72 |
| ss | −40 | 0.723 | −0.678 | 0.0359 | 0.76 | 0.75 |
| ss | 125 | 0.599 | −0.686 | 0.0237 | 0.74 | 0.69 |
| ff | −40 | 0.429 | +0.891 | 0.0781 | 0.92 | 0.78 |
| ff | 125 | 0.517 | +0.766 | 0.0354 | 0.74 | 0.71 |

The six points took 4.4 minutes against 4.7, beside other design runs (load average 5 to 6 on 8
cores).
