=================
KUDAM crossings
=================

1 Runs
======

The shortest bench of each block is run outside CI at the crossings of the specification's ranges that the three
sign-off corners leave out: fast transistors hot at the lowest supply, slow transistors cold at the highest supply,
and both extreme transistor corners with the opposite passive corner. ``make crossings`` (scripts/crossings.py)
writes one configuration for each crossing under build/crossings, copied from signoff/kudam.toml with that corner
alone and no rows, runs ``signoff sim`` on each bench there, and rewrites the table of section 2. A figure outside
its row's limit is marked as missed, and a run that gave no figure is listed below the table.

2 Figures
=========

The table below gives each figure against the limit of its row.

.. table written by make crossings

The figures below come from ``make crossings`` (commit 6aaa5f0, 2026-12-22), with kudam_core and kudam_ifbuf simulated from their extracted layout and the other blocks from schematics.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure (limit)
     - ff, 85 C, 1.62 V
     - ss, -40 C, 1.98 V
     - ss, -40 C, 1.62 V, R and C low
     - ff, 85 C, 1.98 V, R and C high
   * - rx_gain.gain_hg_db (at least 2)
     - 3.53
     - 5.10
     - 3.73
     - 4.64
   * - rx_gain.step_db (4.5 to 7.5)
     - 5.45
     - 5.45
     - 5.76
     - 5.21
   * - tx_gain.gain_db (at least -4)
     - -2.04
     - 3.96
     - -3.21
     - 0.67
   * - tx_gain.gain_hl_db (at least -4)
     - -2.04
     - 3.96
     - -3.21
     - 0.67
   * - ifbuf_loop.peaking_db (at most 1)
     - 0.22
     - 0.04
     - 0.31
     - 0.03
   * - startup.settle_ns (at most 1000)
     - 591.12
     - 890.91
     - 680.67
     - 934.06

.. end of the table written by make crossings

3 Transmit gain with slow transistors and low passives
======================================================

Before the repairs of the review, the lowest transmit gain of the crossings was 1.46 dB, with slow transistors at
-40 C and 1.62 V and the low passive corner, against 2.85 dB at ss_cold with the high passive corner. A transient
of the transmit path at both passive corners, read at the baseband balun's outputs and at the pair's gates, gave
the split below (circuit of commit fa4935a).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Node, 10 MHz amplitude
     - R and C low
     - R and C high
   * - Baseband balun output, differential
     - 0.145 V
     - 0.168 V
   * - Pair a gates, differential
     - 0.131 V
     - 0.157 V
   * - Pair b gates, differential
     - 0.041 V
     - 0.051 V
   * - Transmit gain
     - 1.46 dB
     - 2.85 dB

The balun's gain is its load resistance over its degeneration resistance plus 2/gm of its input pair. At the low
passive corner both resistances fall while 2/gm of the cold slow pair does not, so the balun lost 1.3 dB. The
balun's bias string falls with the resistors too, which left its input pair with 0.13 V from drain to source. The
rest of the loss came from pair b's input through the switches below threshold of review finding R13. The
repaired circuit feeds pair b through its own capacitors, and the balun's cascode bias resistor was raised from 7.5
to 11.5 kohm, which gives the input pair 0.17 V at that crossing.

4 Transmit gain after the repairs
=================================

After the repairs the lowest transmit gain of the crossings is -3.21 dB, again with slow transistors at -40 C and
1.62 V and the low passive corner, against 2.34 dB at ss_cold. A transient of the transmit path on the schematic
(circuit of commit 6aaa5f0) at both passive corners gave the split below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Quantity (transmit, high gain)
     - R and C low
     - R and C high
   * - Baseband balun output, differential, 10 MHz
     - 0.136 V
     - 0.151 V
   * - Pair b gates, differential, 10 MHz
     - 0.078 V
     - 0.109 V
   * - Quad replica source (sr), mean
     - 1.498 V
     - 1.463 V
   * - Centre tap, mean
     - 1.442 V
     - 1.431 V
   * - X, mean
     - 0.883 V
     - 1.132 V
   * - Transmit gain (schematic)
     - -0.33 dB
     - 3.95 dB

Two effects add up. Pair b's input network is a high-pass of about 23 ns (7.5 kohm against about 3.1 pF), and with
both passives low its corner moves up, so pair b's gates get 2.9 dB less of the baseband. The quad's transmit gate
bias is set by a resistor drop of about 0.12 V under VDD, which falls with the resistors, while the tap's drop across
its MOS switch does not. The gate bias then sits 40 mV higher than the tap asks for, the conducting switches carry
the pair current with a larger drop, and X falls by 0.25 V, which takes the pair towards triode. The extracted
layout adds about 2.6 dB more at this crossing. The row still holds there, but with 0.8 dB to spare. A transmit gate
bias from a scaled copy of the tap switch, and a pair b input network of 45 ns or more, are the repairs that these
runs point to.
