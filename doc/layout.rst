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
script. A schematic instance with no table line stops the script. ``make layout`` writes the .mag files under
``build/mag`` and the GDS under ``build/gds``, and ``make layout-png`` redraws the plots of this document.

A cell is a stack of device rows and routing channels. Each device terminal is brought out on a metal2 bar over the
device and dropped on a metal3 stub into the channel beside its row, where each net has a metal2 track of its own.
MIM capacitor plates reach their tracks on metal4. Nets that appear in two channels are joined by metal3 spines left
of the rows. Every transistor and resistor has its own guard ring, tied to its bulk net (to VSS for the substrate),
so each pfet sits in a well of its own and the wells of different bulk nets are kept 2.5 um apart. Resistors longer
than about 40 um are drawn as bodies in series that share their guard rings and are joined by metal1; LVS merges them
back into one resistor. Every port is labelled on its metal2 track in the top cell, and YP and YN on the quad's own Y
lines.

2 IF buffer
===========

2.1 Placement
-------------

The cell measures 273.5 um by 112.8 um (30,850 um\ :sup:`2`, GDS of commit 415bda4). Side P is placed above a single channel and side N
below it, each device of side N under its twin of side P. The row order from the left is given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Position
     - Devices (side P above the channel, side N below)
   * - left
     - coupling capacitors XCP (44.5 um square) and XCN (31.5 um square)
   * - middle
     - bias resistors XRB and XRF (two bodies), inverter XMN and XMP (21 fingers), start-up boost XMS
   * - right
     - start-up sense XMU, XMI, XMB, XMJ, the 100 kohm pull-up XRJ (four bodies), the capacitors XCK and XCJ, and
       the shared PMOS diode XMD (above) and its capacitor XCD (below)
   * - far right
     - transmit clamp XMC (16 fingers), the 5 kohm series resistor XRS, the diode switch XMDP or XMDN (standard
       NMOS, W 8 um) and the PMOS gate hold XMGP or XMGN (standard NMOS, W 32 um in eight fingers), and below them
       the clamp gate's resistor XRCG, its fast-fall device XMRG and its capacitor XCCG

Since commit 2a5cb50 the buffer holds no low-Vt device. The feedback switches XMFP and XMFN and the PRECHARGE_B port
and track are gone, and the PMOS gate holds are twice as wide as their low-Vt predecessors.

.. image:: kudam_ifbuf_layout.png
   :width: 50 %

2.2 Extracted capacitance
-------------------------

The capacitance of each node below is the sum of Magic's wiring capacitance on that net, read from
``build/extracted/kudam_ifbuf.spice`` as written by ``signoff extract layout/extraction.toml kudam_ifbuf``
(``make extract``) on the layout of commit 8c834a8, 2026-12-22.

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
     - 61.9 fF
     - 60.0 fF

Nearly all of the X total lies across the two coupling capacitors (173 fF to the PMOS gate and 87 fF to the NMOS
gate), in parallel with their 4 pF and 2 pF, and so adds about 4 % to them. X itself sees 11 fF to VSS, and XP
against XN is 0.4 fF.

3 Core
======

3.1 Placement
-------------

The cell measures 514.7 um by 221.5 um (113,992 um\ :sup:`2`, GDS of commit 1e544b4). The devices added for the
transmit edges lengthen the middle row to the right. The quad sits at the top in the middle, with the LO network of
gp on its left (xclop, xcshp, xrshp, xrgp) and that of gn on its right in mirror order. Channel A below it carries X,
the gates, the LO pins and the pair's gate nets. Under channel A hang pair b (left of the middle) and pair a
(right), with the divider switch xshs between them and the receive switches of side P at the far left and of side N
at the far right, each followed outwards by the four switches of its PMOS half's well: the X switch xwpx and its
series switch xwps, which SETTLE opens, the VDD switch xwpv and the wide VDD switch xwpvs, which SETTLE_B closes
(xwnx, xwns, xwnv and xwnvs on side N). The well nets wxp and wxn share one track of channel A, wxp left and wxn
right of the middle, and the nodes between the series switches (wpm, wnm) another. The bias, mode and range devices
with the two 5 pF transmit capacitors face channel B from above, with the middle-node holds xhmp and xhmn (W 2 um)
beside xsmp and xsmn. The baseband input network with its 10 pF and 3.5 pF capacitors faces channel B from below.
In that row each side's input switch (xtapp, xtanp, standard PMOS of W 16 um) sits with its two well switches and
its 0.1 pF well capacitor (xwtpg, xwtpv and xcwtp on side P), and beside them the replica hold of that side's
coupler plate (xhsp, xhdp, xhgp and xhup on side P, xhsn, xhdn, xhgn and xhun on side N). The hold's local
inverters (xhin and xhip, xhbn and xhbp, xhcn and xhcp) and the four 0.1 pF capacitors of settle_d and hold_d sit
between side P's hold and the baseband capacitors. Since commit 2a5cb50 the core holds no low-Vt device: the low-Vt
gate holds xhtp, xhtpn, xhtn and xhtnn and the ITX finger xtxa2 are gone.

The quad is one row of 16 units of six fingers (W 30 um each), with a dummy at each end whose terminals are all on
VDD. Its pattern is given below, and each device's centroid lies at the middle of the row. The right half repeats the
left with xq1 and xq3, and xq2 and xq4, exchanged.

::

    dummy xq1 xq2 xq3 xq4 xq4 xq3 xq2 xq1 | xq3 xq4 xq1 xq2 xq2 xq1 xq4 xq3 dummy

Pair a is a row of 12 units of four fingers in the order xap xan xan xap, three times, so that both devices share
one centroid. Pair b (43 fingers a device) is a row of five eight-finger units a device that alternate, xbp xbn, with
a three-finger unit at each end (xbp on the left, xbn on the right), so that the row is its own mirror image with
xbp and xbn exchanged. Both pairs have dummies on VSS at their ends. In all three arrays X takes the inner strips of
each unit, so that X has as few strips as the finger count allows.

3.2 Routing
-----------

Four metal2 lines run along the quad over the channel: YP at the top, XP and XN in the middle and YN at the bottom.
Each gate has one line above and one below the row, gp inside and gn outside on both sides. The layout of the quad's
lines is therefore its own mirror image about the row's axis with YP and YN (and XP and XN) exchanged, so each gate
line sees YP and YN alike. The gp lines are joined and taken down to channel A at the left end of the quad, the gn
lines at the right end. X leaves the quad by two stubs a side at mirrored points (XP at -10 um and +10 um, XN at
-12 um and +12 um).

In both pairs XP runs at the top of the body and XN at the bottom, and the gate lines follow: gap above and gan below
pair a, gbp above and gbn below pair b. XP thus meets gap and gbp exactly as XN meets gan and gbn. In channel A the XP
and XN tracks lie between VDD and VSS, 1 um from each and from each other. The spines that carry the pair's gates
between the channels are ordered VDD, gap, gan, VSS, gbp, gbn, mb, mt, so that each gate runs beside its twin and a
quiet line.

.. image:: kudam_core_layout.png
   :width: 100 %

3.3 Extracted capacitance
-------------------------

The capacitances below are sums of Magic's wiring capacitance, read from ``build/extracted/kudam_core.spice`` as
written by ``signoff extract layout/extraction.toml kudam_core`` (``make extract``) on the layout of commit
e46bc51. The first table gives each node's total.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Node
     - Side P
     - Side N
   * - X (XP, XN)
     - 189.7 fF
     - 186.5 fF
   * - X to VSS and substrate
     - 54.5 fF
     - 58.0 fF
   * - Y (YP, YN)
     - 75.0 fF
     - 75.1 fF
   * - Quad gate (gp, gn)
     - 126.0 fF
     - 116.1 fF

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

Each X node stands at about 188 fF, over the 150 fF that the transmit budget allows for. It stood at about 192 fF
while the receive switch's PMOS well was on X, and that well (wxp, wxn) now carries 25.9 and 24.2 fF, 12 fF of it
to the substrate. Removing each array from a
copy of the layout shows roughly where it sits: about a quarter each in the quad and in pair b, a tenth in pair a, a
sixth in the receive switch, and a fifth in channel A and the stubs. Most of the share of the devices is the kit's own
strips and contacts (drain strips beside gate fingers and source strips), not the routing. The layout costs 1.0 dB of
transmit gain at ff_hot: -0.80 dB with the core and the IF buffer extracted against 0.20 dB on the schematic
(``signoff sim signoff/kudam.toml tx_gain --corner ff_hot``, with and without ``--schematic``, 2026-12-22), against a
budget of -2 dB and a limit of -4 dB.

The LO isolation of the layout alone was read with ``signoff sim signoff/kudam.toml isolation --corner tt --samples
0`` (no mismatch, core and IF buffer extracted) on 2026-12-22: 86.3 dB in transmit and 98.7 dB in receive, where the
schematic gives 124.6 dB and 170.3 dB.

3.4 Simulated netlist
---------------------

Magic extracts every gate finger as a transistor of its own, 424 in the core against 75 in its schematic (layout
of commit 415bda4), and a transient of the whole IP then runs about four times longer. ``make extract`` therefore extracts both cells with
``signoff extract`` and writes each parallel group of fingers back as one transistor with its total width, its
finger count and its summed junction areas (``layout/merge_fingers.py``), keeping every extracted capacitor. The
configurations simulate these merged netlists (``build/extracted/CELL_merged.spice``), and signoff checks that each
still matches its schematic and holds Magic's wiring capacitance. A merged transistor is modelled exactly as in its
schematic, so the difference between the two is the wiring alone.

The core's row read from both netlists of the same layout is given in the following table (``signoff sim`` of
``core_gain``, 2026-12-22, on the layout of that day). The two agree within 0.05 dB at tt and ff_hot. At ss_cold the finger-by-finger netlist
reads 0.18 dB lower, which comes from the kit's models of one finger on its own against many fingers of one device,
not from the wiring.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Netlist
     - tt
     - ss_cold
     - ff_hot
   * - merged (44 transistors), 48 s at tt
     - 4.76 dB
     - 3.90 dB
     - 4.93 dB
   * - finger by finger (378 transistors), 210 s at tt
     - 4.78 dB
     - 3.72 dB
     - 4.98 dB
   * - schematic, 40 s at tt
     - 4.85 dB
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
     - -2.10 dB at ff_hot (-1.90 dB at tt, -1.39 dB at ss_cold)
   * - ``signoff/kudam_core.toml``
     - ``core_gain``, at least 2 dB
     - 0 errors
     - match
     - 3.56 dB at ss_cold (4.65 dB at tt, 4.75 dB at ff_hot)

The IF buffer's row is its gain from X into the two 50 ohm loads at 10 MHz, with X driven through 300 ohm, and its
bound is the budget's gain of 0.8 less the 0.4 dB of the DC blocks. The core's row is its down-conversion gain in the
high-gain range at -30 dBm, through the RF and LO balun models into the IF buffer and its loads. Both rows simulate
the merged extracted netlist of the drawn cell (section 3.4). The figures are those of ``signoff run
signoff/kudam_ifbuf.toml`` and ``signoff run signoff/kudam_core.toml`` on commit 415bda4, both ending in SIGNOFF
PASS, with the settle network on standard devices. LVS matched 43 devices and 9 ports in the IF buffer and 113
devices and 19 ports in the core. The same runs on commit 8c834a8 (2026-12-22, under ``.ci/run`` in a clean clone,
after the IF buffer's feedback resistors were changed to 40 kohm) read -2.02 dB at ff_hot for the IF buffer and
3.85 dB at ss_cold for the core. The circuit changed in several steps between the two commits (the output clamps,
the settle network, the switched wells), and these two runs do not separate them.

5 Planted fault
===============

``tests/faults/quad_unit_on_wrong_y.patch`` writes the eleventh unit of the quad pattern as xq4 where xq1 belongs,
so that unit's sources land on YN and its drains on XN. The LVS check of ``signoff/kudam_core.toml`` catches it,
because xq1 is then 90 um wide in the layout and xq4 150 um.
