=====================
KUDAM design review
=====================

1 Findings on the plan
======================

The plan was reviewed before any circuit existed. The table below holds each fault that was shown with a failing
case, its severity, the fix taken into the circuit, and the bench or test that covers it. Benches are run by
``signoff run signoff/kudam.toml`` at tt, ss_cold and ff_hot unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 32 23

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At -8 dBm in the high-linearity range each IF pin needs 1.6 to 1.8 mA peak, but a buffer whose PMOS is a
       plain mirror sources only its 1 mA bias, and a quad at 1 mA a side cuts off near -9 dBm.
     - blocker
     - Class-AB IF buffer (PMOS gate driven through its own capacitor, DC from a mirror), quad at 1.4 mA a side in
       both ranges.
     - rx_compression (``rx_ip1db``), every corner; the model bench's IF buffer ramp, whose gain stays within 1 dB
       up to 0.88 V differential at the output at tt (CI run of commit 561cedb)
   * - R2
     - Transmit gain near -6 to -8 dB with a baseband balun gain near 1 and Y loaded by about 170 ohm.
     - blocker
     - Baseband balun gain near 2.5, full pair near 1.5 mA a side, X kept small.
     - tx_gain (``tx_gain``), every corner, core extracted. The model bench's transistor sweep (own rows
       ``tx_ip1db`` and ``tx_ip1db_hl``, at least -14 dBm) reads the transmit 1 dB point, section 9.
   * - R3
     - The gain step rests on the difference of two independent mirrors and on square law, so it moves by
       1.5 dB or more over corners.
     - major
     - The bleed is mirrored from a replica of the centre-tap source held at the centre-tap voltage, and the
       current ratio is set from pair a's simulated gm.
     - rx_gain (``rx_gain_step``), every corner
   * - R4
     - In receive the idle baseband balun couples supply ripple through C_bb onto pair b's gate, held only
       through a bias resistor, giving about 28 dB of rejection.
     - major
     - In receive pair b's gate is switched straight onto its mirror's diode.
     - rx_supply (``rx_supply_rejection``), 8 samples at every corner
   * - R5
     - 0 dBm of LO through a Q 10 balun puts 0.65 V on each gate, so at ss_cold and 1.62 V the conducting switch
       enters triode or the centre-tap source drops out.
     - major
     - A capacitive divider in the core (coupling and shunt capacitors) sets about 0.3 V per gate in receive, and X
       stays under 0.9 V at ss_cold.
     - rx_gain and rx_compression at ss_cold
   * - R6
     - A 50 ns settle is shorter than the coupling time constants, so a decaying DC step leaks into the 5 MHz and
       10 MHz bins.
     - blocker
     - Every coupling time constant is stated beside its devices. Receive benches settle 450 ns (five of the
       buffer's longest, 86 ns at ss_cold), transmit 300 ns, and the function bench returns to receive 800 ns
       after the MODE edge.
     - rx_supply, rx_compression, function; ``test_decaying_step_after_the_settle_is_harmless``
   * - R7
     - In the function bench a running RF tone lands on the transmit output at 2.44 GHz, the transmit window opens
       before the gate bias settles, and transmit to receive is never run.
     - major
     - RF gated off before each MODE edge with its 50 ohm source kept, receive-transmit-receive, each window
       250 ns after its edge.
     - function (``function``, ``function_typ``)
   * - R8
     - A step overshoot of an AC-coupled self-biased buffer shows nothing of its stability.
     - major
     - The figure is the closed-loop peaking from X into the real load, 1 MHz to 20 GHz, against 10 MHz.
     - ifbuf_loop (``if_buffer_stability``), every corner
   * - R9
     - DC blocks of 1.5 nF take over 1.2 us to charge from a 1 mA class-A source.
     - major
     - 1 nF DC blocks on every bench, their loss counted in the gain, and a class-AB buffer.
     - startup (``if_buffer_startup``), every corner
   * - R10
     - CI time was undercounted by a factor near two.
     - major
     - Runs counted row by row, isolation over 100 LO periods, 8 samples for rx_supply, faults on rows without
       samples, every CI run timed.
     - the duration printed by ``.ci/run``, recorded in the README

2 Minor points
==============

The minor points below were taken into the circuit or noted as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Ref
     - Point
     - Action
     - Covered by
   * - M1
     - The RF balun may present the quad a source near 380 ohm, which raises the compression point of the
       common-gate input at a small cost in gain.
     - Not taken. The balun presents about 170 ohm, and the 1 dB point lies at -2.7 to -3.2 dBm over the corners
       (CI run of commit 8ab77d6), above the -8 dBm of the row.
     - rx_gain, rx_compression
   * - M2
     - The transmit gate bias may be set at the receive diode voltage, which removes one step at a MODE edge.
     - Not taken. The transmit gate bias comes from its own diode fed by ITX, and the function bench opens its
       transmit window 300 ns after the edge.
     - function
   * - M3
     - Transmit LO feedthrough with a small pair is near 40 dB in the worst of ten samples.
     - Pair devices sized for under 1 % current mismatch.
     - isolation (``lo_rf_isolation``), 10 samples at every corner; the model's transmit isolation at a 1 %
       pair offset (``model.tx_lo_isolation_1pct_db``, 47.1 dB at tt)
   * - M4
     - An NMOS switch at X has about 0.72 V of gate drive against 0.76 V of threshold at ss_cold.
     - The switch that diode-connects pair a is a transmission gate.
     - rx_gain at ss_cold

3 Cases from a second reading
=============================

A second reading of the plan, made without simulation, gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 36 34 24

   * - Ref
     - Case
     - Action
     - Covered by
   * - C1
     - High-linearity transmit that only turns pair b off loses about 11 dB and gains no linearity, and no row
       looks at it.
     - RANGE first raised the pair's overdrive in transmit. Since the review of section 6, pair b conducts in
       transmit in both ranges and RANGE acts in receive only. Both transmit ranges are measured.
     - tx_gain (``gain_hl_db``, own row ``tx_gain_hl``); model bench (own row ``tx_ip1db_hl``)
   * - C2
     - The function row held every segment to -4 dB, so a receiver returning from transmit at -3 dB passed.
     - worst_gain_db takes each receive gain less 6 dB, so both receive segments are held to 2 dB.
     - function; ``test_worst_lowest_in_both_orders``
   * - C3
     - With 0.3 V of LO and one gate bias, the off switch never opens in transmit because Y sits at VDD.
     - Transmit has its own gate bias from a narrower replica, and MODE switches the shunt capacitor out of the LO
       divider, raising the gate swing from 0.30 V to 0.50 V.
     - tx_gain, every corner. The gates swung from 0.19 to 1.15 V against Y near 1.65 V at tt (design notes,
       section 6.4), and the transmit gate bias was lowered again by the review of section 9.
   * - C4
     - A start-up bench that takes its final values from the end of the ramp passes a circuit that never starts.
     - Final values come from the operating point at full supply, and a node that never reaches it is reported
       with the whole run as its settle time.
     - startup; ``test_never_settling_node_is_a_lower_bound``

4 Findings on the first circuit
===============================

The first circuit was reviewed once it met every row on the schematic at tt, ss_cold and ff_hot. The review read
the netlists and benches and ran variant decks of the fixture, one bench at one corner at a time. The table below
holds each finding with its failing case, the fix built and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 32 23

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - In the high-linearity range pair a ran out of current near -13 dBm, X fell towards VSS on each trough and
       the gain rose by 8.3 dB at -8 dBm (third IF harmonic -11.5 dBc at tt), while the bench, looking only for a
       fall, printed a lower bound of -2 dBm.
     - blocker
     - The 1 dB point is the lowest input at which the gain has moved 1 dB either way from its value at -20 dBm,
       read at -20, -12, -8, -6, -4 and -2 dBm, with the third harmonic printed. Pair b is off in the
       high-linearity range and pair a (W 48 um, L 0.5 um) carries the whole 1.4 mA side current there.
     - rx_compression (``rx_ip1db``), every corner; ``test_expanding_curve_is_a_1db_point_too`` and the other
       compression tests. The circuit of commit fa4935a reads -15.9 dBm (an expansion) with the new bench at tt.
       The model reads pair a's run-out current from the model_sweep deck; in the high-gain range its gain expands
       past -15 dBm, and at -10 dBm it reads 10.4 dB against 9.8 dB on the transistors (scratch run at tt).
   * - R12
     - The IF buffer's bias and gate nodes floated in transmit and were kicked past VDD by the step of X (IBP at
       2.25 to 2.32 V and the PMOS gates at 2.45 V at ff_hot).
     - major
     - The buffer idles in transmit at 20 uA of IBP, IBP and the boost nodes are decoupled to a rail, the centre
       tap is held about 0.1 V under VDD through a switch that turns over in about 50 ns, and the mode lines are
       stiffened. The function bench prints the largest voltage across any two terminals of every
       transistor of the netlists simulated, through receive, transmit and receive.
     - function (own row ``device_voltage``, at most 2.0 V), every corner; ``tests/test_voltages.py``
   * - R13
     - In high-gain transmit the baseband reached pair b through PMOS switches below threshold at ss_cold, which
       cost 3.1 dB of transmit gain.
     - major
     - Pair b takes the baseband through its own series capacitors (10 pF and 3.5 pF, middle node shorted to VSS in
       receive) and its DC from the bleed diode through 7.5 kohm. No signal passes through a switch below
       threshold. At ss_cold the transmit gain read 3.31 dB against 3.48 dB with the one switch left in a signal
       path (pair a's transmission gate) shorted by 1 ohm.
     - tx_gain (``tx_gain``, ``tx_gain_hl``), every corner
   * - R14
     - The PMOS halves of the bleed switches had their wells on IBL, which fell below their other terminals in
       transmit.
     - minor
     - The bleed switches are gone with the new pair b input. The one new PMOS on the bleed line (xitbs) has its
       well on VDD.
     - netlist reading; function (``device_voltage``, ``junction_forward``)
   * - R15
     - About 20 fF of gate-to-Y imbalance takes the worst mismatch sample of LO isolation under 35 dB.
     - layout
     - The quad is a common-centroid array with dummies, its gate lines and Y lines routed as mirror images, and
       the extracted capacitances of X, Y and the gates are compared side against side in doc/layout.rst.
     - isolation (``lo_rf_isolation``) on the extracted core, 10 samples at every corner
   * - R16
     - The bleed path made about 80 % of the output noise at 10 MHz at tt and 92 % at ss_cold, and the noise figure
       estimate was 22.3 dB at tt and 30.4 dB at ss_cold.
     - stretch
     - The noisy bleed switches are gone. Pair b is long (L 1 um) and its gate network is filtered. The estimate
       is near 21 to 22 dB at every corner, with the 7.5 kohm gate resistors now the largest share, because a larger
       filter slows the start-up of X past its row. The row stays printed as unmet.
     - noise (``rx_noise_figure``, stretch), every corner; the share table in doc/design_notes.rst

5 Review of the high-linearity load
===================================

The new high-linearity load of R11 changes the architecture, so the changed plan was reviewed before it was built,
with only the specification and the changed plan as input. The plan turned pair b off in the
high-linearity range and ran a short-channel pair a at the whole 1.4 mA side current there and near 0.3 mA in the
high-gain range. The review modelled one receive core with single devices of the kit and ran it at five corners.
The findings and the action taken on each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 32 23

   * - Ref
     - Failing case
     - Severity
     - Action
     - Covered by
   * - F1
     - The step taken from pair a's gm alone (6.3 dB) ignores the other conductances on X. With the quad's output
       conductance and a short pair b (W 44 um, L 0.15 um) loading X in high gain only, the step fell to 3.9 to
       4.9 dB over five corners.
     - major
     - Pair b is L 1 um (about 0.07 mS on X), and the bleed ratio was chosen on the whole circuit rather than
       from pair a's gm alone.
     - rx_gain (``rx_gain_step``), every corner
   * - F2
     - Pair a's high-gain current is a small remainder (1.4 less 1.1 mA), so a bleed error e moves it by 3.7 e. A
       plain 22:1 mirror at L 0.15 um, its diode at Vds = Vgs and pair b at X, gave a step of 8.3 to 9.1 dB at
       three corners, and with mismatch the bleed exceeded 1.4 mA in 4 of 12 samples.
     - major
     - Pair a's share stays a remainder, but the bleed is a replica of the centre-tap source held at its voltage,
       and the bleed diode is L 1 um. Pair a is W 48 um, L 0.5 um, near 0.33 mA in high gain. An operating point
       over 12 mismatch seeds with the LO frozen gave pair a 0.27 to 0.34 mA at tt and 0.26 to 0.36 mA at
       ss_cold, so it never cuts off. The step row has no mismatch samples.
     - rx_gain (``rx_gain_step``), every corner; the mismatch operating point was run once, outside CI. The
       planted fault ``tap_source_short_of_fingers`` (centre-tap source 14 % short) takes pair a's high-gain share
       down and the step to 9.0 dB at tt, caught by ``rx_gain_step``.
   * - F3
     - Two pair a devices of W 16 um and L 0.15 um at 0.85 mA mismatch by 3.9 % rms (worst 6.4 % of 12), which
       uses up the plan's 40 dB transmit isolation budget (about 38 dB).
     - minor
     - Pair a is L 0.5 um and 24 um2 rather than L 0.15 um.
     - isolation (``lo_rf_isolation``), 10 samples at every corner
   * - F4
     - A re-ratioed transmit diode at L 0.15 um sets pair a 40 % high, and the current moves with VDD through
       drain-induced barrier lowering while X sits near VDD in transmit.
     - minor
     - Pair a is L 0.5 um, and its transmit diode is one of its own fingers.
     - tx_gain, every corner
   * - F5
     - Pair a's flicker noise as a diode at 0.3 mA dominates the output noise at 10 MHz, near 19 dB of noise
       figure from pair a alone against the 16 dB stretch limit.
     - minor
     - Pair a's larger area lowers its flicker noise. The noise figure stays unmet (stretch).
     - noise (``rx_noise_figure``, stretch)

6 Review of the transmit setting
================================

Building the new load showed that pair a, sized for the receive step, cannot carry high-linearity transmit alone
(-5.7 dB at ff_hot). Pair b therefore conducts in transmit in both ranges, pair b takes the baseband through two
series capacitors, and RANGE acts in receive only. That change was reviewed in the same way, with the specification
and the changed plan alone. The findings and the action taken on each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 32 23

   * - Ref
     - Failing case
     - Severity
     - Action
     - Covered by
   * - G1
     - RANGE does nothing in transmit, and a pull-down of the bleed diode that followed RANGE alone would turn pair
       b off in high-linearity transmit (-5.7 dB at ff_hot) unnoticed.
     - major
     - The pull-down is two NMOS in series, one on RANGE and one on the receive mode line, so it acts in receive
       only. Transmit gain is measured in both ranges.
     - tx_gain (``tx_gain_hl``, own row), every corner
   * - G2
     - Pair b's gate network (7.5 kohm against about 3.1 pF) has a 23 ns time constant, under the plan's 45 ns,
       and passes 0.69 of the balun output at 10 MHz.
     - major
     - Not taken. A larger filter slows the start-up of X past 1000 ns at ss_cold (1131 ns at tt with 7 pF and
       15 kohm). The loss is in the transmit figures, which meet their row at every corner.
     - tx_gain, startup, every corner
   * - G3
     - The 7.5 kohm gate resistors stay in circuit in receive, and their thermal noise alone sets about 19 dB of
       noise figure.
     - minor
     - Not taken. A switch from each gate to the bleed diode is weak at mid-rail at ss_cold, which is what made the
       first circuit's noise (R16). The stretch row stays unmet.
     - noise (``rx_noise_figure``, stretch)
   * - G4
     - The node between pair b's two input capacitors floats in transmit.
     - minor
     - It is held by 100 kohm to VSS (xrmp, xrmn), which the reviewed plan did not state.
     - function (``device_voltage``, ``junction_forward``), every corner
   * - G5
     - The plan's transmit and power budgets are out of date: the pair now draws about 5 mA in transmit, and the
       tap switch carries it.
     - minor
     - The tap switch was widened to W = 120 um for 0.11 V at ff_hot. Supply power is measured in all four settings.
     - power (``supply_power``), tt; the model bench prints the pair's transmit current, 2.69 mA a side at tt
       with the LO running

7 Findings on the drawn circuit
===============================

The circuit with its core and IF buffer drawn and extracted, the model and the datasheet was reviewed with every
binding row met in CI. The review read the netlists and ran variant decks of the fixture on the extracted netlists.
Its findings on transmit are listed below with the fix built and the bench that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 32 23

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The power bench read 50 to 150 ns after an operating point with the LO off, before the IF buffer had
       rebiased. Transmit idle at tt settled at 7.146 mA (12.86 mW) from 1.1 to 3 us, while CI read 11.14 mW.
     - blocker
     - The power bench runs the LO from the start and reads each of the four settings from 1.5 to 2 us, which a 4 us
       run matched to 0.001 mW. Transmit was brought down by a pair current near 2.1 mA a side (ITX 40 uA, pair b's
       transmit source 100 uA) and an IF buffer that idles on 10 uA of IBP with its start-up boost held off in
       transmit.
     - power (``supply_power``), tt, every setting printed
   * - R18
     - At the receive-to-transmit edge pair a's gates and the bleed line stepped at once while the tap switch took
       50 ns, so X fell to 0.01 to 0.03 V and the p+ terminals of xtgpp and xtgnp stood 0.80 to 0.93 V forward of
       their wells on X for 70 to 190 ns.
     - major
     - MODE drives two lines through inverters with a resistor in one leg. The tap line closes the tap switch at once
       and opens it 61 to 173 ns after MODE falls, and the bias line TX applies the pair's transmit bias 59 to 154 ns
       after MODE rises and removes it at once. The wells of the pair-a switch PMOS stayed on X, which no longer falls
       under its receive level, and are now switched (R22 in section 9). Those of pair a's input switches moved to
       gap and gan.
     - function (own rows ``junction_forward`` and ``device_voltage``), both ranges, every corner
   * - R19
     - At -20 dBm of baseband at ss_cold XN swung down to 0.31 V through the quad's baseband impedance, and the
       same junction conducted 0.71 V forward on every baseband cycle.
     - major
     - The quad's transmit gate bias is lowered by a 5 uA transmit sink on its replica (0.28, 0.60 and 0.91 V at
       ss_cold, tt and ff_hot), so the switches stay in triode near the LO crossings, and the pair runs near 2.1 mA a
       side.
     - function (``junction_forward``) in steady transmit at -20 dBm, every corner; model bench (``tx_ip1db``,
       ``tx_ip1db_hl``)
   * - R20
     - In the high-linearity range the range line rt, driven by a minimum inverter with no decoupling, was pushed
       32 mV over VDD at each MODE edge, and the device voltage read 2.011 V at ff_hot. The bench ran the high-gain
       range only.
     - major
     - The range line has a W 4 and 8 um inverter and 0.5 pF to each rail, the mode line mb 1 pF to each rail, and
       the tap switch and divider shunt switch gates are driven by inverters decoupled to both rails. The function
       bench runs both ranges.
     - function (``device_voltage``), both ranges, every corner
   * - R21
     - Power-up in transmit with the LO off had no defined state. X rested at 0.16 V with the pair in triode and
       8 of 18 nodes had not settled at 1500 ns at ss_cold.
     - minor
     - The transmit operating point with the LO off is defined, with the pair saturated and X at 1.31 V (tt), 0.71 V
       (ss_cold) and 1.58 V (ff_hot). The start-up bench ramps the supply in both modes and holds both to the row,
       which both modes meet with the settle network of R24 (695, 880 and 628 ns at tt, ss_cold
       and ff_hot, the slower mode, CI run of commit 1e544b4).
     - startup (``if_buffer_startup``), both modes, every corner
   * - R22
     - Each IF pin carries -22 dBm of common mode at 4.86 GHz, above the -28 dBm of wanted IF per pin at -30 dBm of
       RF. No row covers it.
     - minor
     - Stated in the datasheet with its run.
     - rx_gain prints the level on each pin (``cm_4g86_ifp_dbm``, ``cm_4g86_ifn_dbm``)

8 Review of the changed plan
============================

The plan's new rules for transmit, power-down and the mode edges were reviewed by reading the plan and the built
netlists and working cases by hand. The findings on transmit and on the simulation time are listed below. P1 and P4
concern the power-down mode, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 32 23

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P2
     - The IF buffer had no consistent transmit state. A stiff clamp puts its 2 pF and 4 pF coupling capacitors on
       X (11 ohm at 2.43 GHz), and a soft hold of 2 kohm or more lets X's 24 mV/ns edge and LO ripple take a gate
       held at VDD to 2.17 to 2.24 V at ff_hot.
     - blocker
     - In transmit the buffer idles on 10 uA of IBP, so its gates stay on their own bias networks (40 kohm feedback
       and 18 kohm from IBP) at defined levels, and HOLD keeps the start-up boost off. No clamp is placed on X.
     - function (``device_voltage``, ``junction_forward``) through both edges; power (``supply_power``)
   * - P3
     - The edge order was right in one direction only. From transmit to receive the tap switch opened while the
       pair still drew about 5 mA and the tap source was at its trickle (X from 1.5 to 0.1 V, 2.31 V on a buffer
       device at ff_hot).
     - major
     - The bias line TX falls with MODE, so the pair's transmit bias, the tap source steering and the buffer's hold
       go first, and the tap switch opens 56 to 160 ns later, after pair b's gate has settled (within tens of ns of
       TX).
     - function (``junction_forward``, ``device_voltage``), both ranges, every corner
   * - P5
     - The simulation time was not recounted for the new rows. Settled power, both ranges of the sequence and the
       model's compression sweeps add about 85 CPU minutes, which takes CI to 32 to 38 minutes on 8 cores.
     - major
     - One function transient per range prints the gains, the mode-change times, the device voltages and the
       junctions, so the device_voltage bench is gone. The model bench runs the one transistor compression sweep that
       the transmit rows judge, so the transmit compression bench is gone.
     - CI time printed by ``.ci/run``: 1376 s and 9,002 CPU-seconds in the CI run of commit 1e544b4, with the function
       bench as one sequence across both ranges and the receive, power and isolation benches at 20 ps steps (design
       notes, section 8)

9 Review of the transmit repair
===============================

The transmit repair changes the architecture, so its plan (a transmit quad gate bias of its own, a pair current
set by the linearity, a balanced baseband drive, the IF buffer held off in transmit, and a timed order at each MODE
edge) was reviewed before it was built, with only the specification and the changed plan as input. The review
worked each case by hand at tt, ss_cold and ff_hot. The findings and the action taken on each are listed below.
The built repair was reviewed again by running variant decks of the fixture on the extracted core and IF buffer,
and its findings R22, R23 and R25 close the table. That R22 is not the minor point of section 7.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 32 23

   * - Ref
     - Failing case
     - Severity
     - Action
     - Covered by
   * - T1
     - A balun balanced by lowering its gain takes the pair's drive down with it. At the present differential gain
       of 4.46 the pair stays linear at -14 dBm (0.32 to 0.39 dB of compression), and below about 4.3 the transmit
       gain row loses its margin at ff_hot.
     - blocker
     - The balun is balanced by a bias leg of its own, not by its gain (R23). Its gain was then lowered by 0.8 dB
       for the compression at ss_cold, which the quad sets, and the transmit gain at ff_hot reads -3.32 dB, 0.68 dB
       inside the row.
     - tx_gain (``tx_gain``, ``tx_balun_balance``) and model bench (``tx_ip1db``), every corner; design notes
       3.16 and 3.20
   * - T2
     - A transmit gate bias with a crossing overdrive near 0.3 V, the LO trough at or above VSS and the peak turning
       the switch off cannot hold at ss_cold, where Y sits near 1.49 V. A clamped gate bias also loses the state
       with the LO off.
     - major
     - The gate bias is tabulated per corner in design note 1.21. At ss_cold the LO trough takes the gates 0.27 V
       under VSS. The gate lines carry no diffusion, and the divider's open shunt switch follows them through its
       capacitors to 0.29 V forward of the substrate, under the 0.3 V of the junction row.
     - function (``junction_forward``), ss_cold
   * - T3
     - An inverter that trips at a third of VDD does not mean that the tap switch is fully on at ss_cold, where its
       gate must be under about 0.17 V. The order must also include the centre-tap source, the quad gate bias, the
       divider switch and the IF buffer.
     - major
     - The tap switch's gate is driven by a stiff inverter and is on within about 13 ns, and the transmit bias
       follows at least 52 ns later (ff_hot). The centre-tap source steering, the quad gate bias, the buffer's hold and the
       divider shunt switch all follow the bias line.
     - function (``junction_forward``), every corner; design note 3.12
   * - T4
     - Resistive holds on the buffer gates cannot absorb X's 0.79 to 1.02 V step at a 72 to 80 ns time constant
       if X steps with the MODE pin.
     - major
     - Partly taken. The buffer is sequenced by the bias line, not by MODE, and its gates stay inside the rails in
       every sequence run, but X still steps by up to 1 V within tens of ns when the tap switch closes.
     - function (``device_voltage``, ``junction_forward``), every corner
   * - T5
     - Longer tails in the baseband balun leave the cascode gate without headroom at ss_cold (at most 1.32 V).
     - major
     - Taken with R23. The tails are L 1 um on their own leg, and wider input devices and cascodes make room for
       them, so the cascode gate sits at 1.30 V at ss_cold, 0.32 V under VDD. No common-mode feedback was built.
     - tx_gain (``tx_balun_balance``), every corner; design note 3.19
   * - T6
     - A transmit compression sweep of six powers in both ranges at three corners costs 36 transients.
     - major
     - The model bench runs the one transistor sweep that the transmit rows judge and stops a range's sweep once
       its 1 dB point is passed. The separate compression bench is gone.
     - model (``tx_ip1db``, ``tx_ip1db_hl``), every corner
   * - T7
     - The bias network draws near 0.63 mA, not the 0.4 mA budgeted.
     - minor
     - Not re-budgeted. The supply power is read settled in every setting.
     - power (``supply_power``), tt
   * - T8
     - A rule that X never falls under 0.8 V fails in normal receive (0.775 V at ff_hot).
     - minor
     - The rule is that X stays within 0.3 V of pair a's gate, which the junction row reads directly.
     - function (junction row), every corner
   * - R23
     - The baseband balun drove BBN about 1.55 times BBP. The input's signal current reached the shared bias string
       through xrbin and moved both tail gates, and the cascode gates on IBT followed the input common mode, so both
       sides moved in common mode. This set the transmit 1 dB point at ss_cold (-14.75 dBm).
     - major
     - The tails and the cascode gates hang on a 20 uA leg of their own (ITAIL, from the always-on PMOS mirror),
       which the input does not reach, and IBT sets only the input common mode. Tails of L 1 um at 0.3 V of Vds
       take BBN/BBP to 1.07 at every corner. The balun was then not the limit, so its degeneration was raised to
       1.16 kohm: the transmit 1 dB point is -12.99 dBm at ss_cold, and the transmit gain at ff_hot falls to
       -3.32 dB (design notes 3.18 to 3.20).
     - tx_gain (own row ``tx_balun_balance``, both ranges) and model bench (``tx_ip1db``, ``tx_ip1db_hl``),
       signoff sim at tt, ss_cold and ff_hot on commit f04cbd8, core and IF buffer extracted
   * - R22
     - At ss_cold in transmit with -14 dBm of baseband, the level of the transmit 1 dB rows, XN swung from 0.25 to
       1.55 V while gan sat near 1.0 to 1.1 V, so the p+ terminal of xtgnp stood 0.83 V forward of its well on XN.
       The junction row passed because the function bench read its junctions at -20 dBm only.
     - blocker
     - The wells of xtgpp and xtgnp are switched, onto X in receive by a W 2 um PMOS in the well that it drives and
       onto VDD by a W 2 um PMOS while TX is high. The function bench holds -14 dBm for two baseband cycles after
       its transmit window and prints that segment on its own. The largest junction at ss_cold is 0.2439 V on the
       divider shunt switch, as before the fix, and 0.19 V in the -14 dBm segment. Receive gain at ss_cold falls
       0.18 dB (design notes, 1.22, 1.23, 7.7 and 7.8).
     - function (own rows ``junction_forward`` and ``device_voltage``), both ranges, every corner, signoff sim on
       commit e46bc51, core and IF buffer extracted
   * - R25
     - The tap line fell 173 ns after MODE at ss_cold and 61 ns at ff_hot, while the documents gave about 60 ns.
     - minor
     - The delays are stated at each corner and the lines are unchanged: tap_on falls 94, 173 and 61 ns after MODE at
       tt, ss_cold and ff_hot, and TX rises 89, 154 and 59 ns after it. The function bench prints the delay of
       tap_on, bias_on and TX after each MODE edge (design notes, 3.21).
     - function (``tap_on_fall_ns``, ``tx_rise_ns`` and the other delays, printed and not judged), every corner,
       signoff sim on commit e46bc51
   * - R26
     - The datasheet said that each receive gain of the function rows is taken less 6 dB, while the function bench
       takes 6 dB off the high-gain receive gains only and nothing off the high-linearity ones, which is right.
     - minor
     - The datasheet's results section now gives the offset of each range (6 dB in the high-gain range, none in the
       high-linearity range), as the function bench applies it.
     - function (``RECEIVE_OFFSET_DB`` in benches/function.py) and doc/datasheet.rst section 6

10 Findings on the transmit circuit
===================================

The circuit with the timed mode lines, the lower transmit bias and the buffer's transmit hold was reviewed with
variant decks of the fixture on the extracted core and IF buffer. The findings on start-up are listed below with the
action taken and the bench or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 32 23

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - Transmit start-up with the LO off did not settle in 1500 ns. X moves 7 to 12 times as far as pair a's gates,
       which recover through 40 kohm and 5 pF after the balun has settled near 1030 ns at ss_cold, pair b's middle
       node takes 1.35 us, and the DC blocks recharge at 0.2 to 0.3 V/us on the transmit idle.
     - major
     - A settle pulse from an RC and inverters in the bias network precharges the balun's input capacitors,
       holds pair a's coupler plates at the level of ITX and pair b's middle nodes at VSS, and releases them once
       the balun has settled. In transmit the IF outputs are held at VSS, so the DC blocks need no charge (section
       11, design notes 1.20). On low-Vt devices both modes settled in 675 ns at tt, 855 ns at ss_cold and 533 ns
       at ff_hot (signoff sim of startup on commit bb7bd34, core and IF buffer extracted). On standard devices
       (commit 2a5cb50) transmit first took 1114 ns at ss_cold, because the SETTLE_B track ran beside gap in the
       drawn core (signoff run of commit 415bda4; design note 1.27). With the tracks moved apart both modes settle
       in 695, 880 and 628 ns at tt, ss_cold and ff_hot, the slower mode (CI run of commit 1e544b4,
       core and IF buffer extracted).
     - startup (``if_buffer_startup``), both modes, every corner, with the own rows ``startup_device_voltage``
       and ``startup_junction_forward``
   * - R27
     - After a 10 us ramp or short supply dropout the pulse does not fire, and transmit misses 1000 ns.
     - major
     - Unchanged. Datasheet and README state the 20 ns ramp.
     - Variant start-up decks, extracted core and buffer, outside CI

11 Review of the settle network
===============================

The settle network of R24 changes the architecture, so its plan was reviewed before it was built, by one reviewer
who had only the specification and the changed plan and worked the cases by hand. The findings and the action
taken on each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 32 23

   * - Ref
     - Failing case
     - Severity
     - Action
     - Covered by
   * - S1
     - At ss_cold and 1.62 V NMOS bypasses do not conduct at the levels that they must pass: ITX at 0.86 V or more,
       the balun's input common mode near 1.0 V and the IF output at 0.8 V or more, with 0.62 to 0.82 V of gate
       drive against a threshold of 0.88 to 0.96 V.
     - blocker
     - The first network used low-Vt PMOS with their wells on VDD, with an NMOS half where the level allowed.
       Since commit 2a5cb50 every settle switch is a standard device at a rail or in a well on the node that it
       passes: pair a's coupler plates are held by their own copies of the ITX diode, switched at VSS and fed
       40 uA through a PMOS with its well on its source (design notes 1.24, 1.27), the balun's bypasses sit in a
       well switched onto IBT during the precharge, whose current enters IBT at the rails (3.22), and the buffer's
       diode switches and PMOS gate holds are standard NMOS at 0 V and 0.47 to 0.59 V. The buffer's feedback
       switch on PRECHARGE_B is gone (2.12). At ss_cold the bypasses read 0.023 to 1.46 kohm and the hold's diode
       3.4 kohm, at most 1/12 of the resistor bypassed (design note 3.23). Pair a's input switches are standard
       PMOS in wells switched onto gtp and gtn in transmit (design note 1.26).
     - startup at ss_cold, which prints the release time of each line and the settle time of each node, with its
       own junction and device rows; operating points of single devices at the levels of the start-up bench's
       operating point at ss_cold read each switch's on-resistance (design note 3.23)
   * - S2
     - All bypasses were released together before the balun had settled. With its input resistors shorted, BBP
       settles to 10 mV at 634 ns at ss_cold, while the pulse ends near 500 ns, so X is 41 to 263 mV off at
       1000 ns.
     - blocker
     - The release is staged: PRECHARGE_B ends the balun's precharge, which adds 60 uA into IBT at the rails and
       takes it through a copy of the common-mode leg at three times the current (design note 3.22), at 269, 347
       and 224 ns (tt, ss_cold, ff_hot); SETTLE releases pair a's and pair b's holds at 445, 655 and 345 ns, and
       BUFFER_SETTLE the buffer's PMOS gates at 525, 793 and 397 ns (signoff run of commit 415bda4, core and IF
       buffer extracted). The holds no longer load ITX: each coupler plate has its own diode and 40 uA, so xtxa2
       and xpitx2, which gave ITX 120 uA against the first holds, are gone and ITX carries 40 uA (design note
       1.25).
     - startup (``if_buffer_startup``), which prints the release times, every corner, core and IF buffer
       extracted
   * - S3
     - With power-down shorting the RC capacitor, the RC resistor would carry 3 to 6 uA against the 1 uA
       power-down row.
     - major
     - Not built with this change, which adds no power-down pin. The pulse starts again whenever settle_rc is
       pulled to VSS, and xrsr's VDD end is left for the series switch that opens it in power-down.
     - the power-down bench, once power-down is built
   * - S4
     - From transmit to receive the transmit line opens the new feedback switch before X falls by about 1 V, and
       the 2 pF coupler takes the switch's n+ diffusion on GNP 0.38 to 0.48 V forward.
     - major
     - The buffer's diode switches follow DIODE, which closes with the centre-tap switch and opens about 150 ns
       after the tap line falls, once X has fallen. Each switch sits behind a 5 kohm resistor, so its diffusion is
       on DP, which stays near the output, and not on GNP. GNP itself carries no diffusion, and falls to -0.54 V
       as X falls at ff_hot. Across both MODE edges the largest junction forward bias was 0.084 V at ff_hot and
       0.087 V at tt, and the largest device voltage 1.996 V and 1.818 V (signoff sim of function on commit
       bb7bd34, core and IF buffer extracted). The diode switches are standard NMOS since commit 2a5cb50. In the
       signoff run of commit 415bda4 (core and IF buffer extracted) the largest junction is 0.1099 V at ff_hot and
       0.1187 V at tt, on pair b's middle node and not on the diode switches, and the largest device voltage
       2.0206 V at ff_hot, over the row on the series well switch xwns (design note 1.29), and 1.8442 V at tt.
     - function (``junction_forward``, ``device_voltage``), ff_hot and tt, core and IF buffer extracted
   * - S5
     - A closed feedback switch in transmit puts the 2 pF coupler on X into the buffer's output, up to 68 ohm and
       756 fF against the 150 fF budget, and one schematic point at tt was the only evidence.
     - minor
     - 5 kohm (XRSP, XRSN) in series with each diode switch, which still passes X's 2 pC step in about 10 ns.
       Transmit gain reads -2.75 dB at ff_hot and 1.60 dB at ss_cold, against -2.70 and 1.89 dB before
       (signoff sim of tx_gain on commit bb7bd34, core and IF buffer extracted).
     - tx_gain at ff_hot and ss_cold, core and IF buffer extracted
