.. ==============================================================================
.. ci_minutes.rst       bench minutes of one sign-off run
.. ==============================================================================

Leajit sign-off minutes
=======================

This page is written by ``doc/ci_minutes.py`` from the run folders of one ``signoff run`` of
signoff/leajit.toml (the clean-clone CI run of commit 77d74f9, 8 cores, 2557 s of wall time). A run's minutes are the time from the deck or command that
signoff wrote when the run started to the last line of its log. Every run is single-threaded, so
these are simulation minutes. CI's budget is 200 minutes for every bench together and
30 for one run.

The runs took 303.5 minutes in all, and the longest was loop at tt (25.9 minutes). Each bench's runs are listed in the table below.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes, each run
     - minutes
   * - loop
     - 3
     - ff 17.8, ss 17.9, tt 25.9
     - 61.6
   * - ring
     - 6
     - ff_temp_-40 9.5, ff_temp_125 8.8, ss_temp_-40 8.8, ss_temp_125 8.1, tt_temp_-40 8.9, tt_temp_125 8.5
     - 52.5
   * - gain
     - 6
     - ff_temp_-40 8.9, ff_temp_125 8.5, ss_temp_-40 8.8, ss_temp_125 8.4, tt_temp_-40 8.6, tt_temp_125 9.1
     - 52.3
   * - cp
     - 12
     - ff_temp_-40 4.4, ff_temp_-40_vdd_1.71 1.1, ff_temp_125 3.5, ff_temp_125_vdd_1.71 0.9, ss_temp_-40 4.3, ss_temp_-40_vdd_1.71 4.1, ss_temp_125 3.6, ss_temp_125_vdd_1.71 3.6, tt_temp_-40 4.2, tt_temp_-40_vdd_1.71 1.2, tt_temp_125 3.6, tt_temp_125_vdd_1.71 0.9
     - 35.4
   * - div
     - 6
     - ff_temp_-40 5.2, ff_temp_125 4.5, ss_temp_-40 4.5, ss_temp_125 3.8, tt_temp_-40 4.3, tt_temp_125 4.0
     - 26.4
   * - spur
     - 2
     - ss_temp_-40 13.1, ss_temp_125 11.7
     - 24.8
   * - bbpd
     - 30
     - tt_sample_1 0.7, tt_sample_10 0.8, tt_sample_11 0.8, tt_sample_12 0.8, tt_sample_13 0.8, tt_sample_14 0.5, tt_sample_15 0.6, tt_sample_16 0.7, tt_sample_17 0.7, tt_sample_18 0.6, tt_sample_19 0.8, tt_sample_2 0.7, tt_sample_20 0.7, tt_sample_21 0.7, tt_sample_22 0.7, tt_sample_23 0.6, tt_sample_24 0.7, tt_sample_25 0.6, tt_sample_26 0.6, tt_sample_27 0.5, tt_sample_28 0.6, tt_sample_29 0.7, tt_sample_3 0.7, tt_sample_30 0.7, tt_sample_4 0.9, tt_sample_5 1.1, tt_sample_6 0.9, tt_sample_7 0.9, tt_sample_8 0.7, tt_sample_9 0.7
     - 21.7
   * - obuf
     - 6
     - ff_temp_-40 1.2, ff_temp_125 1.4, ss_temp_-40 1.4, ss_temp_125 1.2, tt_temp_-40 1.4, tt_temp_125 1.5
     - 8.2
   * - lf
     - 6
     - ff_temp_-40 1.4, ff_temp_125 1.1, ss_temp_-40 1.4, ss_temp_125 1.2, tt_temp_-40 1.3, tt_temp_125 1.1
     - 7.5
   * - bias
     - 6
     - ff_temp_-40 1.0, ff_temp_125 0.9, ss_temp_-40 0.9, ss_temp_125 1.0, tt_temp_-40 1.0, tt_temp_125 0.8
     - 5.5
   * - capture
     - 6
     - ff_temp_-40 0.7, ff_temp_125 0.6, ss_temp_-40 0.6, ss_temp_125 0.6, tt_temp_-40 0.6, tt_temp_125 0.7
     - 4.0
   * - dtc
     - 6
     - ff_temp_-40 0.4, ff_temp_125 0.3, ss_temp_-40 0.4, ss_temp_125 0.3, tt_temp_-40 0.4, tt_temp_125 0.3
     - 2.2
   * - pfd
     - 6
     - ff_temp_-40 0.1, ff_temp_125 0.1, ss_temp_-40 0.1, ss_temp_125 0.2, tt_temp_-40 0.1, tt_temp_125 0.1
     - 0.8
   * - logic
     - 1
     - tt 0.7
     - 0.7
