# bbpd: offset with the edges that the loop gives it

The detector's input stages time a rising input with a wide, long pull-down, so they switch below
mid-swing, and a slow edge reaches that point earlier, counted from its own mid-swing crossing, than a
fast one. The first offset bench drove both inputs with identical 100 ps edges through 50 ohm, where
this cancels. In the loop REFD comes from the DTC's 5 um / 2 um output inverter and DIV came from the
divider's 2 um / 1 um inverter after the retiming flop. The bench now takes REFD from the dtc cell (REF
through 50 ohm with 100 ps edges, code 16, DSIGN held low) and DIV from the div cell clocked at 800 MHz
through 50 ohm, loads both with the pfd and the detector with the cp cell, and reads the offset at the
detector's pins.

## 1. Referral

The offset is t(DIV) - t(REFD) at the detector's pins, each taken at half VDD, at which the decision
flips from BDN to BUP. The loop settles where its up and down decisions balance, which is exactly
that spacing, and the loop bench reads its phase error as the same mid-swing difference at the same
pins. A threshold referred to the REF and CK sources would add the DTC's and divider's delays, which
the loop absorbs in its phase.

## 2. Finding

With the loop's edges the first detector decided with DIV well ahead of REFD. The rise times (20 to
80%) at the pins were 50.3 ps for REFD and 136.7 ps for DIV, and the decision flipped at -17.6 ps
(bracket -17.7 to -17.5 ps). This is the bbpd bench deck at tt, run by hand with ngspice on mismatch
sample 1 of the netlist that `signoff sim` wrote, without signoff's compatibility settings
(schematic). It is beyond the row's 15 ps before any spread, and close to the 16 ps of DIV lead at
the pins that the spur bench found at tt.

## 3. Fix

DIV now leaves the divider through a copy of the DTC's last two stages: an inverter after the
retiming flop, a 1 um pull-down stage and a 5 um / 2 um inverter, so both pins see the same driver,
the same input slope to it and the same load. The same hand run with the new stage gave rise times of
50.3 ps and 52.2 ps and an offset of -2.1 ps. The `signoff sim` runs of the bench are given in the
table below (schematic, one sample at a time). The ff run was cut to 25 samples to fit the time
available, and the minutes are wall-clock on a shared machine.

| corner | REFD rise (ps) | DIV rise (ps) | samples | mean (ps) | sigma (ps) | mean - 3 sigma | mean + 3 sigma | minutes |
|---|---|---|---|---|---|---|---|---|
| tt | 49.4 to 50.9 | 51.8 to 53.7 | 30 | -1.05 | 1.30 | -4.93 | +2.84 | 12.4 |
| ss | 61.4 to 64.1 | 64.7 to 68.4 | 30 | -1.64 | 2.20 | -8.22 | +4.95 | 34.3 |
| ff | 44.2 to 45.2 | 45.5 to 46.6 | 25 | -0.70 | 0.85 | -3.25 | +1.85 | 17.2 |

DIV still rises 2 to 4 ps slower than REFD, which is the likely cause of the mean of -0.7 to -1.6 ps.
A sample takes 3.0 to 3.3 transient runs on average, the probe included.
