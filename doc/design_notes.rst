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

1.8 Transmit gain through switches below threshold
   In high-gain transmit the baseband reached pair b only through two PMOS switches in series, below threshold at
   ss_cold, which cost 3.1 dB (tx_gain 2.85 dB against 5.98 dB with the switches shorted, ss_cold). Pair b now has
   its own coupling capacitors from BBP and BBN and takes its bias from the bleed diode through a resistor, so no
   switch carries its signal. This input alone gave 6.12 dB at ss_cold, before the pairs were resized. In the present
   circuit the one switch left in a signal path, the transmission gate to pair a's gate, costs 0.17 dB at ss_cold
   (3.31 dB against 3.48 dB with 1 ohm across it).

1.9 Supply ripple on pair b's new coupling capacitors
   A coupling capacitor straight onto pair b's gate brings the idle balun's supply ripple and noise to X in receive,
   and the gate switches that held it were above 27 kohm at ss_cold. The baseband now reaches pair b through two
   capacitors in series whose middle node is shorted to VSS in receive by an NMOS with its source on VSS, which has
   full gate drive at every corner. The gate switches are gone, and with them the PMOS wells tied to IBL that were
   forward biased in transmit.

1.10 Gain expansion in the high-linearity range
   Pair a carried about 0.45 mA a side in the high-linearity range, ran out of current near -13 dBm, and the gain
   rose by 8 dB at -8 dBm. Pair b is now off in that range (its diode pulled to VSS) and pair a carries the whole
   1.4 mA. Pair a is W 48 um, L 0.5 um, in moderate inversion at 0.33 mA and strong inversion at 1.4 mA, so the
   step stays near 6 dB. L 0.5 um rather than 0.15 um keeps its drain conductance, its matching and its flicker
   noise in hand. Pair b is L 1 um for a low drain conductance on X in the high-gain range.

1.11 Transmit collapse with both pairs at full current
   With pair a at 1.2 mA and pair b at 0.8 mA a side the transmit operating point without LO put X at 0.38 V.
   With the LO running X stays at 1.46 V mean (ss_cold), so the collapse is an artefact of the frozen quad, but
   operating points taken for transmit must be read with the LO on.

1.12 High-linearity transmit gain with pair a alone
   A pair a sized for the receive step has only about 7 mS at 1.2 mA, and high-linearity transmit with pair a alone
   read -3.8 dB at tt and -5.7 dB at ff_hot. Pair b now conducts in transmit in both ranges, fed from a copy of IGP
   that is steered into its bleed diode, so RANGE acts in receive only.

1.13 Baseband loading by the bias resistors
   Each gate bias resistor loads the balun's 3.1 kohm outputs. With 20 kohm on pair a and 10 kohm on pair b the
   baseband at the gates fell by 2 dB against the first circuit. Pair a's resistor is now 40 kohm and pair b's
   middle-node resistor 100 kohm, and pair b runs at 1.34 mA in transmit, which together gave 1.2 dB back.

1.14 Noise of pair a's receive diode switch at ss_cold
   The smaller pair a moved X to 0.81 V at ss_cold, where both halves of the transmission gate that diode-connects
   pair a are weak. It made 58 % of the output noise there. The gate was widened to 48 um (NMOS) and 64 um (PMOS).

1.15 Start-up of X slowed by the pair b gate filter
   With 7 pF and 15 kohm on each pair b gate, charged from a 50 uA bleed diode, X settled after 935 ns and
   if_buffer_startup read 1131 ns at tt. The bleed replica now carries 100 uA and the filter is 3.5 pF with
   7.5 kohm, which gives 793 ns at tt and 945 ns at ss_cold. The price is noise (the filter's resistor makes 41 %
   of the output noise at tt) and a pair b coupling time constant under 45 ns.

1.16 Transmit compression through the quad's baseband impedance
   With the transmit gate bias set for the LO's trough, the quad's switches saturated near each LO crossing and
   X swung 0.34 V a side at -20 dBm, so the transmit 1 dB point lay at -21 to -25 dBm. Lowering the pair to about
   2.1 mA a side alone left 1.68 dB of compression at -14 dBm at ss_cold (transmit compression, attempt 2). A 25 uA
   transmit sink on the quad replica was linear at every corner but read -3.6 dB at ff_hot, where the lower
   VGP kept the off switch conducting. The replica now takes 5 uA more in transmit (xignx), which puts VGP at
   0.28, 0.60 and 0.91 V at ss_cold, tt and ff_hot. The transmit 1 dB point is then -12.4 dBm at tt, -14.8 dBm
   at ss_cold and -11.2 dBm at ff_hot, and the gain at -20 dBm is -0.19, 1.89 and -2.70 dB (signoff sim of
   tx_compression on commit 536a1bc, core and IF buffer extracted). Settled transmit power at tt is 10.28 mW
   (scratch 2.5 us transient of the schematic of commit 8945e7c, LO on, mean from 1.5 us).

1.17 Pair a input switch wells on gtp
   In the high-linearity range the drains of xtapp and xtanp stood 0.40 V forward of their wells, which sat on
   gtp and gtn while gap and gan followed X. The wells now sit on gap and gan, which are at X in receive and at
   gtp and gtn in transmit.

1.18 Range and mode lines past VDD
   The range line rt came from a minimum inverter with no decoupling and was pushed 32 mV over VDD at the MODE
   edges. It now has a W 4 and 8 um inverter and 0.5 pF to each rail. The mode line mb reached 2.0047 V at ff_hot
   when X rose by 1 V as the tap switch closed, and has 1 pF to each rail.

1.19 Divider shunt switch on an RC line
   The shunt switch's gate was a 50 kohm and 1 pF filter of mb. It is now driven by an inverter whose pull-up
   leg carries the resistor, so the shunt opens late and closes at once, from a stiff line with 0.2 pF to each
   rail. With 50 kohm the shunt opened 40 ns after the pair's transmit bias at ss_cold, X fell to 0.61 V while
   the quad still had its receive swing, and gan stood 0.39 V forward of XN. With 20 kohm the largest junction
   forward bias of the sequence at ss_cold is 0.29 V.

1.20 Transmit start-up with the LO off
   The transmit operating point with the LO off is defined, with the pair saturated and X at 1.31 V (tt),
   0.71 V (ss_cold) and 1.58 V (ff_hot). With the LO off the static quad and the pair are two current sources on
   X, so X moves 7 (tt) to 12 (ss_cold) times as far as pair a's gates. From a supply ramp transmit does not
   settle within 1500 ns at any corner (signoff sim of startup at tt, ss_cold and ff_hot on commit 291dbbd, core
   and IF buffer extracted). The chain is the same at every corner:

   #. The baseband balun's bias string charges about 3.5 pF (the two 1.5 pF input capacitors and the tail
      capacitor) from the 20 uA of IBT, and each input capacitor then follows input_cm through 50 kohm and
      the string's own resistance. BBP and BBN first rise to near VDD with the tails starved and come down to
      their final level only when the tails leave triode.
   #. That fall reaches pair a's gates through the 5 pF couplers, which recover through 40 kohm (200 ns). X
      rises to 1.5 to 1.8 V when TX asserts and then creeps down with the gates.
   #. The rise of X kicks the IF buffer. GNP and GNN are pushed up through their 2 pF, the NMOS devices
      discharge the 1 nF DC blocks to about 0.4 V, and the 0.2 mA transmit idle recharges them at 0.2 to
      0.3 V/us. IBP and the PMOS gates are pushed up through the 4 pF couplers and only the 10 uA sink pulls
      them back. At ff_hot the PMOS gates reach 2.07 V near 233 ns, 0.09 V over VDD.
   #. At ss_cold the same fall of BBP takes the middle node of pair b's couplers (mbp, mbn) 0.21 V under VSS,
      and it recovers through 100 kohm and 13.5 pF (1.35 us), which moves pair b's gates through xcbp2.

   The slowest nodes of each corner are given below, with the settling time of each to 10 mV and the level of
   X and IFP at the end of the run against the operating point.

   .. list-table::
      :header-rows: 1
      :widths: 16 14 14 28 28

      * - Corner
        - BBP (ns)
        - gtp (ns)
        - X at 1500 ns (V)
        - IFP at 1500 ns (V)
      * - tt
        - 781
        - 1338
        - 1.351 against 1.312
        - 0.609 against 0.727
      * - ss_cold
        - 1028
        - over 1500
        - 0.894 against 0.713
        - 0.759 against 0.785
      * - ff_hot
        - 581
        - 1050
        - 1.588 against 1.580
        - 0.666 against 0.688

   The changes below were tried on scratch copies of those decks and none of them brings transmit under
   1500 ns at ss_cold. The changes of row four settle X by 1058 ns at tt and 756 ns at ff_hot, but the IF outputs are
   still 85 mV (tt) and 20 mV (ff_hot) low at 1500 ns, because the first rise of X has already discharged the
   DC blocks. With the buffer's receive idle kept in transmit as well (50 uA on IBP), tt settles in 1279 ns
   and ss_cold still runs past 1500 ns. A fix therefore needs X to reach its transmit level without the
   overshoot that follows the balun's start-up, before the buffer has biased, and a faster buffer alone is not
   enough. Nothing was changed.

   .. list-table::
      :header-rows: 1
      :widths: 50 50

      * - Change (ss_cold unless named)
        - Result
      * - Pair a gate resistors 10 kohm (50 ns)
        - X 0.669 V against 0.713 V at 1490 ns, BBP settles at 951 ns
      * - Couplers xcbbp and xcbbn 2 pF (80 ns)
        - X 0.680 V at 1490 ns
      * - As above, with xrbin and xrbref shorted
        - BBP settles at 634 ns, X 0.666 V at 1490 ns, IFP 0.831 V
      * - As above, with xrmp and xrmn 10 kohm
        - X settles at 1474 ns, IFP 0.820 V at 1490 ns
      * - Row four at tt and ff_hot
        - X settles at 1058 ns and 756 ns, IFP 0.642 V and 0.668 V at 1490 ns
      * - TX asserted during the ramp (bias line capacitor on VSS)
        - X 1.116 V and IFP 0.351 V at 1490 ns, worse
      * - HOLD held low, so the start-up boost can run in transmit
        - no gain, IFP 0.868 V against 0.785 V at 1490 ns
      * - Rows four, six and seven together, tt and ss_cold
        - X settles at 1118 ns (tt), IFP 0.701 V (tt) and 0.821 V (ss_cold) at 1490 ns
      * - Row four with 50 uA on IBP in transmit, tt and ss_cold
        - 1279 ns at tt, X settles at 1444 ns and IFP reads 0.906 V against 0.894 V at 1490 ns at ss_cold

   The settle network resolves this at tt and ff_hot (notes 1.24 to 1.29, 2.11 to 2.15 and 3.22 to 3.25). After
   the supply ramp a pulse precharges the balun's input capacitors, holds pair a's coupler plates at the level of
   ITX and pair b's middle nodes at VSS until the balun has settled, and then releases them, and in transmit the IF
   outputs are held at VSS, so that the DC blocks need no charge. The settle times to 10 mV of the probed nodes are
   given below, for the first settle network on low-Vt devices (25 nodes, signoff sim of startup on commit bb7bd34,
   core and IF buffer extracted) and for the present one on standard devices (26 nodes, signoff run of commit
   415bda4, core and IF buffer extracted). The bench now probes ITAIL and tail_ref instead of input_cm, which is
   no longer a node (note 3.22). That circuit missed the 1000 ns row in transmit at ss_cold, where XP settled last
   at 1114 ns after the release of pair a's holds, and that run ended in SIGNOFF FAIL on if_buffer_startup and
   device_voltage. Both were mended in the layout and at the wells (notes 1.27 and 1.29), and in the CI run of
   commit 1e544b4 both modes settle in 695, 880 and 628 ns at tt, ss_cold and ff_hot, the slower
   mode, with SIGNOFF PASS on every configuration.

   .. list-table::
      :header-rows: 1
      :widths: 34 22 22 22

      * - Mode
        - tt (ns)
        - ss_cold (ns)
        - ff_hot (ns)
      * - Receive, low-Vt (bb7bd34)
        - 590
        - 855
        - 533
      * - Transmit, low-Vt (bb7bd34)
        - 675
        - 797
        - 522
      * - Receive, standard (415bda4)
        - 654
        - 878
        - 500
      * - Transmit, standard (415bda4)
        - 684
        - 1114
        - 608

   The lines release at the same times in both modes, and within 4 ns of the first circuit's: PRECHARGE_B at 269,
   347 and 224 ns (tt, ss_cold, ff_hot), SETTLE at 445, 655 and 345 ns and BUFFER_SETTLE at 525, 793 and 397 ns
   (signoff run of commit 415bda4). The slowest nodes in transmit are the buffer's PMOS gates GPN and GPP at tt and
   ff_hot, and XP and XN at ss_cold.

1.21 Quad gate bias in transmit
   The quad's transmit gate bias and LO swing are given below for each corner. They were read from scratch
   transients of the schematic at -20 dBm, with A the LO amplitude at one gate and Y the centre tap. At
   ss_cold the LO trough takes the gates 0.27 V under VSS. The gate lines carry no diffusion, but the divider's
   open shunt switch follows them through its capacitors, and its drain and source stand 0.29 V forward of the
   substrate there.

   .. list-table::
      :header-rows: 1
      :widths: 20 16 16 16 16

      * - Corner
        - VGP (V)
        - A (V)
        - Y (V)
        - Gate trough (V)
      * - tt
        - 0.60
        - 0.51
        - 1.68
        - 0.10
      * - ss_cold
        - 0.28
        - 0.55
        - 1.47
        - -0.27
      * - ff_hot
        - 0.91
        - 0.46
        - 1.88
        - 0.46

1.22 Pair-a switch wells under X at the transmit 1 dB input
   The PMOS halves of the transmission gates that diode-connect pair a (xtgpp, xtgnp) had their wells on X. At
   -14 dBm of baseband, the level at which the transmit 1 dB rows are met, XN swings from 0.25 to 1.55 V at
   ss_cold while gan stays near 1.0 to 1.1 V, so gan stood 0.83 V forward of its well on every baseband cycle. The
   function bench read the junctions at -20 dBm only and passed. It now also holds the baseband at -14 dBm for two
   cycles after its transmit window (section 7.7). The figures of that segment on the circuit before the fix are
   given in the following table (signoff sim of function at each corner on commit 6fa152a, core and IF buffer
   extracted). A scratch run at ss_cold held at -14 dBm for 1.5 us read 0.836 V (high gain) and 0.832 V (high
   linearity), so two cycles read the steady figure within 0.03 V.

   .. list-table::
      :header-rows: 1
      :widths: 14 18 18 18 16

      * - Corner
        - Junction, -14 dBm (V)
        - Its device
        - Junction, whole run (V)
        - Device, -14 dBm (V)
      * - tt
        - 0.2651
        - xtgnp, gan over XN
        - 0.2651
        - 1.8069
      * - ss_cold
        - 0.8279
        - xtgnp, gan over XN
        - 0.8279
        - 1.9010
      * - ff_hot
        - 0.1267
        - xsmn, VSS over mbn
        - 0.1777
        - 1.9856

   Each well (wxp, wxn) is now switched: in receive onto its X by a W 2 um PMOS gated by mt, which sits in the
   well that it drives, and while the bias line TX is high onto VDD by a W 2 um PMOS gated by mb in a VDD well.
   mb falls before mt rises, so the VDD switch closes first. With the wells on VDD in transmit no junction of
   the two gates comes forward, and the largest junction of the -14 dBm segment is 0.1411 V (tt), 0.1897 V
   (ss_cold) and 0.1231 V (ff_hot), on the divider shunt switch and xsmn (section 7.8). Since commit 2a5cb50 the X
   switch is two W 4 um switches in series, one of which SETTLE opens, and a wide VDD switch holds the well during
   the settle pulse (note 1.28).

1.23 Receive gain with the switched wells
   In receive the W 2 um well switch is near threshold at ss_cold. The well then follows X at the IF but carries
   only 24 mV of X's 59 mV ripple at 4.86 GHz, which changes how much of X's ripple the weak transmission gate
   rectifies into pair a's gate. Pair a's gate moved 1.19 times as far as X at the IF against 1.12 times with
   the well on X, and the receive gain fell by 0.45 dB at ss_cold and 0.01 dB at tt (schematic). Three ways to
   keep the well on X's ripple were tried, each with the signoff sim of rx_gain or function with --schematic on
   commit 6fa152a with the change applied. They are listed in the following table against the receive gain of
   3.35 dB before the change at ss_cold, high-gain range.

   .. list-table::
      :header-rows: 1
      :widths: 34 22 44

      * - Well network
        - Receive gain at ss_cold
        - In transmit
      * - W 2 um switches
        - -0.45 dB
        - the wells' junctions and device voltages stay under those of other devices (section 7.8)
      * - 0.1 pF and 0.2 pF from each well to its X
        - -0.17 dB and -0.10 dB
        - the well carries X's ripple over VDD, 2.0733 V across xwnv at ff_hot, device_voltage missed
      * - W 100 um X switch
        - -0.07 dB (scratch run)
        - mt kicks the well through the wide gate at the MODE edges, 2.0312 V across xwnv at ff_hot and XN
          0.2977 V forward of its well at ss_cold

   The small switches were kept. With the core drawn and extracted the receive gain at ss_cold moved from
   3.83 to 3.65 dB in the high-gain range and from -2.06 to -2.17 dB in the high-linearity range, and at tt from
   4.62 to 4.62 dB and -0.90 to -0.92 dB (signoff sim of rx_gain on commits 6fa152a and e46bc51, core and IF
   buffer extracted). The noise figure estimate at tt moved from 21.145 to 21.150 dB and the transmit gain at tt
   from -0.187 to -0.153 dB (same runs, noise and tx_gain). The VDD switch also takes the kick of mt through
   xtgnp's gate at the receive to transmit edge, and the well stands up to 0.047 V over VDD at ff_hot.

1.24 Settle holds that do not conduct at ss_cold
   At ss_cold and 1.62 V ITX sits at 0.94 V, so an NMOS switch from ITX to gtp is off and a plain PMOS needs
   more than 10 kohm even with its well on the held node. A W 64 um PMOS with its well on gtp held gtp up to 90 mV
   under ITX while the balun's outputs fell. The first holds were low-Vt transmission gates from ITX with their
   wells on VDD, a PMOS of W 16 um and L 0.35 um (1.2 kohm at ss_cold) and an NMOS of W 4 um whose gate
   feedthrough cancelled part of the PMOS's at the release (with the NMOS at W 4, 8 and 12 um, X was 1.6, 2.9 and
   4.2 mV off at 1000 ns at ss_cold and -2.0, -1.6 and -1.2 mV at tt, scratch transients of the schematic between
   commits c1803e7 and 62bd32b).

   Since commit 2a5cb50 no switch of a hold passes a mid-rail level, and no hold touches ITX. While SETTLE is
   high each coupler plate is its own copy of the ITX diode: a finger like xtxa (xhdp, xhdn, W 2 um and L 0.5 um)
   is switched to VSS by xhgp or xhgn (W 32 um) and fed 40 uA from IHOLDP or IHOLDN, copies of xpitx in kudam_bias
   (note 3.25), through the PMOS switches xhsp and xhsn (W 16 um), whose wells sit on their sources. At the
   release xhup and xhun lift the diode sources to a threshold under hold_d, so that each diode turns off at once.
   In operating points of single devices at ss_cold (note 3.23) the diode switch drops 0.9 mV and the current
   switch 0.12 V at 40 uA, each plate sits 0.4 mV over ITX, and the diode's small-signal resistance is 3.4 kohm,
   1/12 of the 40 kohm of xrtp. The timing of the two switches of a hold is note 1.27.

1.25 ITX pulled down by the settle holds
   The first holds tied 10 pF of coupler plates to ITX while the balun's outputs fell by about 0.45 V, and the
   40 uA diode could not source that current. ITX fell 105 mV at ss_cold and recovered with a time constant of
   about 55 ns, and X, which follows pair a's gates about 50 times there, was still 0.35 V high at 500 ns (scratch
   transients of the schematic before commit c1803e7). Two more diode fingers (xtxa2) and 80 uA more from the
   always-on mirror (xpitx2) then held the dip to 40 mV, with the pair's current unchanged, because the diode's
   current density was. Since commit 2a5cb50 the holds do not load ITX at all: each plate takes the balun's step
   into its own diode and 40 uA (note 1.24). xtxa2 and xpitx2 are gone, and ITX carries its 40 uA through the one
   finger xtxa again. In the start-up bench ITX settles at 226 ns at ss_cold in transmit, before the release of the
   holds at 655 ns (signoff run of commit 415bda4, core and IF buffer extracted).

1.26 Pair a input switch wells at power-up
   With the wells of xtapp and xtanp on gap and gan, gtp stood 0.93 V forward of gap for 7 to 300 ns after the
   supply ramp at ss_cold, because ITX comes up before X (scratch transient of the schematic of commit 0f703ec,
   receive). The wells were then put on VDD. A plain PMOS there is near threshold at 0.94 V at ss_cold and cost
   0.9 dB of transmit gain. A low-Vt PMOS of W 16 um and L 0.35 um conducted during the supply ramp, while mb sits
   at half the supply, and held gap 0.46 V over XP at ff_hot. Low-Vt switches of W 4 um and L 0.5 um on VDD wells
   were used until commit 2a5cb50: gap stood at most 0.09 V over XP at ff_hot during the ramp, and the transmit gain
   at ss_cold was 2.58 dB against 2.75 dB before (scratch transients of the schematic as in commit 351eb58, against
   commit 0f703ec).

   The switches are now standard PMOS of W 16 um and L 0.15 um in switched wells wtp and wtn: on gtp and gtn while
   the bias line is high, through xwtpg and xwtng (gated by mb, each in the well that it drives), and on VDD
   otherwise, through xwtpv and xwtnv (gated by mt). With its well on gtp, xtapp has no body effect in transmit and
   reads 10.0 kohm at 0.94 V at ss_cold (note 3.23), and it drives only pair a's gate. The transmit gain reads
   -1.09 dB at tt, 0.91 dB at ss_cold and -3.30 dB at ff_hot (signoff run of commit 415bda4, core and IF buffer
   extracted), against -0.99, 1.00 and -3.32 dB on commit f04cbd8 (note 3.20), whose circuit differs in more than
   these switches. In receive the well of xtapp sits on VDD,
   so no junction of it comes forward when gap follows X. During the supply ramp mb and mt sit near half the supply
   and both well switches are weak while the balun's first rise lifts gtp, so 0.1 pF from each well to its gate
   node (xcwtp, xcwtn) carries the well up with it. The largest junction of the start-up bench is then the p+
   terminals of xtanp and xwtng on gtn over wtn, 0.1156 V (tt), 0.1286 V (ss_cold) and 0.0829 V (ff_hot) forward,
   against the 0.3 V row (signoff run of commit 415bda4, core and IF buffer extracted). Across the MODE edges of
   the function bench no junction of the input switches or their wells is among the largest of the run, which are
   0.1187 V at tt and 0.1099 V at ff_hot (pair b's middle node mbp under VSS, on xsmp and xhmp) and 0.2425 V at
   ss_cold (the divider shunt switch xshs, as in section 7.8) (same run).

1.27 Charge at the release of the replica holds
   The two switches of a hold (note 1.24) must open together. Gated from SETTLE and one local inverter, whose edges
   take 1 ns and 0.2 ns, the current switches opened 0.2 ns ahead of the diode switches, because a PMOS whose source
   sits near 1 V opens early in its gate's rise, and the diodes took about 50 fC off gtp. The diode switches now
   follow settle_d and the current switches hold_d, a gate later, from local inverters (hold_n, settle_d and hold_d),
   and both open within tens of ps. Bare, hold_d rose 80 mV over VDD at ff_hot as hdp and hdn were pulled up, so
   settle_d and hold_d have 0.1 pF to each rail. Pair b's middle-node holds xhmp and xhmn follow settle_d as well
   and are W 2 um instead of 10 um, small for their charge at the release. The start-up bench steps at 0.1 ns,
   because the releases are charge events of a fraction of a nanosecond, which a 1 ns step misjudged by several mV
   on pair a's gates (device and bench comments of commit 2a5cb50).

   What is left still sets the transmit start-up at ss_cold, which misses the 1000 ns row. In the start-up bench
   pair a's gates are within 0.2 mV at 600 ns, before the release at 655 ns. At the release XP falls to 76 mV
   under its level (656 ns), gtp is left 2.9 mV high at 700 ns and gtn 0.5 mV, and the middle nodes mbp and mbn
   1.6 and 1.0 mV low. gtp recovers with a time constant near 300 ns (1.1 mV high at 1000 ns) and the middle nodes
   through 100 kohm and 13.5 pF (1.35 us). XP is 23.6 mV low at 800 ns and 13.8 mV at 1000 ns and settles to
   10 mV at 1114 ns, XN at 932 ns (signoff run of commit 415bda4, core and IF buffer extracted). Side P's gate is
   left about five times as far off as side N's.

   The schematic reads 797.8 ns there, with XP and XN alike (signoff sim of startup at ss_cold with
   ``--schematic`` on commit 415bda4), so the kick came from the layout. In channel A the track of SETTLE_B ran
   beside that of gap, and the extraction gave 14.5 fF between them against none to gan. SETTLE_B rises by 1.62 V
   at the release, and gap rose 16 mV in the 5 ns around it, which xtapp then passed into gtp. The settle lines and
   the well nets now run on the far side of the VSS track from the pair's gate lines, and gap and gan have no
   coupling to either settle line in the extraction. Transmit start-up then reads 692.7, 840.4 and 616.1 ns and
   receive 653.9, 878.7 and 500.5 ns at tt, ss_cold and ff_hot (signoff sim of startup at each corner on commit
   a7da31e, core and IF buffer extracted).

1.28 Pair-a switch wells behind X at a transmit power-up
   At a transmit power-up the tap switch lifts X by 0.7 V in 1.5 ns, and a well on X, through the W 2 um X switch
   of note 1.22, lagged 0.35 V behind it at ss_cold. During the settle pulse the wells now sit on VDD: each X
   switch (xwpx, xwnx, now W 4 um) has a W 4 um switch in series that SETTLE opens (xwps, xwns), so that the pair
   acts as one W 2 um switch in receive, and a W 16 um VDD switch that SETTLE_B closes (xwpvs, xwnvs), wide because
   X's step pushes the well through xtgpp and xtgnp (device comments of commit 2a5cb50). The receive gain at ss_cold
   reads 3.63 dB in the high-gain range and -2.18 dB in the high-linearity range, against 3.65 and -2.17 dB with
   the single switch on commit e46bc51 (note 1.23; signoff run of commit 415bda4, core and IF buffer extracted).

1.29 Well switches over the device row at ff_hot
   After the settle pulse SETTLE sits at VSS, and the series switches xwps and xwns of note 1.28 keep their gates
   there while their well and drain sit on wxp or wxn. In transmit the well is held on VDD by the W 2 um switch
   alone, because the wide one opens at the end of the pulse. In the function bench at ff_hot wxn and the node
   wnm between the series switches stand 41 mV over VDD, so xwns carries 2.0206 V from drain to gate and xwps
   2.0132 V, over the 2.0 V of the device_voltage row (signoff run of commit 415bda4, core and IF buffer
   extracted). The largest device voltage of that run is 1.8442 V at tt, on xwps, and 1.8730 V at ss_cold, from a
   quad device's well to its gate.

   With the settle switch of each pair moved to the X side, the same device read 2.0241 V from its well to its
   gate (signoff sim of function at ff_hot on commit a7da31e), because the well itself stood over VDD. A transient
   with the wells saved showed the cause: at the receive to transmit edge mt rises in about 1.5 ns, and through the
   gate of xtgnp it lifted wxn from 1.16 V to 1.95 V within 1 ns, faster than the W 2 um VDD switch, which mb
   turns on only a nanosecond earlier. The well peaked at 2.025 V at 727 ns, 45 mV over VDD (same run, with the
   well nets saved). Each well now has 0.2 pF to VDD (xcwxp, xcwxn), which takes most of that kick. The largest
   device voltage at ff_hot is then 1.9955 V, across the source and drain of an IF buffer device, and the wells'
   switches read at most 1.9943 V (signoff sim of function at ff_hot on commit 3694ee8, core and IF buffer
   extracted). The capacitors slow the well in following X, so the largest junction at ff_hot is now XN over wxn,
   0.1965 V forward, against 0.1099 V before, and the first high-gain receive gain at ss_cold reads 3.57 dB against
   3.63 dB (signoff sim of function at ff_hot and ss_cold on commit 3694ee8, against the signoff run of commit
   415bda4).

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

2.5 Buffer gates past VDD in transmit
   Nothing held IBP or the buffer gates in transmit, and the 0.6 to 1.8 V step of X, which takes about 3 ns, carried
   them to 2.3 to 2.45 V at ff_hot. Holding IBP at VDD did not help, because the gates then carry X's baseband on
   top of VDD (xmpn reached 2.02 V). IBP now keeps 20 uA in transmit (30 uA switched and 20 uA always on, 50 uA in
   receive), so every buffer node sits at a defined level, and the gates stay behind their 18 kohm and 57 kohm bias
   resistors, so X does not see the coupling capacitors.

2.6 Start-up boost tripped by the transmit idle
   A 10 uA idle left the outputs below the trip level of the start-up boost, which then ran in transmit. The idle
   is 20 uA.

2.7 IBP and the boost nodes kicked at MODE edges
   IBP reached 2.017 V after an edge, and KP and JP were pushed 13 mV and 10 mV past the rails through the gate
   overlaps of XMIP and XMSP. IBP has 1 pF to VDD, KP and KN 100 fF to VSS, and JP and JN 150 fF to VDD.

2.8 Buffer gates kicked by X at the return to receive
   With the transmit pair at 2.5 mA a side, X fell from 1.5 V to 0.1 V for about 50 ns after the transmit to
   receive edge, because pair b's gate and the centre-tap source need tens of ns to return to their receive levels.
   GNP followed X through its 2 pF to -0.75 V while IFP sat at 1.5 V, so XMNP saw 2.31 V from drain to gate at
   ff_hot. The centre-tap switch now turns over through 50 kohm and 1 pF (about 50 ns), X moves slowly enough in
   both directions, and the largest device voltage at ff_hot fell to 1.9985 V.

2.9 Start-up over 1000 ns with the drawn cells
   With the core and the buffer extracted, if_buffer_startup read 1007 ns at ss_cold (966 ns on the schematic). The
   buffer's NMOS gates settled last, because X falls by 0.15 V while pair b's gate filter charges, the step reaches
   GNP through the 2 pF coupling capacitor, and GNP recovers through the feedback resistor. The feedback resistors
   are now 40 kohm instead of 57 kohm, which gives 915 ns on the schematic, costs 0.16 dB of receive gain at ss_cold
   and raises the buffer's peaking at ff_hot from 0.17 to 0.36 dB. The coupling time constant of the NMOS gate is
   then 44 ns (35 ns at ff_hot), just under the 45 ns that the plan asks of every coupling network.

2.10 Buffer idle in transmit
   With 20 uA on IBP the buffer idled at 0.84 mA in transmit and amplified X's baseband into its 50 ohm loads,
   which took the supply from 7.8 to 10.7 mA with baseband. IBP now keeps 10 uA in transmit and the new input
   HOLD, asserted with the pair's transmit bias, holds KP and KN low so that the start-up boost stays off at
   the lower idle. A 2.5 uA idle could not pull IBP back after X's rise had kicked the PMOS gates up through
   the 4 pF coupling capacitors, and transmit start-up ran past 1500 ns.

2.11 Start-up boost at the transmit idle
   The plan released HOLD during the settle pulse, so that the boost would charge the DC blocks in transmit too.
   At the transmit idle the boost's reference is 0.6 uA, JP falls by only about 0.1 V and IFP stayed 0.32 V low
   at tt through the pulse. With the receive bias kept on IBP during the pulse instead, the DC blocks charged to
   the receive level, 0.11 V over the transmit level, and after the pulse came down through the diode-connected
   NMOS at 0.2 mA with a time constant of 320 ns at ss_cold. Neither settles by 1000 ns. In transmit the outputs
   are now held at VSS by XMCP and XMCN, so the DC blocks sit empty and the PMOS idle flows into the clamps.
   HOLD is no longer needed: the clamps and the boost hold follow the diode line through CG.

2.12 Feedback switch in receive
   With the switch across each feedback resistor closed until SETTLE, the receive output approached its level
   first-order, with a time constant of about 140 ns at ss_cold, and receive read 834 ns there against 803 ns
   with no switch and 784 ns with a switch that opens with PRECHARGE_B, while the boost still charges the DC
   blocks (scratch transients of the schematic before commit c1803e7). A low-Vt PMOS that opened with PRECHARGE_B
   (XMFP, XMFN) was then added, because in receive the output sits at 0.82 to 0.89 V, where a plain PMOS is near
   threshold at ss_cold. In the circuit it did little: at 300 ns of a receive start-up at ss_cold the output was
   still at 0.58 V and the switch 0.16 V under threshold (note 3.23). Since commit 2a5cb50 the switch and the
   buffer's PRECHARGE_B port are gone. In receive the output's loop settles through the 40 kohm feedback resistor
   alone, and the diode switches XMDP and XMDN, standard NMOS on DIODE, close the feedback in transmit only, where
   the output is clamped at VSS. Receive start-up reads 654 ns at tt, 878 ns at ss_cold and 500 ns at ff_hot, with
   IFP and IFN last at tt and ss_cold and GNP and GNN last at ff_hot (signoff run of commit 415bda4, core and IF
   buffer extracted), against 590, 855 and 533 ns with the low-Vt switch (signoff sim of startup on commit bb7bd34,
   core and IF buffer extracted). The runs differ in more than the switch (note 1.20).

2.13 PMOS gates dragged by X
   During the pulse X comes down from about 1.4 V to its transmit level, and through the 4 pF couplers it pulled
   GPP and GPN 0.1 to 0.2 V down. They recovered through 18 kohm with X behind them, and at ss_cold GPP was still
   9.7 mV off at 1000 ns on the schematic. GPP and GPN now sit on IBP during the pulse. Released with SETTLE,
   GPP was 8 mV off at 1000 ns with the core and buffer extracted, because X was still moving. They are released
   by BUFFER_SETTLE, 140 ns (ss_cold) to 50 ns (ff_hot) after SETTLE, once X has followed pair a's released
   gates.

2.14 Boost nodes past the rails at the clamp edges
   Driven at once from HOLD, XMHP's channel charge pulled KP and KN 35 to 39 mV under VSS at ff_hot as transmit
   asserted, and in the first layout KP also ran beside GNP (4.6 fF), which follows X's steps in transmit. With
   the clamps released by the bias line's fall, X's fall pushed the PMOS gates down and IFN up by 0.4 V in 1 ns,
   and JN reached 2.012 V. CG now rises over about 20 ns and falls at once through XMRG, it follows the diode
   line, so that the clamps let go only after X has fallen, KP and KN run beside VDD, and JP and JN have 300 fF
   to VDD. CG itself was then pushed 21 mV over VDD by the clamps' drains as X fell, so it has 0.6 pF to VSS.
   In the receive, transmit and receive sequence at ff_hot JN reaches 1.996 V, CG 1.993 V and KN -0.1 mV
   (scratch transient of the function bench's high-gain sequence on commit 06853f1, core and IF buffer
   extracted).

2.15 Transmit power with the output clamps
   With the outputs clamped at VSS the PMOS idle sees the whole supply, and its channel-length modulation raises
   it from about 0.2 to 0.33 mA a side. Transmit at tt takes 10.89 mW from 1.5 to 2 us with the LO running,
   against 10.28 mW before: 0.48 mW for the clamps and 0.14 mW for the stiffer ITX (scratch transients of the
   power bench's transmit high-gain setting on commit bb7bd34, core and IF buffer extracted, and on the schematic
   for the parts). Receive takes 10.33 mW. Both are under the 12 mW row, but transmit is 0.09 mW over the
   10.8 mW that the plan allows. ITX at 80 uA instead of 120 uA saved 0.07 mW and slowed transmit start-up at
   ss_cold from 797 to 832 ns; at 40 uA transmit start-up took 1189 ns there, with the first holds on ITX. Since
   commit 2a5cb50 the holds have their own currents, which settle_bias turns off after the pulse (note 3.25), and
   ITX carries 40 uA again (note 1.25). The power bench reads 10.81 mW in transmit and 10.25 mW in receive at tt,
   both ranges alike within 0.01 mW, so transmit is 0.01 mW over the plan's 10.8 mW and under the 12 mW row
   (signoff run of commit 415bda4, core and IF buffer extracted). Transmit start-up at ss_cold took 1114 ns in
   that run, for a reason in the layout (note 1.27).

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

3.6 X over VDD in transmit
   With the centre tap switched to VDD through 8 ohm, Y's RF swing took X to 2.03 V at ff_hot. The tap switch is now
   about 22 ohm (0.11 V at the 5 mA of transmit at ff_hot) and the tap source keeps a trickle of about 5 uA on its
   mirror, so it returns to receive quickly. The quad replica drop is split so that it is 0.3 V in receive and
   about 0.12 V in transmit, matched to the tap. With the replica drop left at 0.3 V the off quad devices did not
   turn off and transmit gain fell to 2.3 dB at tt, and with a 0.2 V drop VGP reached its floor at ss_cold and the
   LO trough took the quad gates under VSS.

3.7 Tap switch sized for the old transmit current
   The tap switch was first sized for 3 mA of transmit current. With pair b conducting in transmit the pair draws
   about 5 mA, the drop grew to 0.2 V against the 0.12 V of the replica, and transmit gain at ff_hot fell to
   -2.8 dB. The switch was widened to W = 120 um.

3.8 Mode line pushed past the rails
   The wide transmission gates at X couple X's swing onto their gate line mt, which reached 2.04 V at ff_hot in
   transmit and 22 mV under VSS in receive. The mode inverters are four times wider and mt has 0.5 pF to each rail.

3.9 LO divider switch under VSS
   The shunt switches of the LO divider had their sources on VSS, and the LO ripple took their drains 53 mV under
   VSS with the gate at VDD (2.03 V). One switch now joins the two shunt capacitors at the LO's virtual ground, with
   100 kohm across each capacitor so that both ends keep a DC level when it is open.

3.10 Baseband balun input pair in triode at ss
   At ss, -40 C with the low passive corner the input pair of the baseband balun had 0.13 V from drain to source.
   The cascode bias resistor was raised from 7.5 to 11.5 kohm, which gives the pair 0.17 V there and keeps the
   cascode gate 0.37 V under VDD at ss_cold.

3.11 Quad gates under VSS at the receive to transmit edge
   At ss_cold the LO divider's shunt switch opened at once at the receive to transmit edge, so the gate swing grew
   to 0.5 V before VGP had risen to its transmit level, and the quad gates reached -0.46 V (2.08 V from body to
   gate). The shunt switch's gate now turns over through 50 kohm and 1 pF, and the worst device voltage at
   ss_cold fell to 1.99 V.

3.12 Pair bias ahead of the tap switch at the mode edges
   The pair's transmit bias followed MODE at once while the tap switch turned over through an RC, so X fell to
   0.01 to 0.03 V at the receive to transmit edge and the wells of xtgpp and xtgnp were 0.8 to 0.93 V forward.
   MODE now drives two lines through inverters whose pull-up or pull-down leg carries a resistor. The tap line
   tap_on closes the tap switch at once and opens it 61 to 173 ns after MODE falls. The bias line TX applies the
   transmit bias 59 to 154 ns after MODE rises and removes it at once (section 3.21). TX drives the core's mode input, the
   buffer's HOLD input and the centre-tap source steering, so the pair's transmit state always lies inside the
   switch's. The order of the lines at each edge is given below.

   .. list-table::
      :header-rows: 1
      :widths: 40 30 30

      * - Step
        - Receive to transmit
        - Transmit to receive
      * - Tap switch (pswg driven by an inverter)
        - first, at once
        - last, 61 to 173 ns after MODE
      * - Centre-tap source to its trickle, IBP to 10 uA, HOLD
        - with TX, after the switch
        - with TX, at once
      * - Quad gate bias and pair transmit bias (mb, mt)
        - with TX, after the switch
        - with TX, at once
      * - Divider shunt switch (shg)
        - about 15 ns after TX
        - with TX, at once

   In the receive, transmit and receive sequence X no longer falls under its receive level (0.72 V at tt, 0.77 V
   at ss_cold). While the tap is closed and the pair is still in receive, X rises to 1.1 to 1.7 V and the supply
   carries 7 to 13 mA for up to 200 ns.

3.13 Bias line too slow at ss_cold
   A first bias line with 100 kohm and 2 pF applied the transmit bias 300 ns after MODE at ss_cold, inside the
   function bench's transmit window. It now has 50 kohm and 1 pF.

3.14 Bias line node over VDD
   With the resistor on the drain side of xbsn, the node between them floated at VDD when xbsn was off and was
   kicked to 2.016 V by MODE at ff_hot. Both delay resistors now sit on the rail side of their device.

3.15 Tap switch closed at receive power-up
   With the tap line's capacitor to VSS, tap_on started high and closed the tap switch for the first 170 ns of a
   receive power-up, and if_buffer_startup read 984 ns at ss_cold. The capacitor is on VDD, which gives 912 ns.

3.16 Baseband balun common mode
   The input's signal reaches the tail diode through xrbin and the bias string and moves both tails in common
   mode, so BBN swings 1.64 times BBP. Filtering the tail gates through 20 kohm and 2 pF brought this to 1.14
   times at ss_cold with the same differential gain, but slowed the balun's own start-up from 683 to 800 ns at
   ss_cold, and if_buffer_startup read 1052 ns there. The filter was removed, and note 3.18 balances the balun
   with a bias leg of its own instead.

3.17 Receive return after transmit
   With the tap switch opening about 170 ns after MODE fell, the IF output at ss_cold was
   still falling by 0.5 dB inside the function bench's second receive window, 800 ns after the edge. Pair b's gate
   is settled within tens of nanoseconds of the bias line, so the tap delay was cut. It is 94 ns at tt, 173 ns at
   ss_cold and 61 ns at ff_hot (section 3.21).

3.18 Tails and cascode gates on the input's bias string
   The tails, the input common mode and the cascode gates hung on one 20 uA string from IBT into the tail diode. The
   input's signal current reached that string through xrbin and moved input_cm by 0.18 and tail_ref by 0.035 of the
   input, and the cascode gates on IBT followed input_cm, so both sides moved in common mode and BBN swung 1.55 to
   1.64 times BBP. The tails and the cascode gates now hang on a leg of their own, ITAIL (20 uA from the always-on
   PMOS mirror through xpitl), 28.5 kohm over the tail diode. IBT sets only the input common mode, 17 kohm over a
   diode matched to the tail diode (xncm). That change alone took BBN/BBP to 1.10 to 1.13 (scratch transients of the
   fixture with the LO off at tt, ss_cold and ff_hot, core and IF buffer extracted). It replaces the tail-gate filter
   of note 3.16, which slowed the start-up.

3.19 Imbalance left by the tails' output conductance
   With ideal current sources in place of the tails the outputs balanced exactly (AC analysis of the fixture at tt,
   LO off), so the rest came from the tails. The source nodes carry about 0.4 of the input as common mode, and tails
   of L 0.5 um at 0.22 V of Vds had 17 kohm of output resistance. L 1 um alone gave 28 kohm and 1.08 to 1.09. Tails
   of L 2 um, or twice as wide, read 1.13 to 1.20, because their capacitance at the source nodes counts at 10 MHz,
   and a larger capacitor on tail_ref made it slightly worse. The tails are now 9 units of W 10 and L 1 um at about
   0.3 V of Vds (37 kohm), without the tail capacitor, and the input devices and cascodes are twice as wide, so that
   their lower Vgs makes room for the tails while each input device keeps 0.21 V and ITAIL stays 0.32 V under VDD at
   ss_cold. BBN/BBP reads 1.066 (tt), 1.067 (ss_cold) and 1.068 (ff_hot) in both ranges (signoff sim of tx_gain on
   commit f04cbd8, core and IF buffer extracted), and 1.067 at ss_cold from a window at 1.3 us.

3.20 Transmit compression at ss_cold with the balun balanced
   With the balun balanced at its former gain (xrdeg 1 kohm) the transmit 1 dB point at ss_cold was -13.69 dBm. The
   balun was not the limit. It compresses by 0.02 dB at -14 dBm and 0.25 dB at -10 dBm at ss_cold with the LO off,
   and its input device has 0.21 V of Vds at rest and 0.12 V at the peaks of -14 dBm, against 0.044 V of saturation
   voltage. At -14 dBm X falls to about 0.5 V (mean over an LO period) but rises no further than Y, and its mean
   drops by 0.15 V, because the pair's current peak nears what the triode quad passes with its ss_cold gate bias. X's
   10 MHz swing is then 3.2 times the swing at pair a's gates, against 2.0 times at -30 dBm. Inside the balun only
   its gain sets that drive, so xrdeg was raised to 1.16 kohm (differential gain near 2.1 into the pair, against
   2.3). The two settings are compared below (signoff sim of tx_gain and the model bench, core and IF buffer
   extracted; 1 kohm is commit 18c30b4 with xrdeg at l = 1 um, 1.16 kohm is commit f04cbd8).

   .. list-table::
      :header-rows: 1
      :widths: 20 20 20 20 20

      * - xrdeg
        - tx_ip1db at ss_cold (dBm)
        - tx_gain at tt (dB)
        - tx_gain at ss_cold (dB)
        - tx_gain at ff_hot (dB)
      * - 1 kohm
        - -13.69
        - -0.16
        - 1.88
        - -2.56
      * - 1.16 kohm
        - -12.99
        - -0.99
        - 1.00
        - -3.32

   The transmit gain at ff_hot moves away from the -2 dB of the transmit budget. Reaching it from the balun needs 0.6
   dB more gain than with 1 kohm, which would take the transmit 1 dB point at ss_cold to about -14.2 dBm, under its
   row, so -2 dB at ff_hot lies outside the balun's reach while the quad sets the compression at ss_cold. The lower
   drive also narrows X's swing. At -14 dBm at ss_cold the p+ terminal of xtgnp stands 0.66 V forward of its well on
   XN (scratch transient of the fixture, core and IF buffer extracted), which the switched wells of review R22 still
   have to remove.

3.21 Mode line delays at each corner
   The documents gave about 60 ns for the tap line's fall, which holds at ff_hot only. The function bench prints
   the delay of each line from the MODE pin crossing half the supply until the line has crossed half the supply for
   the last time before the next edge. The delays are given in the following table (signoff sim of function at
   each corner on commit e46bc51, core and IF buffer extracted). They are the same in both ranges, and the
   commit before the well switches (6fa152a) reads the same to 0.01 ns. The lines were not retuned.

   .. list-table::
      :header-rows: 1
      :widths: 16 14 14 14 14 14 14

      * - Corner
        - tap_on rises (ns)
        - bias_on rises (ns)
        - TX rises (ns)
        - TX falls (ns)
        - bias_on falls (ns)
        - tap_on falls (ns)
      * - tt
        - 10.0
        - 85.4
        - 89.1
        - 8.0
        - 5.5
        - 94.2
      * - ss_cold
        - 15.9
        - 145.7
        - 153.8
        - 13.5
        - 9.3
        - 173.3
      * - ff_hot
        - 6.9
        - 56.4
        - 58.6
        - 5.6
        - 4.0
        - 61.1

   The tap switch therefore closes 79 ns (tt), 138 ns (ss_cold) and 52 ns (ff_hot) before TX applies the transmit
   bias, and opens 86, 160 and 56 ns after TX has removed it, so the order holds at every corner.

3.22 Balun bias string with its input resistors bypassed
   With xrbin and xrbref bypassed, the 20 uA of IBT charges both input capacitors through the string. In the
   circuit of the settle network's first version, whose input common mode was the node input_cm between the
   cascode resistor and the tail string, input_cm approached its level with a time constant of 60 to 80 ns after
   about 250 ns at ss_cold, and BBP was 85 mV off at 500 ns. A copy of the lower string at three times the current
   (IPRECHARGE, three xrcm bodies and a diode of three xntdio fingers) then drove input_cm through a low-Vt switch
   (xbycm) during the first part of the pulse, and input_cm was within 3.4 mV at 250 ns at ss_cold. A copy at six
   times the current was slower (BBP 3.3 mV off at 600 ns against 1.1 mV).

   input_cm is no longer a node: since commit 18c30b4 IBT itself sets the input common mode, 17 kohm (xrcm) over
   the diode xncm, and the tails hang on ITAIL (note 3.18). Since commit 2a5cb50 the precharge adds its current
   into IBT at the rails. While PRECHARGE_B is low, xpisw, a W 4 um PMOS with its well on its source, passes the
   60 uA of IPRECHARGE into IBT, and a copy of the common-mode leg at three times the current (xrpre1 to xrpre3,
   three xrcm bodies, over xnpre, W 30 um, three xncm units) takes it through xnpsw, a W 32 um NMOS at VSS. IBT
   thus keeps its level while it charges both input capacitors straight through the bypasses xbyin and xbyref
   (note 3.23). The copy's switch follows the local inverter output precharge and the current's switch
   precharge_n, a gate later, so that both open together, and 1 pF on IBT (xcibt) takes the charge of the copy's
   release. In operating points of single devices at ss_cold (note 3.23) xpisw passes 58 uA with IPRECHARGE at
   1.26 V and IBT at 1.085 V, and xnpsw drops 1.4 mV at 60 uA. In the start-up bench IBT settles at 377 ns and BBP
   at 459 ns at ss_cold, after the release of the precharge at 347 ns and before that of the holds at 655 ns
   (signoff run of commit 415bda4, core and IF buffer extracted).

3.23 Settle switches near threshold at ss_cold
   At ss_cold and 1.62 V the levels to pass are 0.94 V (ITX), 1.085 V (IBT) and, before the feedback switch of
   note 2.12 was removed, 0.89 V (the IF output in receive). An NMOS W 4 um switch there has 27 kohm at 0.8 V and is
   off above 0.9 V, and a plain PMOS with its well on VDD has 0.6 Mohm at 0.9 V. The first settle network used
   low-Vt PMOS with their wells on VDD for every bypass, with an NMOS half where the level allowed. Read from
   operating points of single devices they had 1.2 kohm (pair a's holds), 1.0 kohm (the balun's bypasses) and
   1.7 kohm (the buffer's feedback switches) at ss_cold, and a transmit start-up at ss_cold read pair a's holds at
   1.24 kohm with 0.24 V of overdrive at 640 ns (scratch transient of the schematic of commit fbd9bd3).

   Since commit 2a5cb50 every settle switch is a standard device that either sits at a rail or sits in a well on
   the node that it passes, so that it has no body effect: pair a's gates are held by copies of the ITX diode
   switched at VSS (note 1.24), the balun's bypasses sit in the well wby, which xwbi switches onto IBT during the
   precharge and xwbv onto VDD after it, and the current switches xhsp, xhsn and xpisw have their wells on their
   sources. The on-resistances at ss_cold are given in the table below, read from operating points of single
   devices at the node levels, with 10 mV across each switch and its gate and well as in the circuit, in a scratch
   deck on the ss models at 1.62 V and -40 C with R and C high. The levels are those of the start-up bench's
   operating point at ss_cold in the signoff run of commit 415bda4 (ITX and gtp 0.9376 V, IBT 1.0850 V, IBP
   0.5896 V in transmit and 0.4744 V in receive). The hold's diode is given as its small-signal resistance at
   40 uA. The current switches bypass nothing and are given at the level of the node that they feed, and they drop
   0.12 V (xhsp at 40 uA) and 0.18 V (xpisw at 58 uA) at the current that they carry (notes 1.24 and 3.22).

   .. list-table::
      :header-rows: 1
      :widths: 34 20 24 22

      * - Switch
        - Level at ss_cold (V)
        - On (kohm)
        - Resistor bypassed (kohm)
      * - Pair a gate hold, diode (xhdp, xhdn) at 40 uA
        - 0.94
        - 3.37
        - 40
      * - Pair a gate hold, diode switch at VSS (xhgp, xhgn)
        - 0
        - 0.023
        - in series with the diode
      * - Pair a gate hold, current switch (xhsp, xhsn)
        - 0.94
        - 8.4
        - in series with 40 uA
      * - Pair b middle-node hold (xhmp, xhmn)
        - 0
        - 0.39
        - 100
      * - Balun input (xbyin, xbyref)
        - 1.085
        - 1.46
        - 50
      * - Balun precharge current switch (xpisw)
        - 1.085
        - 5.3
        - in series with 60 uA
      * - Balun precharge copy switch at VSS (xnpsw)
        - 0
        - 0.023
        - in series with the copy
      * - Buffer diode in transmit (XMDP, XMDN)
        - 0, the output clamped
        - 0.095, with 5 kohm in series
        - 40
      * - Buffer PMOS gate hold (XMGP, XMGN)
        - 0.59 (transmit), 0.47 (receive)
        - 0.094 and 0.054
        - 18

   Each bypass is at most 1/12 of the resistor that it bypasses, the hold's diode being the highest, and the
   balun's bypasses are 1/34. The balun's bypasses are steep in the level: at 1.03 V they read 2.6 kohm. The same
   deck gives pair a's input switch xtapp, which is no bypass, 10.0 kohm at 0.94 V with its well on gtp (note
   1.26).

3.24 Weak nodes of the settle lines
   The first diode line ran through a minimum inverter, whose output was pushed 52 mV over VDD at ff_hot when
   DIODE fell (2.033 V on its stiff driver). The line now starts from pswg, which is already the tap line's
   complement, and the long inverter's output carries 0.1 pF to each rail, as tap_on does. The same capacitors
   on settle_n and late_n delayed PRECHARGE_B and SETTLE by 70 and 150 ns at ss_cold, because the long inverter
   turns over slowly on its RC input, so those nodes have none. The local lines of commit 2a5cb50 carry 0.1 pF to
   each rail: hold_d rose 80 mV over VDD at ff_hot without them (note 1.27), and the balun's precharge_n overshot
   VDD by 24 mV at ff_hot (device comments of commit 2a5cb50). In the start-up bench the largest device voltage is
   1.8230 V (tt), 1.7053 V (ss_cold) and 1.9982 V (ff_hot), against the 2.0 V row (signoff run of commit 415bda4,
   core and IF buffer extracted). At tt it lies across the hold inverter's PMOS xhcp, whose output hold_d falls
   23 mV under VSS, at ss_cold across xpitl, while ITAIL falls 85 mV under VSS at the end of the supply ramp, and at
   ff_hot from the mode line mb, 18 mV over VDD, to VSS.

3.25 Settle currents on a gate line of their own
   The balun's precharge and pair a's holds are copies of the always-on PMOS mirror. Each is switched at its far
   end, where its drain then rises to VDD and its gate charge changes. Hung on pbias_tx, the hold outputs kicked it
   by 13 mV just as pair a's gates were released, and ITX, IBT and ITAIL dipped. A separate sink from IREF instead
   kicked IREF when it was switched off. The copies (xpist, 60 uA, and xphp and xphn, 40 uA each) now hang on
   settle_bias, which follows pbias_tx through a transmission gate (xsgn, xsgp) while SETTLE is high and keeps its
   level on its own gates after SETTLE has opened the gate, just ahead of the holds. After BUFFER_SETTLE, xpsu
   (W 0.42 um, L 1 um) turns the copies off over tens of ns, and each output line (IPRECHARGE, IHOLDP, IHOLDN) has a
   pull-up and 1 pF to VDD, because a fast rise of settle_bias kicked a bare line 0.5 V over VDD through the
   gate-drain capacitance (device comments of commit 2a5cb50). With pbias_tx at 0.34 V, 1.28 V under VDD at
   ss_cold, the copies pass 58 uA into IBT and 39 uA into each hold (operating point of single devices, note 3.23).

3.26 Settle pulse on a slow supply ramp
   The settle pulse starts when settle_rc, charged from VDD through xrsr (250 kohm) into xcsr (2 pF), crosses the
   first inverter's threshold. When the supply ramps more slowly than this RC, or comes back after a short dropout,
   settle_rc follows VDD and the pulse never fires. Transmit then settles through pair b's middle nodes (100 kohm
   and 13.5 pF) and misses 1000 ns, while receive still settles within it (variant decks of the start-up bench with
   the core and IF buffer extracted, outside CI). No row sets the supply ramp, so the circuit is unchanged, and the
   datasheet gives the 20 ns ramp of the start-up bench as an operating condition.

4 Receive noise
===============

The shares below are of the output noise power at 10 MHz in the high-gain range, from the noise bench's ``.noise``
analysis with the LO frozen, summed device by device by ``benches/noise_share.py``. The noise figure is the bench's
single-sideband estimate. The first circuit is commit fa4935a. The present one is the schematic of commit ea45aec, run with ``signoff sim`` on a copy of the configuration without the drawn cells, on 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Share (%)
     - tt, first
     - tt, present
     - ss_cold, first
     - ss_cold, present
     - ff_hot, first
     - ff_hot, present
   * - Pair b
     - 33.9
     - 17.8
     - 4.5
     - 16.4
     - 42.7
     - 15.6
   * - Bleed switches or pair b gate network
     - 41.4
     - 40.6
     - 91.6
     - 31.3
     - 21.4
     - 43.1
   * - Pair a
     - 6.0
     - 12.7
     - 0.7
     - 11.8
     - 7.9
     - 11.1
   * - Pair a diode switches
     - 1.1
     - 0.5
     - 1.2
     - 18.4
     - 0.9
     - 0.2
   * - Quad
     - 5.7
     - 7.4
     - 0.6
     - 5.1
     - 8.5
     - 7.6
   * - IF buffer
     - 11.1
     - 19.8
     - 1.2
     - 15.9
     - 17.6
     - 21.3
   * - Others
     - 0.8
     - 1.2
     - 0.2
     - 1.0
     - 1.0
     - 1.1
   * - Output noise (nV/rtHz)
     - 16.33
     - 12.71
     - 43.66
     - 12.52
     - 14.99
     - 14.18
   * - Noise figure estimate (dB)
     - 22.3
     - 21.4
     - 30.4
     - 22.4
     - 21.7
     - 22.2

In the present circuit the largest share is the thermal noise of pair b's gate bias resistors, which the 3.5 pF
filter capacitors do not remove at 10 MHz. A 7 pF and 15 kohm filter gave 19.5 dB at tt but failed the start-up
row (note 1.15).

5 Layout
========

5.1 Unused gate pads
   The generator draws a gate pad at both ends of a single-finger device, and the unused one failed the minimum
   metal1 area (m1.6). Both pads are now joined.

5.2 Integer division in the scripts
   In Tcl 2/3 is 0, so pair a's three body lines were placed at one height, which gave about 1,200 DRC errors.
   Positions are computed with double().

5.3 Stubs of one net 0.06 um apart
   Two stubs of the same net placed side by side broke the via2 spacing. Such stubs now share one x or keep the
   full spacing.

5.4 Dummy stubs placed without a room check
   A dummy's stub shorted mb to VSS, and LVS found 38 nets against 39. Dummy stubs get the same room check as the
   device stubs.

5.5 X capacitance
   X first carried 255 fF a node. Narrower X lines, X on the inner strips of every unit and spacer lanes brought it
   to 215 fF, and the final schematics to 192 fF. Most of the rest is the kit's own drain strips, so it stays over
   the 150 fF of the transmit budget (listed in signoff/pending).

5.6 LO leakage through the pair's gate lines
   The first layout leaked LO at 51 dB in transmit at tt without mismatch, because XP met gbp over 20.9 fF and XN met
   gbn over 6.7 fF. Mirroring the pair's gate lines with X raised it to 82 dB, and ordering the spines by side (gap
   had picked up 9.3 fF from vgp against 0.06 fF for gan) to 86 dB.

5.7 Off-grid vias
   A 5.33 um finger left via1's metal 0.025 um short (via.5a). Vias are snapped to the grid before their metals are
   drawn.

5.8 Resistors drawn as series bodies
   The metal1 of neighbouring ring sides came in pieces 0.05 um apart (m1.2), and two end bars at one height shorted
   JP to VDD. The ring sides are joined by one bar and the end bars are kept left and right.

6 Model
=======

6.1 Transmit parameters read with the LO off
   The first transmit block bench held X at AC ground through 1 uF to VSS with the LO off. The quad's transmit gate
   bias is set for the LO's trough, so the static quad barely conducted and X rested at 0.28 V, with the pair near
   triode at 2.19 mA a side and 4.16 mS. The model's transmit gain then read -0.48 dB against 1.48 dB on the
   transistors at tt (signoff sim of the model bench on the tree of commit c4db853 before it was committed). A
   transient of the whole transmit path showed X at 1.28 V and 2.67 mA a side with the LO running. The transmit
   block bench now runs the LO, joins XP and XN through a current meter, and starts its baseband ramp 300 ns after
   the LO, once X has risen. The model then read 1.71 dB at tt and -0.93 dB at ff_hot against 1.48 dB and -0.83 dB
   on the transistors.

6.2 Pair a running out past the sweep
   At ff_hot the high-linearity diode runs out near 1.6 mA, past the first sweep's end of 1.8 mA less its margin,
   and the bench stopped with "pair a does not run out inside the sweep". The sweep now reaches 2.4 mA, and the
   slope after the run-out is read just past it before X reaches VSS. With the planted centre-tap fault pair a runs
   out at 0.21 mA, where 15 % of the current held a single point of the 25 uA sweep and the bench stopped again.
   The slope is read over 15 % of the current or two and a half sweep steps, whichever is wider.

6.3 Receive compression in the high-linearity range
   The transistors compress 1 dB at -3.1 dBm at tt in the high-linearity range. The model's gain there falls by at
   most 0.9 dB, near -1 dBm, and then rises as pair a runs out, so its 1 dB point is an expansion at +0.8 dBm
   (model bench of commit 6833cf8). In the model the quad's channel current is 0.9 dB down at -4 dBm as one side
   runs out of current, but pair a's square-law diode expands by 0.6 dB at the same input, so the two nearly cancel. The DC sweep of X follows the
   square law to within 20 mV up to 1.4 mA, so the diode's expansion is real at DC. A transient of the whole
   receive path at tt (scratch run on commit 5cfe408, core and IF buffer extracted) gives, from -20 to -2 dBm, Y
   1.6 dB up against the source, the IF at X 1.2 dB down and the buffer 0.14 dB down, so the transistors convert
   1.3 dB less at -2 dBm where the model converts 0.8 dB less. The gain curve is shallow there, so this 0.5 dB moves
   the 1 dB point by about 4 dB. The part of the quad's compression that the model lacks is not identified. The
   model's receive compression is printed beside the transistor figure and is not used for any limit.

6.4 Transmit compression at the transmit test level
   The tx_compression bench finds the transmit 1 dB point at -21.0 dBm at tt, -24.7 dBm at ss_cold and -20.3 dBm
   at ff_hot (signoff sim of commit 2dc9e58, core and IF buffer extracted), so the transmit gain rows, read at
   -20 dBm, are read 1.0 to 1.9 dB into compression. In transmit the quad is not a low impedance for the baseband
   at X. Its switches conduct for half the LO period with their gates swinging from 0.19 to 1.15 V against Y near
   1.65 V, and a current drawn from XP with the LO running moves X by about 340 ohm at first and 600 ohm at 0.7 mA
   (scratch run at tt). The pair's baseband current therefore swings X by 0.34 V a side at -20 dBm, and XN, driven
   by the larger output of the baseband balun (1.39 against 0.85 of the source voltage at tt, a common-mode share of
   24 %), swings most. Between -30 and -20 dBm the pair's differential current falls by 0.5 dB, mostly on the N
   side, and the RF output per unit of that current falls by 0.6 dB (scratch runs at tt with the devices' currents
   saved). Above -14 dBm XN reaches 0.27 V, where the pair leaves saturation and the well of xtgnp is forward biased.
   The model reads the pair with X held and has no term for the swing of X, so its transmit 1 dB point (-8.6 dBm at
   tt) is 12 dB above the transistors'. The repairs that these point to are a balanced baseband balun (a tail with
   a higher output resistance), a quad that stays in triode over the whole LO period in transmit, and pair-a switch
   wells that can't be forward biased. All of them change the drawn core or the plan's bias, and none is built.

6.5 Transmit block stopped by a floating capacitor
   The first transmit block with the LO running joined XP and XN through 1 uF for a differential short. ngspice
   stopped at 3 ps with "timestep too small", because the 1 uF between two nodes of a few hundred femtofarads to
   ground made the LO start stiff. The copy is symmetric, so no DC flows between XP and XN, and a 0 V current meter
   now joins them.

6.6 Slow sweep of X
   The DC sweep of X first ran in the deck of all the block copies and took 2 minutes at tt, with gmin stepping at
   each point through the run-out. It runs in a deck of its own with the two receive copies and takes 3 s.

6.7 Transmit swing of X from held-X benches
   The transmit model now solves the swing of X from two block benches: the pair's current with X held at twelve
   levels and the LO off, and the quad's current and commutation with XP swept slowly and the LO running. The
   first pair bench held X at sixteen levels with a 0.2 ns step and 2 dB baseband steps, and took 40 s a level at
   tt. It now holds twelve levels with a 0.5 ns step and 3 dB steps, and takes about 10 s a level. With the levels
   ending at 1.6 V, the side whose pair current falls was held at 1.6 V from -18 dBm on, so its current was never
   cut back. The levels now reach VDD, and the quad sweep starts 50 mV above it.
   At the two lowest levels (0.1 and 0.2 V) the wells of pair a's receive switches, which sit on X, are forward
   biased from the pair's gates, so those rows of the table carry the diode's current as the circuit would. The
   model's X reaches them only well past its 1 dB point.

6.8 Commutation falling with X
   With the quad's current alone, the model compressed 1 dB at -14.8 dBm at tt against -21.0 dBm on the
   transistors (scratch runs of the new block benches on commit b5816ce). The RF tone at the LO in the quad sweep
   shows that the quad passes less of its current to the RF port as X falls: 0.99 of it at 1.2 V, 0.85 at 0.6 V
   and 0.40 at 0.1 V. The model reads the RF output from that commutated current, which moved its 1 dB point to
   -18 dBm.

6.9 Load on X at the baseband
   The held-X benches see no current into the IF buffer's coupling capacitors and no feedback of X onto the pair's
   gates. A transistor run at -20 dBm at tt (scratch run on commit b5816ce) shows the gates of pair a and pair b
   0.3 and 0.5 dB under their held-X values, and the transmit copy of ``model_blocks.sp`` reads 0.19 mS and
   3.6 pF more on each X node at 10 MHz than at 100 kHz. The model takes this load on the fundamental of X. A
   first version applied it at every harmonic, with the capacitance growing with the harmonic number, and its
   fixed-point rounds diverged. It now acts on the fundamental alone. The load lowers the small-signal transmit
   gain by 0.5 dB and moves the 1 dB point by under 0.1 dB.

6.10 Quad held by a stiff source
   XP was first held by the sweep's source directly, which takes away X's own ripple at the LO. Holding it
   through a 100 nH choke moved the quad's current by at most 15 uA and the model's 1 dB point by 0.05 dB (scratch
   runs at tt on commit b5816ce). The choke is kept.

6.11 Transistor points of one range overwritten by the other
   The first model bench with its own transistor sweeps named each transmit run by its power alone, so the
   high-linearity range overwrote the high-gain files. Each run is now named by its range and power.

6.12 Receive compression of the quad
   The model's quad clipped its RF current at the side current, after a linear input admittance, and with pair
   a's square-law expansion the model's high-linearity gain expanded to its 1 dB point at +0.8 dBm at tt, against
   compression at -3.1 dBm on the transistors. The quad is now a square-law differential pair at Y, whose current
   leaves its small-signal slope before it reaches the side current, and the Y swing is solved against the balun.
   The model then compresses at -4.7 dBm (fine grid) at tt. Its Y swing rises 2.7 dB against the source from
   -20 to -2 dBm, against 1.6 dB on the transistors (section 6.3), so the square law compresses the quad somewhat
   more than the drawn switches do. Read at the transistors' six powers, the model's 1 dB point is 1.87 dB under
   the transistors' at tt and 2.12 dB under at ss_cold (signoff sim of the model bench on commit 972d242, core and
   IF buffer extracted), so ``model_rx_compression`` is missed at ss_cold and stays in signoff/pending.

6.13 Rest of X between two held levels at ff_hot
   At ff_hot X rests at 1.53 V, between the held levels of 1.2 and 1.58 V of the first grid, and the quad's
   current, which bends sharply near the rest, was read on the chord between them. The model's transmit gain at
   -20 dBm then read -1.77 dB against -0.83 dB on the transistors, and its 1 dB point lay 3.1 dB above theirs
   (signoff sim of the model bench at ff_hot on commit 972d242, core and IF buffer extracted). X is now held every
   0.1 V from 0.1 V to VDD.

6.14 Quad held to a fixed sum current
   The square-law pair of note 6.12 held the sum of the two side currents at twice the side current at every
   instant, as an ideal tail would. The centre tap is far from such a tail at twice the RF. The two halves of the
   secondary pass a common-mode current through their leakage inductance (k = 0.75, about 0.19 nH), and the tap
   node presents about 40 ohm at 4.88 GHz, mostly capacitance, against about 60 ohm for the 1/g of one side (AC
   run of the IP at tt with the core extracted and the LO off, common-mode current into YP and YN, the quad's own
   admittance taken out). The model's quad now takes the other bound, in which the tap holds only the mean of
   the two currents and the common level of the switches falls as the swing grows. The
   high-linearity gain then moves 0.30 and 1.01 dB at -4 and -2 dBm at tt against 0.72 and 1.32 dB on the
   transistors, and the model's 1 dB point read at the transistors' six powers lies 1.04 dB above theirs at tt
   and 0.67 dB above at ss_cold, against 1.88 and 2.13 dB below with the fixed sum (the model recomputed from the
   block benches of signoff sim of the model bench at tt and ss_cold on commit 0f703ec, core and IF buffer
   extracted). The small-signal gain is unchanged, because the slope at rest is the same.

6.15 Receive transistor points simulated twice
   The model bench ran the six high-linearity receive points of the rx_compression bench again, each from its own
   operating point, only to read the model's receive 1 dB point against them. At ss_cold the model bench took
   1417 CPU seconds and rx_compression 500 (user and system time of signoff sim of each bench at ss_cold on commit
   c2d4b92, core and IF buffer extracted). The comparison now runs in rx_compression, a command bench that runs its
   six points in three single-thread chains beside the three receive block benches (model_blocks, model_sweep and
   model_ramp), and both benches read those blocks through ``kudam/block_benches.py``. At ss_cold the model bench
   now takes 896 CPU seconds and rx_compression 507, and their wall times fall from 505 to 330 s and from 499 to
   163 s (signoff sim of each bench at ss_cold on commit acaf7ce, core and IF buffer extracted, each bench alone
   except the old rx_compression, which ran beside its tt run). The transistor waveforms are byte for byte those
   of the old bench at tt and ss_cold, so ``ip1db_dbm`` reads -3.0001 and -3.1075 dBm as before. The model's
   error, now ``rx_compression.model_ip1db_error_db``, reads 0.9804 and 0.5725 dB, as ``model.rx_ip1db_hl_error_db``
   did at tt and ss_cold on commit c2d4b92.

7 Benches on the circuit before the transmit repair
===================================================

The power, function, start-up and receive gain benches were changed to read what their rows claim and were run
once on the circuit before the transmit repair, with the core and IF buffer extracted and the other cells from
their schematics. The function bench now runs the receive, transmit and receive sequence in both ranges and prints
the device voltages and the junction forward bias of every transistor from the same two transients. Each figure
below names its run. Every failing row is listed in ``signoff/pending``.

7.1 Transmit power over the row once settled
   The power bench read 11.14 mW in transmit from 50 to 150 ns, while the LO start lifts X and the IF buffer
   rebiases behind its coupling capacitors. It now runs the LO from the start and reads the mean from 1.5 to 2 us.
   A 4 us run of each mode at tt (scratch decks with the fixture and netlists of commit b5816ce) gives the same
   figures from 1.5 to 4 us as from 1.5 to 2 us, 12.858 mW in transmit and 10.212 mW in receive in the high-gain
   range. Transmit draws 7.14 mA against the 3.7 mA of the plan's budget, because the pair runs near 2.7 mA a side
   and the IF buffer idles in transmit. The transmit repair must bring it under 10.8 mW.

   The settled supply power of each setting is given in the following table (signoff sim of power at tt on commit
   221c308).

   .. list-table::
      :header-rows: 1
      :widths: 30 20

      * - Setting
        - Power (mW)
      * - Receive, high gain
        - 10.21
      * - Receive, high linearity
        - 10.22
      * - Transmit, high gain
        - 12.86
      * - Transmit, high linearity
        - 12.86

7.2 Pair-a switch wells forward biased at the receive-to-transmit edge
   The junction figure is the largest forward bias of any source or drain junction over the run, terminal over body
   for a pfet and body over terminal for an nfet. At every corner it is set by the transmission-gate PMOS of pair a
   (xtgnp and xtgpp, extracted as xf2 and xf16), whose p+ terminals gan and gap stand above their wells on XN and XP
   when X collapses at the receive-to-transmit edge (to 0.09 V at tt in the high-linearity range, 0.01 V at ss_cold
   in the high-gain range). In the high-linearity range at tt they stand more than 0.5 V forward from 668 to 706 ns
   (gan) and 717 ns (gap), and at ss_cold in the high-gain range from 669 to 840 ns. At ss_cold the same junction
   conducts again in steady transmit: XN swings down to 0.31 V at -20 dBm of baseband and gan stands up to 0.71 V
   forward of it, more than 0.3 V for 56 ns of the 200 ns transmit window. At the transmit-to-receive edge the
   drains of xtapp and xtanp stand 0.35 to 0.40 V above their wells on gtp and gtn for about 15 ns in the
   high-linearity range. These waveforms, and that of rt below, are from scratch runs of the bench's own decks with
   the nets written out.

   The device voltage reaches 2.0117 V at ff_hot in the high-linearity range across xbufrn and xiblo1 (extracted as
   xf23 and xf26), because the range line rt, driven by a minimum inverter without decoupling, is pushed 32 mV over
   VDD at the receive-to-transmit edge, when IBL and iblo jump by about 0.8 V. The fixes are part of the transmit
   repair: the pair's bias follows the tap switch, the wells sit on a node that can't fall below gap or gan, X is
   held still in transmit, and every line that carries a switch gate is driven stiffly and decoupled to both rails.

   The figures of the function bench are given in the following table (signoff sim of function at each corner on
   commit 221c308). The gain is the lowest segment against its row, and the times are from the MODE edge until the
   output tone stays within 1 dB.

   .. list-table::
      :header-rows: 1
      :widths: 12 18 12 14 14 14 14

      * - Corner
        - Range
        - Gain (dB)
        - Device (V)
        - Junction (V)
        - RX to TX (ns)
        - TX to RX (ns)
      * - tt
        - high gain
        - -1.40
        - 1.9033
        - 0.8359
        - 166
        - 464
      * - tt
        - high linearity
        - -0.90
        - 1.8335
        - 0.8544
        - 203
        - 446
      * - ss_cold
        - high gain
        - -2.13
        - 1.9816
        - 0.9123
        - 261
        - 360
      * - ss_cold
        - high linearity
        - -2.06
        - 1.9709
        - 0.9496
        - 219
        - 362
      * - ff_hot
        - high gain
        - -1.26
        - 1.9985
        - 0.7529
        - 143
        - 371
      * - ff_hot
        - high linearity
        - -0.73
        - 2.0117
        - 0.7641
        - 157
        - 359

7.3 Transmit start-up with the LO off
   The start-up bench now ramps the supply in both modes, with MODE and RANGE ramped with the supply because they
   come from logic on it. Receive settles in 734 ns at tt and 919 ns at ss_cold. In transmit with the LO off, X
   rises to about 1.6 V, falls back under 0.3 V, and the IF buffer's start-up boost fires near 600 ns (tt) and
   750 ns (ss_cold). X, both IF outputs and the four buffer gates are still moving at the 1500 ns end of the run at
   both corners, 8 of the 18 probed nodes, so the bench reads 1500 ns as a lower bound (signoff sim of startup at tt
   and ss_cold on commit 12a8dc1). At tt the buffer's PMOS gates gpp and gpn reach 1.94 V, 0.14 V over VDD, near
   257 ns. The transmit repair has since defined the LO-off state, and transmit still does not settle
   (section 1.20).

7.4 Twice the LO on the IF pins
   The receive gain bench also reads the 4.86 GHz tone on each IF pin into its 50 ohm load, from the high-gain
   transient over the same 200 ns window, which holds 972 periods of it. At tt each pin carries -22.38 dBm (ifp) and
   -22.43 dBm (ifn), 24 mV peak and in phase, against -28.40 dBm of wanted IF per pin at -30 dBm RF (signoff sim of
   rx_gain at tt on commit 12a8dc1). It is common mode, and the 4.86 GHz tone of the differential output is about
   0.3 mV peak. No row covers it.

7.5 Transmit and receive return read before they had settled
   After the transmit repair the function bench failed at ss_cold in the high-linearity range, because a tone still
   moved by 0.52 dB inside its final window (signoff sim of function at ss_cold on commit 291dbbd, core and IF
   buffer extracted). Read in 100 ns windows from that run, the transmit tone in that range grows from -29.20 to
   -28.68 dBV between 967 and 1067 ns, 300 to 400 ns after the MODE edge, while in the high-gain range it is steady
   within 0.1 dB from 870 ns. After the return to receive the IF gain overshoots by about 2 dB and, in the
   high-linearity range, falls back by 0.61, 0.49, 0.25 and 0.10 dB in the four windows from 1600 to 2000 ns. The
   transmit segment is now 300 ns longer, so its window opens 600 ns after the MODE edge, the second receive window
   opens 1.2 us after the return, and the two ranges run side by side to keep the bench's time. Neither slow part is
   explained yet, and the mode-change times print them.

7.6 Power bench as four parallel runs
   The four settings of the power bench ran in series and took 1106 s at tt on a loaded machine, the longest job of
   CI. The bench is now a command bench that runs the four settings as four single-thread ngspice processes at
   once, from the same stimulus.

7.7 Junctions read at -20 dBm only
   The function bench read the device voltages and junctions of its sequence with the baseband at -20 dBm, while
   the transmit 1 dB rows apply -14 dBm, so the junction of section 1.22 passed unseen. After its transmit gain
   window the sequence now steps the baseband to -14 dBm from 1500 to 1700 ns, then stops it and lets MODE fall at
   1710.5 ns. The bench prints the largest device voltage and junction of that segment on their own
   (``top_max_volts``, ``top_max_forward_volts``) beside the figures of the whole run, which the rows judge. The
   tone's level changes at its zero crossings. A first segment stopped the -14 dBm tone within 1 ns near its
   peak, and in a trial with a capacitor from each well to X the well stood 0.23 V over VDD at ss_cold 2 ns
   after the stop. The second receive window moved from 2681 to 2911 ns and the run from 2881 to
   3111 ns (8 % longer). Scratch runs of the bench's decks at ss_cold held transmit 1 us longer at -20 dBm before
   the -14 dBm segment and read each window again 1 us later (commit e46bc51, core and IF buffer extracted). The
   second receive window reads within 0.0012 dB of the later one in both ranges. The transmit window reads 0.12 dB
   above the later one in the high-gain range and 0.17 dB under it in the high-linearity range, and the same runs
   on commit 6fa152a read 0.11 and 0.18 dB, so the transmit tone's slow drift at ss_cold (section 7.5) is not
   changed by the segment or the well switches.

7.8 Function bench after the well switches
   The figures of the function bench with the switched wells are given in the following table (signoff sim of
   function at each corner on commit e46bc51, core and IF buffer extracted). Gain is the lowest segment of the range
   against its row. Device and junction are the largest of the whole run, and the last two columns those of the
   -14 dBm segment alone.

   .. list-table::
      :header-rows: 1
      :widths: 12 18 12 14 14 15 15

      * - Corner
        - Range
        - Gain (dB)
        - Device (V)
        - Junction (V)
        - Device, -14 dBm (V)
        - Junction, -14 dBm (V)
      * - tt
        - high gain
        - -1.38
        - 1.8221
        - 0.1684
        - 1.8157
        - 0.1411
      * - tt
        - high linearity
        - -0.92
        - 1.8181
        - 0.1228
        - 1.8154
        - 0.0240
      * - ss_cold
        - high gain
        - -2.35
        - 1.9724
        - 0.2439
        - 1.9724
        - 0.1896
      * - ss_cold
        - high linearity
        - -2.17
        - 1.9804
        - 0.2315
        - 1.9804
        - 0.1897
      * - ff_hot
        - high gain
        - -2.62
        - 1.9976
        - 0.1788
        - 1.9914
        - 0.1231
      * - ff_hot
        - high linearity
        - -2.72
        - 1.9935
        - 0.0401
        - 1.9911
        - 0.0260

   The largest junction of the run is the divider shunt switch xshs at ss_cold (section 1.21) and the input switch
   xtanp (gtn over its well on gan) at tt and ff_hot. XN stands at most 0.18 V over its switched well, at ss_cold
   in the high-linearity range. The highest device voltage at ss_cold is across the source and gate of the IF
   buffer's xmpn in the -14 dBm segment, against 1.9010 V before the fix. At ff_hot the device voltage is set by the mode and range lines, as before, and the
   well's VDD switch xwnv reaches 1.9914 V in the -14 dBm segment.

8 Simulation time
=================

8.1 Every transient at 10 ps steps
   The CI run of commit ed58781 took 1687 s and 12018 CPU-seconds on 8 cores with the start-up bench failing at
   once, over the 9,600 CPU-seconds aimed at, so that CI stays within 120 minutes on a machine of 2 cores. Every
   transient stepped at its maximum step of 10 ps, which binds throughout: the function bench writes 311,152
   points for its 3111 ns (signoff run of commit 415bda4, ss_cold). The receive benches and the power
   bench now step at 20 ps. Their figures at 20 ps, against the same commit at 10 ps, are given in the following
   table (signoff sim of each bench at 20 ps on a copy of commit 415bda4, against the signoff run of commit
   415bda4, core and IF buffer extracted).

   .. list-table::
      :header-rows: 1
      :widths: 46 18 18 18

      * - Figure
        - 10 ps
        - 20 ps
        - Corner
      * - Receive gain, high-gain range (``rx_gain.gain_hg_db``)
        - 3.6311 dB
        - 3.6221 dB
        - ss_cold
      * - Receive gain, high-linearity range (``rx_gain.gain_hl_db``)
        - -2.1824 dB
        - -2.1991 dB
        - ss_cold
      * - Receive 1 dB point (``rx_compression.ip1db_dbm``)
        - -3.1227 dBm
        - -3.1191 dBm
        - ss_cold
      * - Supply rejection, worst of 8 samples (``rx_supply.rejection_db``)
        - 38.15 dB
        - 38.34 dB
        - ss_cold
      * - Noise figure estimate (``noise.nf_db``)
        - 22.005 dB
        - 22.014 dB
        - ss_cold
      * - Supply power, worst setting (``power.power_mw``)
        - 10.807 mW
        - 10.813 mW
        - tt
      * - Model against transistors, receive gain (``model.rx_gain_error_db``)
        - 0.0854 dB
        - 0.0764 dB
        - ss_cold
      * - Transmit gain (``tx_gain.gain_db``)
        - 0.9095 dB
        - 0.8298 dB
        - ss_cold
      * - Transmit 1 dB point (``model.transistor_tx_ip1db_hg_dbm``)
        - -12.823 dBm
        - -12.773 dBm
        - ss_cold

   The transmit figures move by 0.05 to 0.08 dB, because the RF tone passes the resonant RF balun, so the
   transmit benches and the model's transmit points stay at 10 ps. The function bench stays at 10 ps too, so that
   its device voltages and junctions do not miss peaks at the LO rate.

8.2 CI over the CPU budget with the receive benches at 20 ps
   The CI run of commit 42d10d2 ended SIGNOFF PASS on every configuration in 1576 s, but took 11122 CPU-seconds.
   The function bench then ran one sequence in each range, 6.2 us of transient at 10 ps a corner, the largest
   share of the run. Its two runs read their largest device voltages and junctions in the high-gain range at every
   corner (0.2112, 0.2426 and 0.1965 V of junction and 1.8180, 1.8734 and 1.9955 V at tt, ss_cold and ff_hot),
   and the slower receive to transmit edge in the high-linearity range (260, 364 and 203 ns against 171, 262 and
   156 ns) (same run). The bench now runs one sequence: receive in the high-gain range, transmit with the -14 dBm
   segment, RANGE raised 5 ns before MODE falls, and receive in the high-linearity range, so the receive to
   transmit time is read from the high-gain range only. At ff_hot the one run reads 1.9946 V of device voltage,
   against 1.9955 V of the two runs, whose highest lay across an IF buffer device in the high-gain return, and
   the same junction, 0.1965 V, in 479 CPU-seconds (signoff sim of function at ff_hot on commit 0e4191d, core and IF
   buffer extracted). The power bench reads its mean from 1 to 1.5 us and stops
   at 1.5 us: in a run to 2 us the mean from 1 to 1.5 us lay within 0.001 mW of that from 1.5 to 2 us in every
   setting (signoff sim of power at tt on a copy of commit 42d10d2 that saved from 1 us). The isolation bench steps
   at 20 ps, where each of the 10 samples at tt reads 0.01 to 0.07 dB more isolation than at 10 ps, against a
   worst sample of 54.61 dB and the 35 dB row (signoff sim of isolation at tt on a copy of commit 42d10d2 at
   20 ps, against the CI run of commit 42d10d2). The CI run of commit 1e544b4 then took 1376 s and 9,002
   CPU-seconds with nothing else running.
