.. ==============================================================================
.. loop_timing.rst      closed-loop deck run time
.. ==============================================================================

Closed-loop deck run time
=========================

1. Cost of the deck
-------------------

The loop bench runs the whole transistor deck (every analog block of analog/pll.sp, schematic with wire
loads) at one corner. The deck of the second revision has the switched-capacitor bias, the two-path
pump with its filter and the five-bit DTC. Its largest time step is 25 ps, 50 steps a cycle at 800 MHz,
so ngspice takes about 822 steps a reference cycle at every corner, as the first deck did. REF carries
10 ps rms of seeded Gaussian edge jitter (seed 20261222 at seed 1, printed by the bench), and ICP and DT
are held for the whole run.

The figures below come from ``signoff sim`` of the loop bench at tt and at ff, run side by side on the
8-core machine while five to eight other simulations of the project ran beside them (load average 5.5
to 9.2). The blocks were the bias, pump, filter and DTC of the second revision as first handed over
(schematic with wire loads).

=============================================  ==============  ==========================================
figure                                         value           run
=============================================  ==============  ==========================================
steps a reference cycle                        822             short trim runs, tt and ff
seconds a 1000 steps, short trim runs          9.0 to 11.9     short trim runs, tt and ff
seconds a 1000 steps, main run                 12.4            main run at tt, 251666 steps
main run, 300 cycles                           52.1 min        main run at tt
preparatory runs                               10.1 min        tt
whole bench                                    62.4 min        tt
=============================================  ==============  ==========================================

The whole bench at tt took 62.4 minutes, over the 45 minutes that CI can give it. At 8.3 s a 1000 steps,
the speed of the first deck's full run with four to seven simulations beside it, the main run would take
35 minutes and the bench about 43 minutes, but that speed was not reached here. The main run cannot be
shortened much, because the transistor loop settled in 266 cycles at tt (section 5) and the lock rows
ask for 20 cycles after that.

2. Run length
-------------

The main run is 300 reference cycles (6.0 us). The discrete-time two-path loop (``python3
model/bbloop.py``, 20 seeds, integral current into C1 and proportional current through R_P and C_P)
settles the 1 ns step within the cycles given in the table below, with the true dt, the tangent kappa,
the logic's kappa chord and the proportional current that the loop bench measured at each corner.

=======  ========  ===========  ===========  ==============  ==============  ==============
corner   DT        true dt      kappa        I_P             median cycles   largest cycles
=======  ========  ===========  ===========  ==============  ==============  ==============
tt       4         9.13 ps      0.461/V      2.18 uA         236             243
ff       6         9.93 ps      0.319/V      3.35 uA         224             231
=======  ========  ===========  ===========  ==============  ==============  ==============

The transistor loop settled 13% later than the model's median at tt (266 cycles) and 16% later at ff
(259 cycles). Its results at each corner are in section 5.

3. Preparatory runs
-------------------

Before the main run the bench reads the preset levels of the bias block, finds the band as the logic's
band search does (a binary search and the nearer neighbour, five windows at most), measures the logic's
kappa chord between VLO and VHI and the tangent at the operating point on the ring alone, settles the
bias block's switched-capacitor line, trims VCTRL on the whole deck with the tracking paths idle (ACQ
high), and measures the pump. The time of each step at tt is given in the table below.

=============================================  ==============  ==========================================
step                                           time            note
=============================================  ==============  ==========================================
preset levels                                  1 s             operating point of the bias block
band search                                    36 s            ring alone, 90 ns a band, four bands
kappa chord and VCTRL estimate                 35 s            ring alone, 100 ns each at VLO, VMID, VHI
tangent kappa                                  23 s            ring alone, 100 ns each at +-10 mV
bias block settled                             98 s            bias and pump, 1.5 us with REF running
trim, DT and REF placement on the whole deck   6.0 min         three short runs of 220 ns
pump current                                   55 s            bias and pump, five to seven codes a run
=============================================  ==============  ==========================================

The switched-capacitor line takes about 1.5 us to settle from power-up, which would be 75 cycles of
the whole deck. The bias block's own nodes are therefore read from the short run of bias and pump just
before a REF edge, and every run of the whole deck starts from them with REF running from its first
cycle. The first short run places REF at 100 ns and finds the divider's edges, the second places it as
the main run will, with VCTRL trimmed and DT settled, and a third is needed when the second moved
either. The logic's DT choice starts from the table step nearest 10 ps and moves only when x leaves 0.6
to 1.4.

The runs of section 5 measured five to seven codes in one run of bias and pump, 120 ns a code. The
pump's range and mantissa lines take microseconds to follow a change of code, so neighbouring codes read
0.3% to 0.6% apart where they are 1.9% apart, and a code read again at the end of the run read 2.7% to
3.1% higher than at its start. The bench now holds one code from the start of a run of 1.2 us under
alternating decisions and reads the last ten pairs of cycles. Its first code is the nominal nearest the
target, and the next is the one that the measured ratio to nominal puts nearest it, until that code has
been measured. From the same settled bias block it chose (2, 54) at tt, 2.168 uA against a target of
2.170 uA, and (3, 54) at ff, 3.616 uA against 3.621 uA, after (3, 45) read 3.007 uA, 0.835 of its
nominal current. Its last ten pairs still moved by -1.5% at tt and -1.0% at ff against the ten before,
so the pump's currents settle over microseconds from its operating point. By the ratios to nominal of
these runs, the codes of section 5 gave about 2% under the target at tt and 11% under it at ff. A run of
1.2 us takes about 70 s at tt on the loaded machine.

4. CI wall time
---------------

signoff starts the runs in the order of the rows, and the locked rows of the specification come before
the project's own. The loop rows (lock_tt, lock_corners, power) follow pd_offset, dtc_small, dtc_large and
divide_ratio there, so the three loop runs start behind the bbpd, dtc, ring and div runs whatever the
order of the benches in signoff/leajit.toml. ``.ci/run`` runs signoff with as many workers as the
machine has cores.

The clean-clone run of ``.ci/run`` with the first deck (8 cores, empty HOME) took 3765 s. Set-up and
tests took under a minute, the loop runs started about 17 minutes in, and each then took about 45
minutes with a core of its own. The second deck has not been run in CI yet. The bench's time-out in
signoff/leajit.toml (``minutes``) is 100 minutes.

5. Corner runs
--------------

``make loop-corners`` runs the whole transistor deck at tt, ss and ff, each through ``signoff sim`` into
its own folder (``make -j3 loop-corners`` runs them side by side), and keeps each log in
build/loop-corners. It runs outside CI. The results of the second deck are given in the table below
(schematic with wire loads, loop bench, DT = 4 at tt and 6 at ff). Cycles to lock is the reference cycle after which every phase
error stays within 50 ps.

=======  ============  ==============  ===============  ============  ==========  ============
corner   code (r, m)   cycles to lock  locked cycles    power         main run    whole bench
=======  ============  ==============  ===============  ============  ==========  ============
tt       (2, 53)       266             34               2.58 mW       52.1 min    62.4 min
ss       not run       not run         not run          not run       not run     not run
ff       (3, 48)       259             41               3.89 mW       54.3 min    62.9 min
=======  ============  ==============  ===============  ============  ==========  ============

Both runs chose their pump code with the earlier measurement of section 3. The locked cycles are those
at the end of the 300-cycle run. Over them the detector's error was -8.6 ps mean and 18.3 ps rms at tt,
and 3.4 ps mean and 16.1 ps rms at ff, and the dither step read from the main run was 9.31 ps at tt and
9.90 ps at ff. Power is the supply's mean over the last 2 us. The ss corner was not run with the second
deck, because only two runs could share the machine at a time.
