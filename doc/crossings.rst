.. ==============================================================================
.. crossings.rst        block benches at the crossings of the corner ranges
.. ==============================================================================

Crossings of the corner ranges
==============================

1. Corners
----------

The sign-off corners pair slow transistors with low supply, cold and high passives, and fast transistors
with high supply, hot and low passives. The ranges of the specification allow other combinations, and
three of them are run once outside CI with the shortest bench of each block. The crossing corners are
listed in the table below.

==================  =======  =======  ======  ===========  ============
corner              process  VDD      temp    res_high_po  cap_mim_m3_1
==================  =======  =======  ======  ===========  ============
ff_low_supply       ff       1.71 V   125 C   low          low
ss_low_passives     ss       1.71 V   -40 C   low          low
ff_high_passives    ff       1.89 V   125 C   high         high
==================  =======  =======  ======  ===========  ============

2. Runs
-------

``make crossings`` runs ``crossings/run.py``, which calls ``signoff sim`` on ``crossings/leajit.toml`` for
each bench at each crossing corner. The configuration is kept outside ``signoff/`` because CI runs every
configuration there, and it does not include the locked limits, since those would add their own tt, ss
and ff corners. It repeats the block rows that these benches bear on without their temperature sweeps,
because each crossing fixes its own temperature. The script gives each corner its own copy of the
configuration under ``build/crossings/``, so that ``--jobs 2`` can run two corners of one bench at once
without sharing a run folder. It keeps each run's output, signoff's table and the simulator logs under
``build/crossings/BENCH/CORNER/``, and it exits non-zero when a run fails or misses a row. The ring and
div benches run last, on the finished ring.

3. Results
----------

Every figure below comes from the schematic with wire loads, from ``python3 crossings/run.py``, and
the bias current of each bench comes from the bias block at the same corner. The figures against
the rows are given in the table below.

======  ======================  ==============  =============  ===============  ================  ===========
block   row                     limit           ff_low_supply  ss_low_passives  ff_high_passives  status
======  ======================  ==============  =============  ===============  ================  ===========
bias    bias_startup            <= 1 us         0.095 us       0.118 us         0.077 us          met
lf      lf_preset_settle        <= 2 us         1.05 us        1.15 us          1.80 us           met
lf      lf_leakage              <= 700 pA       371 pA         7.8 pA           371 pA            met
pfd     pfd_dead_zone           >= 150 ps       392 ps         527 ps           336 ps            met
obuf    obuf_edge               <= 150 ps       56.0 ps        73.0 ps          50.7 ps           met
dtc     dtc_small               <= 4 ps         1.67 ps        2.07 ps          2.93 ps           met
dtc     dtc_large               >= 32 ps        26.0 ps        33.6 ps          46.2 ps           missed
bbpd    pd_offset               +-15 ps         -0.005 ps      +0.005 ps        -0.005 ps         met
div     divide_ratio            0 errors        0              0                0                 met
ring    range_low               <= 400 MHz      254 MHz        164 MHz          no figure         met where run
ring    range_high              >= 800 MHz      2235 MHz       1553 MHz         no figure         met where run
ring    band_overlap            >= 10%          36.5%          31.2%            no figure         met where run
ring    range_low_schematic     <= 330 MHz      254 MHz        --               no figure         met where run
ring    range_high_schematic    >= 1200 MHz     --             1553 MHz         no figure         met where run
ring    ring_bias_noise         <= -102 dBc/Hz  -110.9 dBc/Hz  -107.4 dBc/Hz    no figure         met where run
ring    ring_kappa              0.3 to 0.62 /V  0.360 /V       0.510 /V         no figure         met where run
ring    ring_kappa_p_ratio      0.0194 to       0.01975        0.01957          no figure         met where run
                                0.0206
ring    ring_kappa_p_linearity  <= 10%          9.6%           20.8%            no figure         missed
======  ======================  ==============  =============  ===============  ================  ===========

A dash marks a row that holds only at the other kind of crossing. The div bench clocks the divider
with the ring's fastest band at VCTRL = 1.3 V, which ran at 2236 MHz, 1554 MHz and 2167 MHz at the three
crossings. The ring bench stops at ff_high_passives before it prints a figure, as section 4 describes,
so the ring rows there are not measured.

The bbpd figure is the offset of the nominal detector, with no mismatch sample. The cp bench has no
row of its own in this configuration. Three of its printed figures are given in the table below, under
the names that the bench prints.

================  =============  ===============  ================
cp figure         ff_low_supply  ss_low_passives  ff_high_passives
================  =============  ===============  ================
mismatch_pct      0.57%          0.83%            0.70%
low_i_min_na      5.80 nA        3.92 nA          4.14 nA
low_code_err_pct  0.27%          0.14%            0.32%
================  =============  ===============  ================

4. Misses
---------

The misses at the crossings are listed below.

1. The dither's largest step misses dtc_large at ff_low_supply with 26.0 ps against 32 ps. The cause is
   the one that makes it miss at the ff sign-off corner (23.2 ps at -40 C), which is listed as pending.
   The step is an absolute R·C, and fast transistors with low passives give the shortest one.
2. At ff_high_passives the ring stops oscillating in band 13 when the tuning sweep reaches
   VCTRL = 1.3 V. CK runs at about 1.7 GHz at 1.2 V, its last cycle after the step is at 2.1 GHz, and
   the stage nodes then settle together at 0.91 V (CK at 0.06 V) for the rest of the window. Bands 12
   and 14 run through the whole sweep, and band 15 runs at 1.3 V in the div bench at the same crossing.
   The ring bench therefore fails there, and the ring's rows have no figure at that crossing. Shorter
   runs traced the stop to the resistance of band 13's bank switch, and widening the bank switches
   is the proposed fix, which is not yet in the ring (design note "Ring: band 13 stops at the top of
   the control range at ff with high passives").
3. The incremental κ_P over VPROP = VMID ± 200 mV deviates by 20.8% from its value at VMID at
   ss_low_passives, against 10% in ring_kappa_p_linearity. The fast crossing gives 9.6%.
