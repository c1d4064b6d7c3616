# Output buffer bench: minutes

The output buffer bench runs the ring from the bias block, the divider held in reset and the buffer
into 50 fF: a bisection over the bands in runs of 30 ns at a 20 ps largest step, one more run for
VCTRL, and the edge run of 17 ns at 5 ps. The bisection's first run (band 7) needs most of its 30 ns,
since its sixth CK edge comes at 26.6 ns at ss and −40 °C, so the runs were not shortened. The decks
now use KLU, which gave the same figures to the last printed digit and took 50.0 s and 55.5 s against
54.8 s and 58.3 s for the default solver at ss and −40 °C (two runs of each, alternated).

The figures and minutes of each point are listed in the table below (obuf bench, `signoff sim -j 1`,
schematic; old deck at commit a36606a, new deck as committed).

| corner | temp (°C) | band | f_ck_mhz | edge_ps | obuf_power_uw | minutes old | minutes new |
|---|---|---|---|---|---|---|---|
| tt | −40 | 13 | 801.0 | 57.29 | 237.5 | 0.91 | 1.04 |
| tt | 125 | 11 | 799.5 | 59.16 | 246.1 | 0.89 | 0.84 |
| ss | −40 | 14 | 800.9 | 72.97 | 213.9 | 1.03 | 0.94 |
| ss | 125 | 12 | 805.6 | 70.34 | 222.2 | 0.83 | 0.73 |
| ff | −40 | 11 | 801.3 | 47.09 | 262.1 | 1.01 | 0.73 |
| ff | 125 | 9 | 799.2 | 50.73 | 275.0 | 0.84 | 0.75 |

Every figure reads the same in both runs. The six points took 5.0 minutes against 5.5, beside other
design runs (load average 5 to 6 on 8 cores).
