===================
KUDAM design notes
===================

Each design failure met while the circuit was built is kept below with its cause and its fix. Figures are from
simulations of the block in its own testbench at tt unless a run is named.

1 Core
======

1.1 Transmit gain at -4.5 dB with the receive gate bias
   In transmit a quad PMOS is a current source from Y, not a cascode, so with the receive gate bias X collapsed and
   the pair left saturation. Transmit now has its own gate bias near VDD - |Vtp| - A from a narrower replica, and a
   MODE switch takes the receive shunt capacitor out of the LO divider, raising the gate swing from 0.30 V to 0.50 V.
   Together worth about 3.7 dB.

1.2 Mid-rail switches open at ss_cold and 1.62 V
   The transmission gates at X, the transmit input switches and the bleed switch had their PMOS wells on VDD, so both
   halves were near threshold at 0.8 V. The step read 8.9 dB and transmit gain -0.4 dB. Each PMOS half now has its
   own well tied to the terminal that stays highest, and the switches in bias legs switch gates only.

1.3 Forward-biased well in transmit
   A transmission-gate well tied to the pair gate was forward biased when X rose to 1.6 V in transmit and pumped
   pair a to 3 mA. That well is now tied to X.

1.4 Quad wells on Y
   Tying the quad wells to Y coupled X to Y through the drain junction and cost 0.7 dB of receive gain. The wells
   are on VDD.

1.5 Step collapse at ss_cold in the high-linearity range
   X rose near 0.85 V and pair a left its square-law region. Pair a was widened to 96 um and the high-linearity
   bleed ratio changed from 16.7 to 18.75.

1.6 Transmit replica over-biasing pair a
   A narrower replica finger fell in another model bin and biased pair a to 2.6 mA at ss_cold where 1.6 mA was
   meant. Every replica and diode now has the finger width of the device that it mirrors.

1.7 Slow quad gate bias
   With 80 kohm gate resistors the gate network had a 110 ns time constant in receive, which set a settle of over
   550 ns after every LO start and MODE edge. The resistors are now 8 kohm (about 12 ns), which is still a high
   impedance against the 1.1 pF of the LO divider at 2.43 GHz.

2 IF buffer
===========

2.1 Mirror ratio over corners
   With L = 0.15 um the PMOS mirror gave 0.78 mA at ss_cold and 1.5 mA at ff_hot, because the diode and the output
   device sit at different source-drain voltages. L = 0.18 um holds 0.91 to 1.27 mA.

2.2 Slow start-up
   The 1 nF DC block was charged only by the 1 mA PMOS, which took 0.9 to 1.4 us. A start-up boost sources several
   mA into the output while it is below one NMOS threshold and is off above it. A first version pulled the PMOS gate
   instead and overshot, and a second one failed to trip at ff_hot because its reference had another L than the
   diode. The boost now drives the output directly and matches the diode's L.

2.3 Compression at ss_cold
   With a large NMOS the self-bias loop shifted the NMOS bias when its curvature exceeded the PMOS's, giving
   -1.34 dB at 0.15 V of input. Matching the NMOS and PMOS gm brought it to -0.28 dB.

2.4 Return to receive
   After transmit the buffer needs 640 to 730 ns to rebias its 1 nF DC blocks. The function bench therefore opens
   its second receive window 800 ns after the MODE edge.

3 Baseband balun and bias
=========================

3.1 Miswired switches
   The receive pass device and the transmission gate on the centre-tap gate were connected with their terminals
   swapped, which put 30 to 60 mA on CT. Both were reconnected and checked by an operating point.

3.2 ITX 6 % low
   ITX and its diode had different finger widths and so different model bins. Both now use 4 um fingers.

3.3 Glitches on the bias lines
   Switching the receive sinks on their gate line dumped channel charge into IREF, giving 40 % glitches on IGP, ITX
   and IBT. The sink current is now steered to VDD in transmit, and IREF carries 1.5 pF to VSS.

3.4 Slow balun start-up
   Large decoupling capacitors on the balun's bias string took about 1 us to charge. They were removed and the input
   coupling time constant set to 75 ns.

3.5 Return of the centre-tap source
   After transmit the centre-tap source's gate (about 8 pF) recharges through a 50 uA diode, so I_CT and IBL need
   190 to 220 ns to settle within 1 %. A wider diode cascode saved only a third of that and halved the output
   resistance, so the matched version was kept and the benches settle longer.
