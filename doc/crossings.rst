=================
KUDAM crossings
=================

1 Runs
======

The shortest bench of each block was run once, outside CI, at crossings of the specification's ranges that the three
sign-off corners do not cover. Supply crossings were run with ``signoff sim signoff/kudam.toml BENCH --corner C
--at vdd=V``. The passive crossings were run with the same command on a copy of the configuration whose ss_cold and
ff_hot corners take the opposite passive corner (slow transistors with low resistance and capacitance, fast
transistors with high). All runs are of the schematic on 2026-12-21, and none of them is part of CI.

2 Figures
=========

The table below lists each figure with the limit of its row. Every run met its row, so no case was added to the
configuration.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure (limit)
     - ff, 85 C, 1.62 V
     - ss, -40 C, 1.98 V
     - ss, -40 C, 1.62 V, R and C low
     - ff, 85 C, 1.98 V, R and C high
   * - rx_gain.gain_hg_db (at least 2)
     - 4.81
     - 7.05
     - 6.20
     - 5.74
   * - rx_gain.step_db (4.5 to 7.5)
     - 6.20
     - 6.76
     - 6.07
     - 6.60
   * - tx_gain.gain_db (at least -4)
     - 2.79
     - 3.94
     - 1.46
     - 4.88
   * - tx_gain.gain_hl_db (at least -4)
     - 2.02
     - 6.22
     - 3.87
     - 3.92
   * - ifbuf_loop.peaking_db (at most 1)
     - 0.17
     - 0.03
     - 0.23
     - 0.02
   * - startup.settle_ns (at most 1000)
     - 642
     - 846
     - 675
     - 898

The lowest transmit gain, 1.46 dB, comes with slow transistors and low passive values. Its cause was not analysed.
