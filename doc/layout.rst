=================
KUDAM layout
=================

1 Drawing
=========

The core (``kudam_core``) and the IF buffer (``kudam_ifbuf``) are drawn by the Magic Tcl scripts
``layout/kudam_core.tcl`` and ``layout/kudam_ifbuf.tcl``, which share the procedures in ``layout/kudam_draw.tcl``.
Every device is placed from the kit's generators (``nfet_01v8``, ``pfet_01v8``, ``res_high_po_0p35``,
``cap_mim_m3_1``) by one line of a device table that gives its name, generator, parameters, row and position. The
terminal nets of each device are read from its schematic, so a device whose connections change needs no edit of the
script, and a device added to the schematic needs one table line. ``make layout`` writes the .mag files under
``build/mag`` and the GDS under ``build/gds``. ``make layout-png`` redraws the plots of this document.

A cell is a stack of device rows and routing channels. Each device terminal is brought out on a metal2 bar over the
device and dropped on a metal3 stub into the channel beside its row, where each net has a metal2 track of its own.
MIM capacitor plates reach their tracks on metal4. Nets that appear in two channels are joined by metal3 spines left
of the rows. Every transistor and resistor has its own guard ring, tied to its bulk net (to VSS for the substrate),
so each pfet sits in a well of its own and the wells of different bulk nets are kept 2.5 um apart. Every port is
labelled on its metal2 track in the top cell, and YP and YN on the quad's own Y lines.

2 IF buffer
===========

2.1 Placement
-------------

The cell measures 154.6 um by 108.8 um (16,820 um\ :sup:`2`). Side P is placed above a single channel and side N
below it, each device of side N under its twin of side P. The 57 kohm
feedback resistors are drawn as two bodies in series and the 100 kohm pull-ups as four, joined by metal1 and sharing
their guard rings, which LVS merges back into one resistor each. The row order from the left is given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Position
     - Devices (side P above the channel, side N below)
   * - left
     - coupling capacitors XCP (44.5 um square) and XCN (31.5 um square)
   * - middle
     - bias resistors XRB and XRF, inverter XMN and XMP (21 fingers), start-up boost XMS
   * - right
     - start-up sense XMU, XMI, XMB, XMJ, the 100 kohm pull-up XRJ, and the shared PMOS diode XMD (side P only)

.. image:: kudam_ifbuf_layout.png
   :width: 40 %

2.2 Extracted capacitance
-------------------------

The capacitance of each node below is the sum of Magic's wiring capacitance on that net, read from
``build/extracted/kudam_ifbuf.spice`` as written by ``signoff extract layout/extraction.toml kudam_ifbuf``
(``make extract``) on 2026-12-22 at 00:27.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Node
     - Side P
     - Side N
   * - X (XP, XN), total
     - 271.2 fF
     - 271.2 fF
   * - X to VSS
     - 11.0 fF
     - 11.0 fF
   * - IF output (IFP, IFN), total
     - 62.6 fF
     - 60.0 fF

Nearly all of the X total lies across the two coupling capacitors (173 fF to the PMOS gate and 87 fF to the NMOS
gate), in parallel with their 4 pF and 2 pF, and so adds about 4 % to them. X itself sees 11 fF to VSS, and XP
against XN is 0.4 fF.

3 Core
======

3.1 Placement
-------------

The cell measures 300.5 um by 142.8 um (42,910 um\ :sup:`2`). The quad sits at the top in the middle, with the LO
networks of gp on its left (xclop, xcshp, xrgp, xshsp) and of gn on its right in mirror order. Channel A below it
carries X, the gates, the LO pins and the pair's gate nets. Under channel A hang pair b (left) and pair a (right),
with the receive switches of side P at the far left and of side N at the far right. The bias, mode and range
devices face channel B from above, and the transmit input network with the two 5 pF baseband capacitors faces it
from below.

The quad is one row of 16 units of six fingers (W 30 um each), with a dummy at each end whose terminals are all on
VDD. Its pattern is given below, and each device's centroid lies at the middle of the row. The right half repeats the
left with xq1 and xq3, and xq2 and xq4, exchanged.

::

    dummy xq1 xq2 xq3 xq4 xq4 xq3 xq2 xq1 | xq3 xq4 xq1 xq2 xq2 xq1 xq4 xq3 dummy

Pair a is a row of 24 units of four fingers in the order xap xan xan xap, six times, and pair b a row of 30 units of
five fingers, xbp xbn and then xbn xbp xbp xbn seven times, each with dummies on VSS at both ends. In all three arrays
X takes the inner strips of each unit, so that X has as few strips as the finger count allows.

3.2 Routing
-----------

Four metal2 lines run along the quad over the channel: YP at the top, XP and XN in the middle and YN at the bottom.
Each gate has one line above and one below the row, gp inside and gn outside on both sides. The layout of the quad's
lines is therefore its own mirror image about the row's axis with YP and YN (and XP and XN) exchanged, so each gate
line sees YP and YN alike. The gp lines are joined and taken down to channel A at the left end of the quad, the gn
lines at the right end. X leaves the quad by two stubs a side at mirrored points (XP at -10 um and +10 um, XN at
-12 um and +12 um).

In both pairs XP runs at the top of the body and XN at the bottom, and the gate lines follow: gap above and gan
below the inner positions of pair a, gbp above and gbn below pair b. XP thus meets gap and gbp exactly as XN meets gan
and gbn. In channel A the XP and XN tracks lie between VDD and VSS, 1 um from each and from each other.

.. image:: kudam_core_layout.png
   :width: 100 %

3.3 Extracted capacitance
-------------------------

The capacitances below are sums of Magic's wiring capacitance, read from ``build/extracted/kudam_core.spice`` as
written by ``signoff extract layout/extraction.toml kudam_core`` (``make extract``) on 2026-12-22 at 00:03. The
first table gives each node's total.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Node
     - Side P
     - Side N
   * - X (XP, XN)
     - 215.3 fF
     - 213.8 fF
   * - X to VSS and substrate
     - 90.7 fF
     - 94.7 fF
   * - Y (YP, YN)
     - 75.0 fF
     - 75.1 fF
   * - Quad gate (gp, gn)
     - 119.0 fF
     - 111.6 fF

The gate-to-Y capacitances, which set the layout's share of LO leakage, are given in the next table. The imbalance
(gp to YP less gp to YN, less gn to YP, plus gn to YN) is 0.006 fF.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Gate
     - to YP
     - to YN
   * - gp
     - 8.006 fF
     - 8.000 fF
   * - gn
     - 2.485 fF
     - 2.485 fF

Each X node stands at about 215 fF, over the 150 fF that the transmit budget allows for. About 60 fF of XP lies in
the quad, 62 fF in pair b, 33 fF in pair a and 17 fF in the receive switch, and the rest in channel A. Most of it
is the kit's own strips and contacts inside the devices (drain strips beside gate fingers and source strips), not
the routing. With this layout the transmit gain at ff_hot is 2.84 dB in the high-gain range and 2.38 dB in the
high-linearity range (``signoff sim signoff/kudam.toml tx_gain --corner ff_hot``, core and IF buffer extracted,
2026-12-21), against the limit of -4 dB.

The LO isolation of the layout alone was read with ``signoff sim signoff/kudam.toml isolation --corner tt
--samples 0`` (no mismatch, core and IF buffer extracted) on 2026-12-21: 82.0 dB in transmit and 106.7 dB in
receive, where the schematic gives 127.9 dB and 165.6 dB.

3.4 Simulated netlist
---------------------

Magic extracts every gate finger as a transistor of its own, 476 in the core against 57 in its schematic, and a
transient of the whole IP then runs about five times longer. ``make extract`` therefore extracts both cells with
``signoff extract`` and writes each parallel group of fingers back as one transistor with its total width, its
finger count and its summed junction areas (``layout/merge_fingers.py``), keeping every extracted capacitor. The
configurations simulate these merged netlists (``build/extracted/CELL_merged.spice``), and signoff checks that each
still matches its schematic and holds Magic's wiring capacitance. A merged transistor is then modelled exactly as in
its schematic, so the difference between the two is the wiring alone.

The core's row read from both netlists of the same layout is given in the following table (``signoff sim`` of
``core_gain``, 2026-12-22). The finger-by-finger netlist moves the gain at the extreme corners by about 0.45 dB in
opposite directions, which comes from the kit's models of a 5 um finger on its own against 24 fingers of one
device, not from the wiring.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Netlist
     - tt
     - ss_cold
     - ff_hot
   * - merged (57 transistors)
     - 5.95 dB, 47 s
     - 5.51 dB
     - 6.01 dB
   * - finger by finger (476 transistors)
     - 5.97 dB, 248 s
     - 5.08 dB, 238 s
     - 6.48 dB, 237 s
   * - schematic
     - 6.04 dB, 40 s
     -
     -

4 Verification
==============

Each drawn cell has its own configuration of kind analog, with the corners tt, ss_cold and ff_hot of the
specification and one row on the block alone. The results of the runs are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 26 12 12 28

   * - Configuration
     - Row
     - DRC
     - LVS
     - Row result (worst corner)
   * - ``signoff/kudam_ifbuf.toml``
     - ``ifbuf_gain``, at least -2.3 dB
     - 0 errors
     - match
     - -1.93 dB at ff_hot (-1.77 dB at tt, -1.29 dB at ss_cold)
   * - ``signoff/kudam_core.toml``
     - ``core_gain``, at least 2 dB
     - 0 errors
     - match
     - 5.51 dB at ss_cold (5.95 dB at tt, 6.01 dB at ff_hot)

The IF buffer's row is its gain from X into the two 50 ohm loads at 10 MHz, with X driven through 300 ohm, and its
bound is the budget's gain of 0.8 less the 0.4 dB of the DC blocks. The core's row is its down-conversion gain in the
high-gain range at -30 dBm, through the RF and LO balun models into the IF buffer and its loads. Both rows simulate
the merged extracted netlist of the drawn cell (section 3.4). The runs were ``signoff run -j 2
signoff/kudam_ifbuf.toml`` at 00:27 and ``signoff run -j 2 signoff/kudam_core.toml`` at 00:03 on 2026-12-22, both
ending in SIGNOFF PASS.

5 Planted fault
===============

``tests/faults/quad_unit_on_wrong_y.patch`` writes the eleventh unit of the quad pattern as xq4 where xq1 belongs,
so that unit's sources land on YN and its drains on XN. The LVS check of ``signoff/kudam_core.toml`` catches it,
because xq1 is then 90 um wide in the layout and xq4 150 um.
