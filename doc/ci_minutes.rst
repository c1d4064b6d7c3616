.. ==============================================================================
.. ci_minutes.rst       bench minutes of one sign-off run
.. ==============================================================================

Leajit sign-off minutes
=======================

This page is written by ``doc/ci_minutes.py`` from the run folders of one ``signoff run`` of
signoff/leajit.toml (clean clone of commit e3b0ef7, empty HOME, CI=true, 8 cores, 2026-12-23; CI's wall time was 1456 s). A run's minutes are the time from the deck or command that
signoff wrote when the run started to the last line of its log. Every run is single-threaded, so
these are simulation minutes. CI's budget is 200 minutes for every bench together and
30 for one run.

The runs took 176.8 minutes in all, and the longest was loop at tt (13.5 minutes). Each bench's runs are listed in the table below.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes, each run
     - minutes
   * - loop
     - 3
     - ff 11.4, ss 11.9, tt 13.5
     - 36.9
   * - gain
     - 6
     - ff_temp_-40 5.8, ff_temp_125 5.6, ss_temp_-40 5.4, ss_temp_125 5.7, tt_temp_-40 5.4, tt_temp_125 5.6
     - 33.4
   * - cp
     - 12
     - ff_temp_-40 3.4, ff_temp_-40_vdd_1.71 0.9, ff_temp_125 2.7, ff_temp_125_vdd_1.71 0.7, ss_temp_-40 3.1, ss_temp_-40_vdd_1.71 3.2, ss_temp_125 2.8, ss_temp_125_vdd_1.71 2.8, tt_temp_-40 3.2, tt_temp_-40_vdd_1.71 0.8, tt_temp_125 2.7, tt_temp_125_vdd_1.71 0.7
     - 27.1
   * - ring
     - 6
     - ff_temp_-40 4.4, ff_temp_125 3.8, ss_temp_-40 3.8, ss_temp_125 3.5, tt_temp_-40 4.0, tt_temp_125 4.2
     - 23.7
   * - spur
     - 2
     - ss_temp_-40 7.4, ss_temp_125 6.7
     - 14.2
   * - bbpd
     - 30
     - tt_sample_1 0.4, tt_sample_10 0.4, tt_sample_11 0.3, tt_sample_12 0.4, tt_sample_13 0.4, tt_sample_14 0.5, tt_sample_15 0.3, tt_sample_16 0.3, tt_sample_17 0.4, tt_sample_18 0.3, tt_sample_19 0.4, tt_sample_2 0.4, tt_sample_20 0.4, tt_sample_21 0.4, tt_sample_22 0.4, tt_sample_23 0.3, tt_sample_24 0.4, tt_sample_25 0.4, tt_sample_26 0.4, tt_sample_27 0.3, tt_sample_28 0.4, tt_sample_29 0.4, tt_sample_3 0.4, tt_sample_30 0.4, tt_sample_4 0.4, tt_sample_5 0.4, tt_sample_6 0.4, tt_sample_7 0.4, tt_sample_8 0.4, tt_sample_9 0.4
     - 11.4
   * - div
     - 6
     - ff_temp_-40 1.8, ff_temp_125 1.8, ss_temp_-40 1.6, ss_temp_125 1.6, tt_temp_-40 1.7, tt_temp_125 1.7
     - 10.2
   * - lf
     - 6
     - ff_temp_-40 1.2, ff_temp_125 0.9, ss_temp_-40 1.0, ss_temp_125 1.0, tt_temp_-40 1.0, tt_temp_125 0.9
     - 6.0
   * - obuf
     - 6
     - ff_temp_-40 0.7, ff_temp_125 0.7, ss_temp_-40 0.8, ss_temp_125 0.6, tt_temp_-40 0.7, tt_temp_125 0.7
     - 4.3
   * - bias
     - 6
     - ff_temp_-40 0.8, ff_temp_125 0.7, ss_temp_-40 0.7, ss_temp_125 0.7, tt_temp_-40 0.7, tt_temp_125 0.7
     - 4.2
   * - capture
     - 6
     - ff_temp_-40 0.5, ff_temp_125 0.5, ss_temp_-40 0.5, ss_temp_125 0.5, tt_temp_-40 0.5, tt_temp_125 0.5
     - 3.0
   * - dtc
     - 6
     - ff_temp_-40 0.4, ff_temp_125 0.3, ss_temp_-40 0.3, ss_temp_125 0.3, tt_temp_-40 0.4, tt_temp_125 0.3
     - 1.9
   * - pfd
     - 6
     - ff_temp_-40 0.1, ff_temp_125 0.1, ss_temp_-40 0.1, ss_temp_125 0.1, tt_temp_-40 0.1, tt_temp_125 0.1
     - 0.5
