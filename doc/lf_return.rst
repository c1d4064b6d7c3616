.. ==============================================================================
.. lf_return.rst        pump's return through R_P, run record
.. ==============================================================================

Leajit pump-return runs
=======================

1. Runs
-------

The pump steers its proportional current through R_P into VMID, which the bias block's follower
holds into its decoupling bank. ``make lf-return`` runs that path outside the sign-off, since no row
reads it: the real pump on the bias block's ISC line at code r = 5, m = 53 (17 µA nominal, the top of
the tracking range) drives a released filter of its own, loaded by the ring held stopped, with 16
alternating decisions and then five up and five down from 8.7 µs. Before the decisions a 1 µA, 20 ns
step into the same VPROP gives its time constant against VMID. Every corner is run at −40 and
125 °C unless ``LF_RETURN_POINTS`` names fewer (for example ``tt:-40 ff:-40``), one run at a time
unless ``LF_RETURN_JOBS`` is raised. Each run is recorded below, failures included.

.. list-table::
   :header-rows: 1

   * - date
     - blocks
     - points
     - result
   * - 2026-12-23
     - the blocks of commit a36606a, the ring held stopped on the pump's filter, one run at a time beside
       other design runs
     - tt and ff at −40 °C
     - both finished, in 3.0 minutes (tt) and 3.2 minutes (ff); the figures are in section 2
   * - 2026-12-23
     - the whole VPROP node at 0.1 pF (dump buffer's input pairs at a quarter, C_P plate 4.7 um
       square) and the zero capacitor on the ring's VPROP converter, two runs at once
     - tt and ss at −40 °C
     - both finished, in 2.9 minutes (tt) and 2.8 minutes (ss); the figures are in section 3

2. Figures
----------

The figures are defined in the table below.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - vmid_step_pct
     - VMID's cycle-averaged move between up and down cycles, half of it, over the cycle-averaged step
       across R_P (I_P·R_P), alternating cycles 6 to 15
   * - vmid_run_pct
     - largest cycle-averaged move of VMID from its rest level in the runs of equal decisions, over
       I_P·R_P
   * - vmid_run_end_pct
     - the same in the last cycle of each run
   * - ip_rp_mv, ip_ua
     - the step across R_P, and the pump current it gives with R_P at the corner
   * - vprop_hold_mv, vmid_hold_mv
     - mean distance of VPROP and of VMID at the end of each alternating cycle from that cycle's mean
   * - vprop_step_mv, tau_p_ns, vprop_settle_ns
     - the 1 µA step on VPROP against VMID, its 1/e decay time and its time to 1%
   * - vmid_shift_mv
     - VMID's move at the end of the 1 µA step

The figures of each run are listed in the table below (schematic with wire loads).

.. list-table::
   :header-rows: 1

   * - figure
     - tt, −40 °C
     - ff, −40 °C
   * - vmid_step_pct
     - +0.039%
     - +0.423%
   * - vmid_run_pct
     - 1.48%
     - 1.78%
   * - vmid_run_end_pct
     - 0.097%
     - 0.152%
   * - ip_rp_mv
     - 133.7
     - 100.2
   * - ip_ua
     - 13.75
     - 11.89
   * - vprop_hold_mv
     - 36.8
     - 21.1
   * - vmid_hold_mv
     - 2.43
     - 2.04
   * - vprop_step_mv
     - 9.73
     - 8.44
   * - tau_p_ns
     - 1.62
     - 1.26
   * - vprop_settle_ns
     - 7.02
     - 5.61
   * - vmid_shift_mv
     - 0.086
     - 0.081

The earlier lf bench ran the same path in its sign-off deck, 0.2 µs after the last preset was released.
The current and hold figures agree with its runs at the same points within 3% (ip_ua 13.86 and 11.97,
vmid_run_pct 1.47% and 1.84%, vprop_hold_mv 35.8 and 20.5). VMID's smaller moves differ more
(vmid_step_pct +0.044% and +0.416%, vmid_run_end_pct 0.098% and 0.095%).

The VPROP step is different. It now goes into the pump's own VPROP, which carries the pump's
proportional outputs and the ring's VPROP converter as in the loop, and tau_P reads 1.62 ns (tt) and
1.26 ns (ff) against 0.96 ns and 0.72 ns on the earlier bench's lightly loaded copy. VMID moves 0.08 mV
under the step against 1.2 and 1.8 mV there, where the step came 0.1 µs after the last preset was
released. The loaded tau_P and what it does to prop_step are in the note "lf: proportional node's
time constant under its loads".

3. Figures on the 0.1 pF node
-----------------------------

The figures of the second record are listed in the table below (schematic with wire loads).

.. list-table::
   :header-rows: 1

   * - figure
     - tt, −40 °C
     - ss, −40 °C
   * - vmid_step_pct
     - +0.139%
     - −0.122%
   * - vmid_run_pct
     - 1.41%
     - 2.10%
   * - vmid_run_end_pct
     - 0.085%
     - 0.411%
   * - ip_rp_mv
     - 144.1
     - 176.7
   * - ip_ua
     - 14.82
     - 16.22
   * - vprop_hold_mv
     - 26.0
     - 64.7
   * - vmid_hold_mv
     - 2.34
     - 2.26
   * - vprop_step_mv
     - 9.72
     - 10.88
   * - tau_p_ns
     - 0.917
     - 1.136
   * - vprop_settle_ns
     - 4.23
     - 5.26
   * - vmid_shift_mv
     - 0.085
     - 0.100

tau_P is now 0.92 ns at tt, close to the design's 1 ns. VPROP still ends each alternating cycle 26.0 mV
(tt) and 64.7 mV (ss) from the cycle's mean at this code, against about 13 and 20 mV from R_P and the
node's capacitance alone (2·I_P·R_P·tau_P/T_REF), so at the top of the tracking range the pump's
proportional current still changes within the cycle. At the calibrated codes of the gain bench VPROP's
mean step lies within 1.3% of the node's (doc/notes/gain-prop-step-node.md).
