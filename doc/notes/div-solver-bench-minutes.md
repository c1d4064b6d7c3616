# Divider bench: solver and power run

## 1. Where the time went

The divider bench took 2.4 to 2.7 minutes a point (15.2 in all, `signoff sim -j 1` at every corner
at −40 and 125 °C, schematic) and 16.6 in the clean-clone sign-off run. At tt and −40 °C the ring's
frequency probe took 10 s, the run of all nine moduli 123 s and the power run 16 s.

## 2. What was changed

The ratio and probe decks hold the ring, the bias block, the divider and its loads, about 2100
equations, and KLU solves them faster than the default sparse solver (100 s against 123 s for the
moduli at tt and −40 °C). The power run gives div_power_mw, which no row reads, so it now runs only
with `--power`. Nothing else changed: every modulus is still counted over its first DIV edge and two
full periods at 40 time steps a CK cycle, with the ring at its top.

## 3. Figures and minutes

The figures and minutes of each point are listed in the table below (div bench, schematic; old bench
at commit a36606a, new bench as committed). Every figure reads the same to its last printed digit.

| corner | temp (°C) | ratio_errors | f_ck_mhz | div_high_min_ps | div_low_min_ps | minutes old | minutes new |
|---|---|---|---|---|---|---|---|
| tt | −40 | 0 | 1729.1 | 2523.8 | 2101.1 | 2.49 | 1.83 |
| tt | 125 | 0 | 2014.4 | 2174.9 | 1795.8 | 2.71 | 1.69 |
| ss | −40 | 0 | 1312.8 | 3335.5 | 2755.4 | 2.36 | 1.66 |
| ss | 125 | 0 | 1594.1 | 2761.0 | 2256.7 | 2.44 | 2.01 |
| ff | −40 | 0 | 2324.8 | 1878.6 | 1561.6 | 2.66 | 2.47 |
| ff | 125 | 0 | 2509.2 | 1743.6 | 1444.4 | 2.56 | 2.46 |

The six points took 12.1 minutes against 15.2, each run made alone in its worker beside other design
runs (load average 5 to 6 on 8 cores).
