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
     - rx_compression (``rx_ip1db``), every corner
   * - R2
     - Transmit gain near -6 to -8 dB with a baseband balun gain near 1 and Y loaded by about 170 ohm.
     - blocker
     - Baseband balun gain near 2.5, full pair near 1.5 mA a side, X kept small.
     - tx_gain (``tx_gain``), every corner; extracted once the core is drawn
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
     - Not taken. The balun presents about 170 ohm, and the 1 dB point stays above -2 dBm at every corner.
     - rx_gain, rx_compression
   * - M2
     - The transmit gate bias may be set at the receive diode voltage, which removes one step at a MODE edge.
     - Not taken. The transmit gate bias comes from its own diode fed by ITX, and the function bench opens its
       transmit window 300 ns after the edge.
     - function
   * - M3
     - Transmit LO feedthrough with a small pair is near 40 dB in the worst of ten samples.
     - Pair devices sized for under 1 % current mismatch.
     - isolation (``lo_rf_isolation``), 10 samples at every corner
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
     - RANGE raises the pair's overdrive in transmit, and tx_gain reports the lower range too.
     - tx_gain (``gain_hl_db``, own row ``tx_gain_hl``)
   * - C2
     - The function row held every segment to -4 dB, so a receiver returning from transmit at -3 dB passed.
     - worst_gain_db takes each receive gain less 6 dB, so both receive segments are held to 2 dB.
     - function; ``test_worst_lowest_in_both_orders``
   * - C3
     - With 0.3 V of LO and one gate bias, the off switch never opens in transmit because Y sits at VDD.
     - Transmit has its own gate bias from a narrower replica, and MODE switches the shunt capacitor out of the LO
       divider, raising the gate swing from 0.30 V to 0.50 V.
     - tx_gain, every corner
   * - C4
     - A start-up bench that takes its final values from the end of the ramp passes a circuit that never starts.
     - Final values come from the operating point at full supply, and a node that never reaches it is reported
       with the whole run as its settle time.
     - startup; ``test_never_settling_node_is_a_lower_bound``
