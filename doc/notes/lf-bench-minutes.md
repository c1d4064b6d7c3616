# lf: bench minutes

## 1. Where the time went

The lf testbench took 3.1 to 3.8 minutes a point in its design runs (20.6 in all, `signoff sim -j 1`
at every corner at −40 and 125 °C, schematic) and 23.2 in the clean-clone sign-off run. Most of it
went to the pump-return run in the same deck: the real pump on the bias block's ISC line steering
17 µA into a filter of its own, which costs about 20 s of simulation a microsecond over the deck's
9.24 µs, and the 1 µA step into VPROP with its 100 ps time marks. No row reads the figures of either.
The return's share of the loop gain is held by prop_step in the gain bench.

## 2. What was changed

The pump-return run and the VPROP step now run outside sign-off (`make lf-return`, section 1 of
"Leajit pump-return runs" in doc/). The sign-off deck keeps what lf_preset_settle and lf_leakage read:
the three presets with their settling, and the three released copies for leakage. It stops at 8.5 µs,
where the last preset ends.

The filter is now loaded as in the loop. The old deck loaded VCTRL with one 20 µm by 1 µm gate, a
tenth of the ring's converter (400 µm by 0.5 µm), so the ring itself is now in the deck, taken from the
netlist and held stopped, since its converters draw their current with EN low too. The pump adds
77 s a point (2.27 minutes against 0.98 at tt, −40 °C), so only its input gates are in the deck, as
kit devices of the sizes in the pump's schematic: the matching pair and the dump buffer on VINT, and
the proportional buffer on VPROP. They must follow the pump when its input stages change.

## 3. Figures and minutes

Every row kept its worst point and its pass. The heavier VCTRL load lengthens each preset's settling
by 0.005 to 0.014 µs, and the leakage reads the same within 0.2%. The figures and minutes of each point
are listed in the table below (lf bench, `signoff sim -j 1`, schematic; old deck at commit a36606a, new
deck as committed, each point run alone in its worker beside other design runs).

| corner | temp (°C) | settle_us old | settle_us new | leak_pa old | leak_pa new | minutes old | minutes new |
|---|---|---|---|---|---|---|---|
| tt | −40 | 1.228 | 1.241 | 7.38 | 7.37 | 3.36 | 1.06 |
| tt | 125 | 1.304 | 1.316 | 370.5 | 370.5 | 3.14 | 0.99 |
| ss | −40 | 1.753 | 1.767 | 6.68 | 6.67 | 3.42 | 1.10 |
| ss | 125 | 1.628 | 1.641 | 370.0 | 370.0 | 3.47 | 1.04 |
| ff | −40 | 0.929 | 0.939 | 7.62 | 7.63 | 3.80 | 1.23 |
| ff | 125 | 1.005 | 1.015 | 370.8 | 370.8 | 3.40 | 0.96 |

The six points took 6.4 minutes against 20.6. KLU was tried on the new deck and rejected, since the
same point took 101 s with it against 61 s without (ss, −40 °C, two runs of each).
