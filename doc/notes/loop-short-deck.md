# Loop bench: the whole deck at tt took an hour from the 1 ns step

The whole transistor deck at tt ran 300 reference cycles from the 1 ns phase step, 52 minutes of main
run and 10 minutes of preparatory runs (three short runs of the whole deck, 220 ns each, and a pump
measurement), while CI allows no run over 30 minutes. The deck cannot run faster per cycle: its largest
step of 25 ps gives the ring 50 steps a cycle, and it takes 822 steps a reference cycle.

At tt the bench now starts the whole deck with the divider 150 ps late. In its trial run (80 tracked
cycles, code (2, 54), DT = 4) the error entered the 50 ps window after 28 cycles and the run ended with
52 locked cycles, so 76 tracked cycles are run. The preparatory runs were cut as well: one short run
of the whole deck (REF from 40 ns, five cycles, the divider released at 20 ns) trims VCTRL by one step
along the tangent kappa and moves the divider's edge by the same change, in place of up to five runs
that each re-placed REF, and the pump code is the nominal nearest the target, as the logic picks it,
with no pump run. In that trial the short run read 799.769 MHz at the ring-alone VCTRL (-289 ppm), and
the main run started 138.6 ps from REFD with the dither taken out.

The sign-off run of the bench at tt (76 tracked cycles, code (2, 54), DT = 4, schematic) started
139.6 ps from lock, settled in 28 cycles and ended with 48 locked cycles, at 2.576 mW. With the machine
loaded (load average 4 to 15 on 8 cores) it took 25.3 minutes: 8.5 minutes of preparatory runs at
23.7 s a 1000 steps and 16.8 minutes of main run at 15.2 s a 1000 steps. At the 12.4 s a 1000 steps of
the earlier reference run it would take about 18 minutes, of which the main run is 13.4, so the bench
fits 15 minutes only on a lightly loaded machine. A faster deck per step is still needed for that.
