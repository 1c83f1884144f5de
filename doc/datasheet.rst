=================
KUDAM datasheet
=================

1 Description
=============

KUDAM is a bidirectional 2.4 GHz mixer for the transceiver of a low-power radio SoC, built in SKY130 with 1.8 V
devices. One double-balanced core down-converts a 2.44 GHz RF tone to a 10 MHz IF in receive and up-converts a
10 MHz baseband to 2.44 GHz in transmit, with the LO at 2.43 GHz. The NMOS pair under the PMOS switching quad is the
active IF load in receive and the baseband transconductor in transmit, so one core serves as both mixers. A static
RANGE pin selects a high-gain or a high-linearity receive range, and a MODE pin selects receive or transmit. There
is no logic beyond the local inverters that drive the mode and range switches.

.. code-block:: text

                 VDD
                  |  CT: mirrored source (receive) or switch from VDD (transmit)
  RF  o--[ RF balun ]--YP YN---------------------------------------------+
                          |  PMOS quad, sources at Y, drains at X         |
  LO  o--[ LO balun ]--LOP LON--C--gates, bias VGP by MODE               |
                          |                                              |
                         XP XN ---C_c--> IF buffer (class AB) --> IFP IFN |
                          |                                              |
                   shared pair a, b  <--C_bb-- baseband balun <-- BB      |
                          |                                              |
                         VSS      MODE, RANGE, IREF --> bias and mode network

The IP is made of the cells in the following table, with the sizes of the layout of commit 1e544b4. The RF and LO
baluns are lumped transformer models with a Q of 10, because Magic extracts no inductance, and stay outside the
drawn core.

.. list-table::
   :header-rows: 1
   :widths: 22 54 24

   * - Cell
     - Function
     - Layout
   * - ``kudam_core``
     - PMOS switching quad, shared pair, mode and range switches, LO coupling
     - drawn, 514.7 um by 221.5 um
   * - ``kudam_ifbuf``
     - two class-AB inverter amplifiers with resistive feedback, driving 50 ohm
     - drawn, 273.5 um by 112.8 um
   * - ``kudam_bbbalun``
     - baseband active balun, cascode differential pair with one input AC-grounded
     - schematic
   * - ``kudam_bias``
     - mirrors from IREF, centre-tap source and switch, the timed MODE lines
     - schematic
   * - ``kudam_balun_rf``, ``kudam_balun_lo``
     - transformer models with tuning capacitors, and the LO divider that sets the gate swing
     - model, never drawn

2 Pins
======

The IP has the pins in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - RF
     - in/out
     - single-ended 50 ohm RF port at 2.44 GHz, input in receive and output in transmit
   * - LO
     - in
     - single-ended 50 ohm LO port, 0 dBm at 2.43 GHz
   * - BB
     - in
     - single-ended baseband input at 10 MHz, AC-coupled inside, high impedance
   * - IFP, IFN
     - out
     - differential IF output, each pin into 50 ohm through an external DC block
   * - MODE
     - in
     - 0 receive, 1 transmit
   * - RANGE
     - in
     - 0 high-gain range, 1 high-linearity range, acting in receive only
   * - IREF
     - in
     - 20 uA reference current sunk by the IP

3 Operating conditions
======================

Every figure of this datasheet was simulated under the conditions in the following table. The IF loads are 50 ohm
on each pin through 1 nF, whose loss of about 0.4 dB at 10 MHz is part of every measured gain.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - LO power from 50 ohm, 2.43 GHz
     -
     - 0
     -
     - dBm
   * - RF power from 50 ohm, 2.44 GHz, receive gain
     -
     - -30
     -
     - dBm
   * - Baseband power from 50 ohm, 10 MHz, transmit gain
     -
     - -20
     -
     - dBm
   * - Reference current into IREF
     -
     - 20
     -
     - uA
   * - Supply ramp for the start-up time, 0 V to VDD, as in the start-up bench
     -
     - 20
     -
     - ns

The sign-off corners combine process, supply, temperature and the passive corner as given below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

Gain and compression come from transients with coherent tones, each read by FFT over a 200 ns window after the
circuit has settled, because ngspice has no harmonic balance. Receive gain is the IF power in the two 50 ohm loads
over the RF power available from the 50 ohm source. Transmit gain is the upper-sideband power at 2.44 GHz in the 50
ohm RF load over the baseband power available from its 50 ohm source.

4 Modes and supply power
========================

In receive the RF balun drives current into the quad's sources, the quad commutates it into X, and the
diode-connected part of the pair (pair a) is the IF load. In the high-gain range pair b bleeds most of the side
current, so pair a runs at about 0.33 mA a side. In the high-linearity range pair b is off and pair a carries the
whole 1.4 mA side current. In transmit the centre tap is fed from VDD through a switch, and the quad works in triode
on its own transmit gate bias (0.28, 0.60 and 0.91 V at ss_cold, tt and ff_hot), low enough that the switches stay
in triode through the LO crossings, so that X is a low impedance for the baseband. Both parts of the pair, near
2.1 mA a side, convert the baseband current into the RF balun. In transmit the IF buffer's outputs are clamped at
VSS, so the DC blocks sit empty and the IF pins are quiet, and its PMOS idle flows into the clamps.

MODE acts through two lines of the bias network, each made by an inverter with a resistor in one leg and driven by
stiff inverters decoupled to both rails. The order that they give at each edge is listed below. The centre-tap
switch is therefore fully on whenever the pair carries its transmit bias, and X never falls under its receive level.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Step
     - Receive to transmit
     - Transmit to receive
   * - Centre-tap switch (tap line)
     - first, at once
     - last, 94 ns (tt), 173 ns (ss_cold) and 61 ns (ff_hot) after MODE
   * - Centre-tap source to its trickle, IF outputs clamped, boost held (TX line)
     - 89 ns (tt), 154 ns (ss_cold) and 59 ns (ff_hot) after MODE
     - at once
   * - Quad transmit gate bias and pair transmit bias (TX line)
     - 89 ns (tt), 154 ns (ss_cold) and 59 ns (ff_hot) after MODE
     - at once
   * - LO divider shunt switch opened
     - about 15 ns after the TX line
     - closed with the TX line

The supply power of each setting is given in the following table. It was read by the power bench (LO running from
the start, no RF or baseband tone, mean supply current from 1 to 1.5 us of a transient) at tt and 1.80 V in the
CI run of commit 1e544b4, with the core and the IF buffer extracted and the other blocks from their schematics. Every
setting lies at least 9 % under the 12 mW of the row.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 22 22

   * - Setting
     - MODE
     - RANGE
     - Supply power
     - Supply current
   * - Receive, high gain
     - 0
     - 0
     - 10.25 mW
     - 5.69 mA
   * - Receive, high linearity
     - 0
     - 1
     - 10.26 mW
     - 5.70 mA
   * - Transmit, high gain
     - 1
     - 0
     - 10.81 mW
     - 6.01 mA
   * - Transmit, high linearity
     - 1
     - 1
     - 10.81 mW
     - 6.01 mA

5 Mode-change and start-up times
================================

A mode-change time is the time from the MODE pin crossing half the supply until the output tone, read in windows of
one IF period (100 ns) that slide by 1 ns, stays within 1 dB of its amplitude in the gain window that follows. The
time is taken at the end of the first window that stays within 1 dB. The output tone is the 2.44 GHz upper sideband
at RF in transmit and the differential 10 MHz IF in receive. The function bench applies receive in the high-gain
range, transmit and receive in the high-linearity range, with live MODE edges at 665.5 ns and 1710.5 ns and RANGE
raised at 1705.5 ns. Its RF tone stops 10 ns before the first edge and returns 10 ns after the second, and its
baseband runs from 5 ns after the first edge to 10 ns before the second, at -20 dBm and from 1500 to 1700 ns at
-14 dBm, so the times include these gaps. The gain windows are 450 to 650 ns, 1266 to 1466 ns and 2911 to 3111 ns.
The bench fails when the tone still moves inside its gain window, since such a time is not a figure.

The start-up time is that of the startup bench (row ``if_buffer_startup``). The supply ramps from 0 to its full
value in 20 ns with the LO off, MODE and RANGE ramp with it, and the time runs until every self-biased node and both
IF outputs are within 10 mV of their operating point. The settle pulse fires only on a fast supply ramp such as this
one. After a slow ramp (10 us) or a short dropout of the supply it does not fire, and the transmit mode then fails
to settle within 1000 ns. The bench runs in both modes. A settle pulse from an RC and
inverters in the bias network precharges the baseband balun's input capacitors, holds pair a's coupler plates on
copies of the ITX diode and pair b's middle nodes at VSS, and releases them in stages, and in transmit the IF outputs
are clamped at VSS. The times are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Transition
     - tt
     - ss_cold
     - ff_hot
   * - Receive to transmit (``function.rx_to_tx_ns``)
     - 171 ns
     - 262 ns
     - 156 ns
   * - Transmit to receive (``function.tx_to_rx_ns``)
     - 748 ns
     - 1044 ns
     - 579 ns
   * - Start-up in receive (``startup.settle_rx_ns``)
     - 656 ns
     - 880 ns
     - 500 ns
   * - Start-up in transmit (``startup.settle_tx_ns``)
     - 695 ns
     - 841 ns
     - 628 ns

The times are those of the function and startup benches in the CI run of commit 1e544b4. The receive to transmit
time is read from the high-gain range. In the two-range runs of the CI run of commit 42d10d2 the same edge from the
high-linearity range took 260, 364 and 203 ns, against 171, 262 and 156 ns from the high-gain range (design notes,
8.2).

6 Results
=========

The figures of every row of the sign-off configurations are given in the following table. The whole-circuit rows
take the lowest of the transmit gains and of each receive gain less the nominal step of its range (6 dB in the
high-gain range and none in the high-linearity range), so that every receive segment is held to the 2 dB of the
receive row. The device voltage is the largest difference between any two terminals of any
transistor through receive, transmit and receive with the LO on.

.. results table written by scripts/datasheet_table.py

The table below is generated by ``scripts/datasheet_table.py`` from the CI run of commit 1e544b4 (SIGNOFF PASS on
``signoff/kudam.toml``, SIGNOFF PASS on ``signoff/kudam_core.toml``, SIGNOFF PASS on ``signoff/kudam_ifbuf.toml``).
The tt column is the typical corner and Worst the worst of the corners, or of the fixed-seed samples for a row with
mismatch, which has no single typical figure. In the rows of ``signoff/kudam.toml`` the core and IF buffer are
simulated from their extracted layouts and the baseband balun, bias network, RF balun and LO balun from their
schematics. signoff's own tables label such a mixed run as schematic. Rows whose source is the model are figures of
the Python model, not of transistors.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 12 14 12

   * - Row
     - Limit
     - tt
     - Worst
     - Where
     - Source
     - Status
   * - Down-conversion gain, high-gain range (``rx_gain``)
     - at least 2 dB
     - 4.50 dB
     - 3.56 dB
     - ss_cold
     - core and IF buffer extracted
     - met
   * - Up-conversion gain (``tx_gain``)
     - at least -4 dB
     - -1.09 dB
     - -3.31 dB
     - ff_hot
     - core and IF buffer extracted
     - met
   * - Receive gain step (``rx_gain_step``)
     - 4.5 to 7.5 dB
     - 5.52 dB
     - 5.21 dB
     - ff_hot
     - core and IF buffer extracted
     - met
   * - Input 1 dB point, high-linearity range (``rx_ip1db``)
     - at least -8 dBm
     - -3.01 dBm
     - -3.09 dBm
     - ss_cold
     - core and IF buffer extracted
     - met
   * - Supply rejection, 8 samples (``rx_supply_rejection``)
     - at least 30 dB
     -
     - 39.32 dB
     - ss_cold, sample 6
     - core and IF buffer extracted
     - met
   * - LO-to-RF isolation, 10 samples (``lo_rf_isolation``)
     - at least 35 dB
     -
     - 52.66 dB
     - ss_cold, sample 5
     - core and IF buffer extracted
     - met
   * - Supply power, worst setting (``supply_power``)
     - at most 12 mW
     - 10.81 mW
     -
     - tt only
     - core and IF buffer extracted
     - met
   * - Noise figure estimate (``rx_noise_figure``)
     - at most 16 dB
     - 21.18 dB
     - 22.08 dB
     - ss_cold
     - core and IF buffer extracted
     - missed, stretch, gates nothing
   * - Whole circuit across MODE edges, typical (``function_typ``)
     - at least -4 dB
     - -1.48 dB
     -
     - tt only
     - core and IF buffer extracted
     - met
   * - Whole circuit across MODE edges (``function``)
     - at least -4 dB
     - -1.48 dB
     - -3.22 dB
     - ff_hot
     - core and IF buffer extracted
     - met
   * - IF buffer peaking (``if_buffer_stability``)
     - at most 1 dB
     - 0.10 dB
     - 0.22 dB
     - ff_hot
     - core and IF buffer extracted
     - met
   * - Start-up settling (``if_buffer_startup``)
     - at most 1000 ns
     - 695 ns
     - 880 ns
     - ss_cold
     - core and IF buffer extracted
     - met
   * - Model against transistors, receive gain (``model_agreement``)
     - at most 1 dB
     - 0.66 dB
     - 0.66 dB
     - tt
     - model, against core and IF buffer extracted
     - met
   * - Up-conversion gain, high-linearity range (``tx_gain_hl``)
     - at least -4 dB
     - -1.10 dB
     - -3.31 dB
     - ff_hot
     - core and IF buffer extracted
     - met
   * - Baseband balun output balance (``tx_balun_balance``)
     - at most 1.15
     - 1.06
     - 1.06
     - ff_hot
     - core and IF buffer extracted
     - met
   * - Transmit input 1 dB point, transistors (``tx_ip1db``)
     - at least -14 dBm
     - -10.20 dBm
     - -12.83 dBm
     - ss_cold
     - model, against core and IF buffer extracted
     - met
   * - Transmit input 1 dB point, high-linearity range, transistors (``tx_ip1db_hl``)
     - at least -14 dBm
     - -10.20 dBm
     - -12.83 dBm
     - ss_cold
     - model, against core and IF buffer extracted
     - met
   * - Model against transistors, transmit 1 dB point (``model_tx_compression``)
     - at most 2 dB
     - 0.45 dB
     - 0.45 dB
     - tt
     - model, against core and IF buffer extracted
     - met
   * - Model against transistors, receive 1 dB point, high-linearity range (``model_rx_compression``)
     - at most 2 dB
     - 0.99 dB
     - 0.99 dB
     - tt
     - model, against core and IF buffer extracted
     - met
   * - Largest device voltage (``device_voltage``)
     - at most 2 V
     - 1.8180 V
     - 1.9946 V
     - ff_hot
     - core and IF buffer extracted
     - met
   * - Largest junction forward bias (``junction_forward``)
     - at most 0.3 V
     - 0.2112 V
     - 0.2426 V
     - ss_cold
     - core and IF buffer extracted
     - met
   * - Largest device voltage through start-up (``startup_device_voltage``)
     - at most 2 V
     - 1.8294 V
     - 1.9982 V
     - ff_hot
     - core and IF buffer extracted
     - met
   * - Largest junction forward bias through start-up (``startup_junction_forward``)
     - at most 0.3 V
     - 0.1168 V
     - 0.1286 V
     - ss_cold
     - core and IF buffer extracted
     - met
   * - Down-conversion gain, high-gain range, model (``model.rx_gain_hg_db``)
     - at least 2 dB
     - 3.84 dB
     - 3.55 dB
     - ss_cold
     - model
     - model figure, not judged
   * - Down-conversion gain, high-linearity range, model (``model.rx_gain_hl_db``)
     -
     - -1.18 dB
     - -1.75 dB
     - ss_cold
     - model
     - model figure, not judged
   * - Receive gain step, model (``model.rx_step_db``)
     - 4.5 to 7.5 dB
     - 5.02 dB
     -
     -
     - model
     - model figure, not judged
   * - Up-conversion gain, model (``model.tx_gain_hg_db``)
     - at least -4 dB
     - -1.65 dB
     - -3.75 dB
     - ff_hot
     - model
     - model figure, not judged
   * - Up-conversion gain, high-linearity range, model (``model.tx_gain_hl_db``)
     - at least -4 dB
     - -1.65 dB
     - -3.75 dB
     - ff_hot
     - model
     - model figure, not judged
   * - Input 1 dB point, receive, high-gain range, an expansion at ff_hot, ss_cold, tt, model (``model.rx_ip1db_hg_dbm``)
     -
     - -14.54 dBm
     - -15.37 dBm
     - ss_cold
     - model
     - model figure, not judged
   * - Input 1 dB point, transmit, model (``model.tx_ip1db_hg_dbm``)
     - at least -14 dBm
     - -9.48 dBm
     - -12.63 dBm
     - ss_cold
     - model
     - model figure, not judged
   * - Input 1 dB point, receive, high-linearity range, model (``model.rx_ip1db_hl_dbm``)
     - at least -8 dBm
     - -2.02 dBm
     - -2.45 dBm
     - ss_cold
     - model
     - model figure, not judged
   * - Input 1 dB point, transmit, high-linearity range, model (``model.tx_ip1db_hl_dbm``)
     - at least -14 dBm
     - -9.48 dBm
     - -12.63 dBm
     - ss_cold
     - model
     - model figure, not judged
   * - LO-to-RF isolation, receive, 1 mV quad offset, model (``model.rx_lo_isolation_1mv_db``)
     -
     - 65.18 dB
     - 65.05 dB
     - ss_cold
     - model
     - model figure, not judged
   * - LO-to-RF isolation, transmit, 1 % pair offset, model (``model.tx_lo_isolation_1pct_db``)
     -
     - 48.88 dB
     - 48.66 dB
     - ff_hot
     - model
     - model figure, not judged
   * - Core gain, core alone (``core_gain``, ``signoff/kudam_core.toml``)
     - at least 2 dB
     - 4.62 dB
     - 3.48 dB
     - ss_cold
     - core extracted
     - met
   * - IF buffer gain, buffer alone (``ifbuf_gain``, ``signoff/kudam_ifbuf.toml``)
     - at least -2.3 dB
     - -1.90 dB
     - -2.10 dB
     - ff_hot
     - IF buffer extracted
     - met

.. end of the results table written by scripts/datasheet_table.py

The input 1 dB point of the receive path is the lowest input at which the gain has moved 1 dB either way from its
value at -20 dBm, from six powers between -20 dBm and -2 dBm in the high-linearity range. At every corner the gain
falls smoothly (by 0.20 to 0.26 dB at -8 dBm), and the third IF harmonic is -31 to -34 dBc at -8 dBm, in the CI run
of commit 561cedb.

The transmit 1 dB point is read by the same rule in the model bench from up to six baseband powers from -30 dBm in
each range (-30, -20, -14, -10, -8 and -6 dBm, the sweep stopping once the gain has moved 1 dB), against the gain at
-30 dBm. Both ranges read the same in transmit. The points and the output power at each are given below, from the
CI run of commit 1e544b4.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Input 1 dB point, high-gain range
     - -10.20 dBm
     - -12.83 dBm
     - -9.47 dBm
   * - Input 1 dB point, high-linearity range
     - -10.20 dBm
     - -12.83 dBm
     - -9.47 dBm
   * - Output 1 dB point at the RF port, high-gain range
     - -12.32 dBm
     - -12.95 dBm
     - -13.76 dBm
   * - Gain at -30 dBm, high-gain range
     - -1.11 dB
     - 0.88 dB
     - -3.29 dB

Every corner meets the -14 dBm of the own rows ``tx_ip1db`` and ``tx_ip1db_hl``. The tails of the baseband balun
have a bias leg of their own, so that BBN and BBP are within 1.064 of each other at every corner
(``tx_balun_balance``, design notes, 3.18 to 3.20).

Each IF pin also carries a tone at twice the LO (4.86 GHz) in receive, in phase on both pins, so it cancels in the
differential output. The receive gain bench reads it into each 50 ohm load at -30 dBm of RF in the high-gain range.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - 4.86 GHz on IFP
     - -23.81 dBm
     - -21.99 dBm
     - -24.66 dBm
   * - 4.86 GHz on IFN
     - -23.98 dBm
     - -22.04 dBm
     - -24.94 dBm
   * - Wanted 10 MHz IF on IFP
     - -28.52 dBm
     - -29.44 dBm
     - -28.36 dBm

The levels are those of the rx_gain bench in the CI run of commit 1e544b4.

7 Noise figure
==============

ngspice has no periodic noise analysis, so the receive noise figure is an estimate. The noise bench freezes the LO
at its peak with one switch of each pair held on, runs ``.noise`` from the RF source to the differential IF output
at 10 MHz, and takes the conversion gain from a transient with the LO running. The source noise reaches the IF from
both sidebands. The device noise of the frozen state stands for the whole LO cycle, so the noise of the switch
transitions and the folding from LO harmonics are not counted. The estimates of the CI run of commit 561cedb (core
and IF buffer extracted, high-gain range) are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Estimate
     - tt
     - ss_cold
     - ff_hot
   * - Single-sideband noise figure
     - 21.2 dB
     - 21.9 dB
     - 22.0 dB
   * - Double-sideband noise figure
     - 18.2 dB
     - 18.8 dB
     - 19.0 dB

The specification's stretch row asks for at most 16 dB, which is not met. The largest share of the output noise is
the thermal noise of pair b's gate bias resistors, which are kept small for the start-up of X (design notes, section
4).

8 Curves
========

The IF buffer's closed-loop response from X into its real load is shown below at the three corners, from the
ifbuf_loop bench of the CI run of commit 1e544b4 (core and IF buffer extracted). The response is read as output over X with a
differential test current into X, and its peaking against 10 MHz is 0.10 dB at tt and 0.22 dB at its worst corner. The fall below a few MHz comes from the
buffer's coupling capacitors and the 1 nF DC blocks into 50 ohm.

.. image:: ifbuf_response.png
   :width: 640

The receive gain against RF power in both ranges is shown below. The curves are the model's at tt, from the
records that ``scripts/records.py`` wrote from the model bench's parameters at tt in the CI run of commit e35c6d1, and the points are
the transistors of the rx_compression bench at tt in the CI run of commit 1e544b4 (high-linearity range, core and IF
buffer extracted). The records were not rewritten for the model's present quad (design notes, 6.14). In the high-gain range pair a runs out near -15 dBm and the gain expands.

.. image:: rx_gain_vs_rf_power.png
   :width: 640

The transmit output against baseband power is shown below, from the same model records and the transistor points
of the model bench at tt in the same run. The model solves the swing of X over each baseband period (section 9).

.. image:: tx_out_vs_bb_power.png
   :width: 640

The model's receive gain against LO power from -6 to +6 dBm is shown below. The gain falls by 1 dB in both ranges
at an LO of -6 dBm, as the switch pairs steer less of the current.

.. image:: gain_vs_lo_power.png
   :width: 640

The model's LO-to-RF isolation against the offset that sets it is shown below: a threshold offset between the two
switches of one side of the quad in receive, and a current offset between the pair's sides in transmit. The
isolation row's worst sample reads 52.66 dB (ss_cold, sample 5) in the CI run of commit 1e544b4.

.. image:: lo_feedthrough_vs_offset.png
   :width: 640

The drawn core and IF buffer are shown below, plotted from the GDS of commit 1e544b4.

.. image:: kudam_core_layout.png
   :width: 100 %

.. image:: kudam_ifbuf_layout.png
   :width: 50 %

9 Model
=======

The Python model in ``kudam/model.py`` follows the receive and transmit chains stage by stage, with one short
function a stage. Its parameters come from block benches at each corner, run by the command bench ``model`` on the
same netlists as the rows (core and IF buffer extracted). The command bench ``rx_compression`` runs the three receive
block benches again beside its transistor points. The block benches are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Deck
     - Circuit
     - Parameters
   * - ``model_blocks.sp``
     - RF balun alone with its RF port in 50 ohm; receive copies of the core, bias, IF buffer, idle baseband balun
       and LO balun, the quad fed from the tap through chokes and the LO off; a transmit copy with X held by
       differential sources
     - balun impedance at Y and its RF volts per unit Y current, quad input admittance, quad current, LO swing per
       gate, X load per range, IF buffer gain, and the load on X at 10 MHz in transmit beyond its value at 100 kHz
   * - ``model_sweep.sp``
     - the receive copies with a DC current drawn from XP
     - current at which pair a runs out in each range, and the slope of X past it
   * - ``model_ramp.sp``
     - IF buffer and bias, driven from the impedance of X by a 10 MHz tone rising to 0.6 V a side
     - output at which its gain is 1 dB down (not reached, so the buffer is linear in the model)
   * - ``model_pair.sp``
     - transmit copies in both ranges with the LO off and both X nodes held by sources at twelve levels from
       0.1 V to VDD, the baseband stepping by 3 dB every two periods from -33 to -3 dBm
     - the pair's signal current on each side over one baseband period, at each level of X and each step
   * - ``model_quad.sp``
     - a transmit copy with the LO running, XP held through a 100 nH choke by a source falling from VDD + 50 mV to
       50 mV over 400 ns, XN left at its bias
     - current that the quad supplies to X over the pair's bias at each level, the part of it that reaches the RF
       port (read from the tone at the LO), the rest level of X and the side current
   * - ``model_rx.sp``, ``model_tx_point.sp``
     - the whole IP: receive at -30 dBm in the high-gain range, transmit in each range at up to six baseband powers
       from -30 dBm, each settled as in rx_gain or tx_gain
     - the transistors' figures that the model is compared with in the model bench

The receive chain starts from the RF balun's Thevenin source at Y, whose open-circuit voltage is z_t/50 of the
source voltage by reciprocity, into the quad's admittance. The quad is a square-law switch pair on each side: its
overdrive V0 = 2 I_s / g follows from the measured side current and conductance, and the LO swing 2A cos(wt)
across each pair gives both the share of RF current steered to X (2/pi for hard switching) and the pair's mean
conductance while it switches. In the model bench at tt of the CI run of commit 561cedb the share is 0.61 and the
conductance 0.76 of its static value. At large signal the conducting switch of each side is a square-law device
from a common level U below its rest, with k = g^2 / I_s, because at twice the RF the centre tap is nearer a ground
than a tail (design notes, section 6.14). The tap source holds the mean of the two
currents, so with v the differential swing at Y

.. code-block:: text

   i_P,N = k max(0, V0' - U +- v/2)^2      V0' = I_s / g
   mean(i_P + i_N) = 2 I_s                 sets U
   i = (i_P - i_N) / 2

and the fundamental of i, over a sinusoidal v_Y, is solved against the balun's Thevenin source by bisection on the
amplitude of v_Y. Pair a is a square-law diode about its operating point, with the measured slope and run-out
current, and the IF buffer is a soft limiter.

In transmit the swing of X is solved sample by sample over one baseband period. On each side, the pair's signal
current d(t, X) is read from the held-X table at the baseband step, and X is the level at which

.. code-block:: text

   d(t, X) = q(X) - Re(Y_x X1 e^(jwt))

where q(X) is what the quad supplies over the pair's bias, from ``model_quad.sp``, and Y_x is the extra load on X
at the baseband, applied to the fundamental X1 of X by damped fixed-point rounds. The quad's current at that X
then reaches the RF port as m(X), the part of q that the LO tone of ``model_quad.sp`` shows commutated, and the
upper sideband is

.. code-block:: text

   v_RF = |z_t| (2/pi) |fundamental of (m(X_P(t)) - m(X_N(t))) / 2|

The baseband balun's imbalance, pair b's phase against pair a and the pair leaving saturation at low X all come
in through the held-X table. Between baseband steps the gain is interpolated in dB, and under the lowest step it is
that step's gain. LO feedthrough comes from offsets: a threshold offset between the two switches of one side
shifts Y by that offset while the switch conducts, and a current offset between the pair's sides is commutated to
the LO at 4/pi.

Each 1 dB point of the model is compared with the transistors' at the transistors' own powers and by the same
rule, so that both are read through the same interpolation. The model bench does so in transmit, and the
rx_compression bench in receive at the six RF powers of its own points. Where the transistors do not compress 1 dB inside
their powers, only a model point under that bound counts as an error. The figures at the three corners are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Transmit input 1 dB point, transistors, either range (``transistor_tx_ip1db_hg_dbm``)
     - -10.20 dBm
     - -12.83 dBm
     - -9.47 dBm
   * - Transmit output 1 dB point, transistors, at the RF port (``transistor_tx_op1db_hg_dbm``)
     - -12.32 dBm
     - -12.95 dBm
     - -13.76 dBm
   * - Transmit input 1 dB point, model, at the transistors' powers
     - -9.76 dBm
     - -13.10 dBm
     - -9.40 dBm
   * - Transmit error, worse range (``model_tx_compression``, at most 2 dB)
     - 0.45 dB
     - 0.27 dB
     - 0.07 dB
   * - Receive input 1 dB point, high-linearity range, transistors (``rx_compression.ip1db_dbm``)
     - -3.01 dBm
     - -3.09 dBm
     - -2.66 dBm
   * - Receive input 1 dB point, high-linearity range, model, at the transistors' powers (``rx_compression.model_ip1db_dbm``)
     - -2.02 dBm
     - -2.54 dBm
     - -2.00 dBm
   * - Receive error (``model_rx_compression``, at most 2 dB)
     - 0.99 dB
     - 0.56 dB
     - 0.66 dB
   * - Receive gain error, high-gain range (``model_agreement``, at most 1 dB)
     - 0.66 dB
     - 0.01 dB
     - 0.65 dB

The table is from the model bench and the rx_compression bench in the CI run of commit 1e544b4, with the core and
the IF buffer extracted. The transistors compress in transmit at -10.20 dBm at tt, -12.83 dBm at ss_cold and
-9.47 dBm at ff_hot, over the -14 dBm of ``tx_ip1db`` at every corner. The model's quad holds the mean of its
side currents (design notes, 6.14), and the model's receive 1 dB point lies within the 2 dB of ``model_rx_compression``
at every corner. The model bench runs its transistor
chains (at most thirteen transients) beside its block benches, each as its own single-thread ngspice process, and
the rx_compression bench runs its six points in three such chains beside the receive block benches.

The planted fault ``tap_source_short_of_fingers`` draws the centre-tap source with 48 groups of eight fingers in
place of 56. At tt it moves the model's high-gain receive gain from 3.93 to 7.40 dB and its step from 5.03 to
8.27 dB, against 8.53 dB and 9.01 dB on the transistors (signoff sim of the model and rx_gain benches on a patched
copy of commit 5cfe408). The sign-off run catches it through ``rx_gain_step``.
