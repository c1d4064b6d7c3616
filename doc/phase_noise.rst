.. ==============================================================================
.. phase_noise.rst      ring phase-noise budget, run record
.. ==============================================================================

Leajit ring phase-noise budget
==============================

1. Method
---------

The ring's phase noise at 800 MHz is estimated from its impulse sensitivity function (ISF) and the
noise of its devices, in the formulation of Hajimiri and Lee (A general theory of phase noise in
electrical oscillators, sections on phase-noise sidebands, cyclostationary noise sources and the
upconversion of 1/f noise). ngspice has no periodic noise analysis and its devices
are silent in transient, so every figure here is an estimate from simulated sensitivities and device
noise, made on the schematic with wire loads. ``make budget`` runs it at tt (27 °C) and at ss
(125 °C), and ``RING=path`` takes another ring netlist with the same stage nodes a, b and c.

The bench is the ring bench's: the bias block at the corner feeds IB and VMID, VPROP comes from the
loop filter's R_P and C_P on VMID, and CK drives the divider and the output buffer. The band and VCTRL
for 800 MHz are found as the ring bench finds them (the band nearest at VMID, then a parabola through
the three nearest points of a VCTRL sweep). Four kinds of run follow.

1. One transient of 36 charge kicks of 2 fC, 12 on each stage node, each followed by three cycles to
   settle and three to fit, at 200 time steps a cycle. A kick's phase shift is the offset between
   straight-line fits of node a's rising edges before and after it, and its phase is read against
   its own node's rising edge, so the three nodes give samples of one ISF. Four windows without a
   kick measure what the fit reads with none.
2. At 32 equally spaced bias points of one clean cycle the stage nodes and the bias lines at the
   starving gates are held by sources at their transient values. .noise of the three nodes'
   currents gives each stage device's noise current into its node, white and flicker apart. AC runs
   at the same points give each line's transconductance into each node, and each node's capacitance.
3. White sources go through the effective ISF, L = mean(Γ² S)/(2 q_max² Δω²), where the source's
   density S at each point carries its modulation by the cycle. Flicker goes through the effective
   Γ_dc, L = mean(Γ √S)²/(2 q_max² Δω²), with the sign of the ISF at each point, since a stage
   device's current into its node keeps one sign. q_max (node capacitance times swing) drops out.
4. The bias lines are taken as FM. Each line's df/dV is the sum over the nodes of mean(Γ g)/(2π q_max)
   from the ISF and the transconductances, and .noise of the weighted sum of the lines at the DC
   point (default sparse solver) gives each device's share. The tuning converters and the fixed
   lines with the bias block and the loop filter form two groups.

Stage devices are found from the netlist: every transistor reached from a stage node through
channels without crossing a supply. A gate on a stage node makes an inverter, a gate at an analog
level a starving device (and its net a bias line), and any other gate a switch.

2. Results
----------

The estimates of the ring of analog/ring.sp at 800 MHz are listed in the table below. The
architecture gives the ring −96 dBc/Hz at 1 MHz and a 1/f³ corner of at most 300 kHz.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 27 °C
     - ss, 1.71 V, 125 °C
   * - band, VCTRL
     - 12, 0.9172 V
     - 12, 1.0250 V
   * - frequency of the kick run
     - 800.22 MHz
     - 800.52 MHz
   * - L(1 MHz), estimate
     - −93.40 dBc/Hz
     - −89.28 dBc/Hz
   * - white part, flicker part
     - −99.46, −94.64 dBc/Hz
     - −93.67, −91.24 dBc/Hz
   * - 1/f³ corner, estimate
     - 3.68 MHz
     - 1.93 MHz
   * - bias lines and converters as FM
     - −107.82 dBc/Hz
     - −105.00 dBc/Hz
   * - Γ_rms, Γ_dc (q_max = C_node · swing)
     - 2.04, 0.322 (103 fF, 1.54 V)
     - 3.25, 0.471 (104 fF, 1.34 V)
   * - df/dV of nfilt, pfilt, ptun
     - 585, −606, −1057 MHz/V
     - 508, −591, −1371 MHz/V
   * - simulation minutes
     - 6.1
     - 6.4

The shares of L(1 MHz), white and flicker, are listed in the table below.

.. list-table::
   :header-rows: 1

   * - group
     - tt, white
     - tt, flicker
     - ss 125 °C, white
     - ss 125 °C, flicker
   * - inverter NMOS
     - 3.9%
     - 67.4%
     - 8.6%
     - 58.6%
   * - inverter PMOS
     - 1.7%
     - 0.2%
     - 4.1%
     - 0.3%
   * - starving devices
     - 14.3%
     - 5.5%
     - 18.2%
     - 3.4%
   * - switches (supply and bank)
     - 3.4%
     - 0.0%
     - 4.2%
     - 0.0%
   * - converters
     - 1.3%
     - 2.1%
     - 1.3%
     - 1.4%
   * - bias lines (fixed lines, bias block, loop filter)
     - 0.2%
     - 0.0%
     - 0.1%
     - 0.0%

L(f) by source group at tt is plotted in doc/phase_noise_ring.png (estimate, schematic). The bias
lines lead below about 30 kHz, under the loop's bandwidth, where their filters' 5 kHz corner no
longer holds the bias block's flicker down.

The ring misses −96 dBc/Hz by 2.6 dB at tt and by 6.7 dB at ss and 125 °C, the worst of the two
points, and its corner lies six to twelve times above 300 kHz. The three
inverter NMOS devices' flicker leads. A scratch copy of the ring with those devices at W = 12,
L = 0.3 reads −97.03 dBc/Hz at tt with its corner at 988 kHz (band 14, estimate, schematic), and
the changes that the ring's next revision can make are recorded in doc/notes/budget-ring-flicker.md.

3. Checks
---------

The checks of each run are listed in the table below, with their figures at tt.

.. list-table::
   :header-rows: 1

   * - check
     - figure at tt
   * - largest reading of a window without a kick, over the largest kick's shift
     - 0.046%
   * - RMS gap of each node's kicks from the ISF of the other nodes' kicks, over the ISF's peak
     - 4.5% (a), 4.2% (b), 3.2% (c)
   * - ISF-derived df/dV of the tuning line against the ring bench's injection (tt at −40 and 125 °C,
       other bands)
     - −1057 MHz/V at 27 °C, between −1138 (−40 °C) and −901 MHz/V (125 °C)
   * - bias lines as FM against the ring bench's bias_fm_dbc (tt at −40 and 125 °C, ring bench run on
       the same commit; ss at 125 °C from the clean-clone sign-off run)
     - −107.8 dBc/Hz at tt 27 °C, between −107.3 and −109.1 dBc/Hz; −105.00 dBc/Hz at ss 125 °C against
       −105.1 dBc/Hz

An estimate made outside the project on the first ring (Leajit design review, section 4) read
−94.0 dBc/Hz at tt and −90.7 dBc/Hz at ss and 125 °C, with the inverter NMOS flicker at 71%.

4. Runs
-------

Each run is recorded in the table below.

.. list-table::
   :header-rows: 1

   * - date
     - ring
     - points
     - result
   * - 2026-12-23
     - analog/ring.sp of commit 0d631c1, beside other design runs on a shared machine
     - tt, 27 °C and ss, 125 °C
     - both finished (``make budget``, 12.6 minutes of wall time, all of it simulation, 6.1 at tt
       and 6.4 at ss), with the figures of section 2
   * - 2026-12-23
     - a ring of the next revision (transmission-gate filter shorts, fixed-line mirrors doubled, a VMID
       port), read from its working copy with the stage devices unchanged, beside the run above
     - tt, 27 °C
     - finished in 5.9 simulation minutes: band 12 at 0.9136 V, 800.22 MHz, L(1 MHz) −93.44 dBc/Hz
       (white −99.51, flicker −94.67), corner 3.69 MHz, bias lines and converters −107.89 dBc/Hz, inverter
       NMOS flicker 67.5%, all estimates from the schematic
