.. ==============================================================================
.. ci_minutes.rst       bench minutes of one sign-off run
.. ==============================================================================

Leajit sign-off minutes
=======================

This page is written by ``doc/ci_minutes.py`` from the run folders of one ``signoff run`` of
signoff/leajit.toml (clean clone of commit 0fe2fd7, empty HOME, CI=true, 8 cores, 2026-12-23; CI's wall time was 1911 s). A run's minutes are the time from the deck or command that
signoff wrote when the run started to the last line of its log. Every run is single-threaded, so
these are simulation minutes. CI's budget is 200 minutes for every bench together and
30 for one run.

The runs took 239.2 minutes in all, and the longest was loop at tt (18.1 minutes). Each bench's runs are listed in the table below.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes, each run
     - minutes
   * - loop
     - 3
     - ff 14.7, ss 15.0, tt 18.1
     - 47.8
   * - cp
     - 12
     - ff_temp_-40 5.4, ff_temp_-40_vdd_1.71 1.9, ff_temp_125 4.1, ff_temp_125_vdd_1.71 1.7, ss_temp_-40 4.9, ss_temp_-40_vdd_1.71 4.6, ss_temp_125 4.6, ss_temp_125_vdd_1.71 4.2, tt_temp_-40 5.2, tt_temp_-40_vdd_1.71 1.9, tt_temp_125 4.5, tt_temp_125_vdd_1.71 1.7
     - 44.8
   * - ring
     - 6
     - ff_temp_-40 5.7, ff_temp_125 4.6, ss_temp_-40 4.8, ss_temp_125 4.8, tt_temp_-40 5.2, tt_temp_125 4.8
     - 29.9
   * - gain
     - 6
     - ff_temp_-40 4.8, ff_temp_125 4.7, ss_temp_-40 4.2, ss_temp_125 4.8, tt_temp_-40 4.7, tt_temp_125 4.7
     - 27.7
   * - lf
     - 6
     - ff_temp_-40 4.3, ff_temp_125 3.8, ss_temp_-40 3.9, ss_temp_125 3.7, tt_temp_-40 4.0, tt_temp_125 3.4
     - 23.2
   * - spur
     - 2
     - ss_temp_-40 9.4, ss_temp_125 8.5
     - 17.9
   * - div
     - 6
     - ff_temp_-40 2.8, ff_temp_125 3.0, ss_temp_-40 2.6, ss_temp_125 2.7, tt_temp_-40 2.8, tt_temp_125 2.7
     - 16.6
   * - bbpd
     - 30
     - tt_sample_1 0.5, tt_sample_10 0.5, tt_sample_11 0.4, tt_sample_12 0.4, tt_sample_13 0.5, tt_sample_14 0.6, tt_sample_15 0.5, tt_sample_16 0.5, tt_sample_17 0.6, tt_sample_18 0.5, tt_sample_19 0.5, tt_sample_2 0.4, tt_sample_20 0.5, tt_sample_21 0.4, tt_sample_22 0.5, tt_sample_23 0.4, tt_sample_24 0.4, tt_sample_25 0.4, tt_sample_26 0.3, tt_sample_27 0.5, tt_sample_28 0.5, tt_sample_29 0.5, tt_sample_3 0.4, tt_sample_30 0.8, tt_sample_4 0.5, tt_sample_5 0.4, tt_sample_6 0.4, tt_sample_7 0.4, tt_sample_8 0.5, tt_sample_9 0.5
     - 14.0
   * - obuf
     - 6
     - ff_temp_-40 1.1, ff_temp_125 1.0, ss_temp_-40 1.1, ss_temp_125 0.9, tt_temp_-40 0.9, tt_temp_125 0.9
     - 6.0
   * - bias
     - 6
     - ff_temp_-40 0.9, ff_temp_125 0.8, ss_temp_-40 0.8, ss_temp_125 0.8, tt_temp_-40 0.9, tt_temp_125 0.8
     - 4.8
   * - capture
     - 6
     - ff_temp_-40 0.6, ff_temp_125 0.5, ss_temp_-40 0.6, ss_temp_125 0.6, tt_temp_-40 0.6, tt_temp_125 0.6
     - 3.4
   * - dtc
     - 6
     - ff_temp_-40 0.4, ff_temp_125 0.3, ss_temp_-40 0.4, ss_temp_125 0.3, tt_temp_-40 0.6, tt_temp_125 0.4
     - 2.5
   * - pfd
     - 6
     - ff_temp_-40 0.1, ff_temp_125 0.1, ss_temp_-40 0.1, ss_temp_125 0.1, tt_temp_-40 0.1, tt_temp_125 0.1
     - 0.5
