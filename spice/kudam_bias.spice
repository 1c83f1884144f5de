* ======================================================================
* kudam_bias.spice : bias mirrors, centre-tap source and mode switches
* ======================================================================

.subckt kudam_bias VDD VSS IREF MODE CT IGP IBL ITX IBP IBT ITAIL TX IPRECHARGE IHOLDP IHOLDN PRECHARGE_B SETTLE SETTLE_B BUFFER_SETTLE DIODE

* ----------------------------------------------------------------------
* Mode lines
* ----------------------------------------------------------------------
* tap_on is high while the centre-tap switch must be on, and bias_on while the
* pair carries its transmit bias. Each is the stiff inverter after a node that
* is slowed in one direction only, so tap_on rises at once and falls 61 to
* 173 ns after MODE (ff_hot to ss_cold), and bias_on rises 56 to 146 ns after
* MODE and falls at once. The pair's transmit state therefore always lies
* inside the switch's.
xtsn    tap_slow MODE     VSS      VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ fast fall
xtsp    tap_slow MODE     tap_rise VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrts    VDD      tap_rise VSS sky130_fd_pr__res_high_po_0p35 l=37.8                $ 40 kohm, pull-up leg only
xcts    tap_slow VDD sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5                     $ 2 pF to VDD, so the switch stays open during a receive power-up
xtan    tap_on   tap_slow VSS      VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long, little crowbar current on the slow input
xtap    tap_on   tap_slow VDD      VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctod   tap_on   VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7                          $ 0.1 pF to each rail
xctos   tap_on   VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xpgn    pswg    tap_on   VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ stiff, xpsw gate
xpgp    pswg    tap_on   VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcpgd   pswg    VDD sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66                   $ 0.5 pF to each rail
xcpgs   pswg    VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

xbsn    bias_slow MODE     bias_fall VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbs    bias_fall VSS      VSS sky130_fd_pr__res_high_po_0p35 l=49.3                $ 50 kohm, pull-down leg only
xbsp    bias_slow MODE     VDD       VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ fast rise
xcbs    bias_slow VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22                         $ 1 pF, about 50 ns to the trip
xban    bias_on   bias_slow VSS      VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbap    bias_on   bias_slow VDD      VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbod   bias_on   VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7                         $ 0.1 pF to each rail
xcbos   bias_on   VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xbon    TXB     bias_on  VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ TXB low while the transmit bias is on
xbop    TXB     bias_on  VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xctbd   TXB     VDD sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66                   $ 0.5 pF to each rail
xctbs   TXB     VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbtn    TX      TXB      VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ TX high while the transmit bias is on
xbtp    TX      TXB      VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xctxd   TX      VDD sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xctxs   TX      VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* ----------------------------------------------------------------------
* Settle pulse
* ----------------------------------------------------------------------
* After a fast supply ramp settle_rc starts at VSS and charges through xrsr.
* On a ramp slower than this RC it follows VDD, and no pulse fires.
* Until it trips the long inverter, PRECHARGE_B is low: the balun's input
* capacitors are precharged from IPRECHARGE.
* SETTLE follows about 300 ns later (a resistor in the pull-up leg of
* late_slow) and releases pair a's gates and pair b's middle nodes once the
* balun has settled. BUFFER_SETTLE follows SETTLE. The pulse starts again
* whenever settle_rc is pulled to VSS, and no current flows if xrsr is opened
* at its VDD end at the same time.
xrsr    VDD       settle_rc VSS sky130_fd_pr__res_high_po_0p35 l=236              $ 250 kohm
xcsr    settle_rc VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5                    $ 2 pF, PRECHARGE_B rises near 270, 350 and 220 ns at tt, ss_cold and ff_hot
xsen    settle_n  settle_rc VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long, little crowbar current on the slow input
xsep    settle_n  settle_rc VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbn    PRECHARGE_B  settle_n VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ stiff
xsbp    PRECHARGE_B  settle_n VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcsbd   PRECHARGE_B  VDD sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66                 $ 0.5 pF to each rail
xcsbs   PRECHARGE_B  VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

xlsn    late_slow settle_n VSS     VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ fast fall
xlsp    late_slow settle_n late_up VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrls    VDD       late_up  VSS sky130_fd_pr__res_high_po_0p35 l=94                $ 100 kohm, pull-up leg only
xcls    late_slow VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5                   $ 2 pF
xlmn    late_n    late_slow VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlmp    late_n    late_slow VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlbn    SETTLE_B late_n VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlbp    SETTLE_B late_n VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xclbd   SETTLE_B VDD sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xclbs   SETTLE_B VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xlsn2   SETTLE SETTLE_B VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlsp2   SETTLE SETTLE_B VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xclsd   SETTLE VDD sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xclss   SETTLE VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* BUFFER_SETTLE ends about 150 ns after SETTLE, so that the buffer's PMOS gates
* stay on the bias diode until X has followed pair a's released gates.
xbfp    buffer_slow SETTLE_B VDD      VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ fast rise
xbfn    buffer_slow SETTLE_B buffer_dn VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbf    buffer_dn VSS       VSS sky130_fd_pr__res_high_po_0p35 l=44               $ 47 kohm, pull-down leg only
xcbf    buffer_slow VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22                      $ 1 pF
xbmn    buffer_m  buffer_slow VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbmp    buffer_m  buffer_slow VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbmd   buffer_m  VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7                          $ 0.1 pF to each rail
xcbms   buffer_m  VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xbsn2   BUFFER_SETTLE buffer_m VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ stiff
xbsp2   BUFFER_SETTLE buffer_m VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcbsd   BUFFER_SETTLE VDD sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcbss   BUFFER_SETTLE VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* ----------------------------------------------------------------------
* Buffer diode line
* ----------------------------------------------------------------------
* DIODE closes the IF buffer's feedback switches with the tap switch and opens
* them about 150 ns after it, once X has fallen to its receive level, so that
* the fall of X reaches the buffer's output node and not its bare NMOS gates.
xdsp    diode_slow pswg     VDD       VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ fast rise
xdsn    diode_slow pswg     diode_dn  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrds    diode_dn  VSS       VSS sky130_fd_pr__res_high_po_0p35 l=94               $ 100 kohm, pull-down leg only
xcds    diode_slow VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22                       $ 1 pF
xdmn    diode_m   diode_slow VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long, little crowbar current on the slow input
xdmp    diode_m   diode_slow VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcdmd   diode_m   VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7                          $ 0.1 pF to each rail
xcdms   diode_m   VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xddn    DIODE     diode_m  VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ stiff
xddp    DIODE     diode_m  VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcddd   DIODE     VDD sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66                 $ 0.5 pF to each rail
xcdds   DIODE     VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* ----------------------------------------------------------------------
* Reference diode and NMOS sinks
* ----------------------------------------------------------------------
* unit finger W=4 L=1 at 10 uA
xnref   IREF     IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8  L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16     $ 2 units, 20 uA
xnigp   IGP      IREF VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74     $ 5 units, 50 uA, saturated from 0.2 V
xnitd   pbias_tx IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8  L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16     $ 2 units, 20 uA
xnshift shift    IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4  L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 1 unit, 10 uA

* The gate line carries only 20 uA, so it is held against the drain kicks
* of the mode switches. It is VSS-referred like the sinks.
xciref  IREF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27                  $ 1.5 pF

* Receive-only sinks. In transmit their current is steered to VDD, so the
* sinks stay saturated and IREF sees no channel-charge step.
xnibp   ibp_switch IREF  VSS        VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74     $ 4 units, 40 uA
xnict   ct_switch  IREF  VSS        VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74     $ 5 units, 50 uA
xnibpsw IBP        TXB   ibp_switch VSS sky130_fd_pr__nfet_01v8 W=4  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a few mV drop at 40 uA
xnictsw pbias_ct   TXB   ct_switch  VSS sky130_fd_pr__nfet_01v8 W=4  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fits under 0.4 V at ss_cold
xnibpst VDD        TX    ibp_switch VSS sky130_fd_pr__nfet_01v8 W=4  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the receive switch
xnictst VDD        TX    ct_switch  VSS sky130_fd_pr__nfet_01v8 W=4  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the receive switch

* IBP keeps 10 uA in transmit, so the buffer idles near 0.2 mA a side with its
* gates at defined levels behind their bias resistors. A smaller idle could not
* pull IBP back after X's rise had kicked it up, and transmit start-up passed
* 1500 ns.
xnibpq  IBP        IREF  VSS        VSS sky130_fd_pr__nfet_01v8 W=4  L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 1 unit, 10 uA in both modes

* ----------------------------------------------------------------------
* Centre-tap source, its diode and the bleed replica
* ----------------------------------------------------------------------
* Unit finger W=4 L=0.5 at 6.25 uA. The diode and the replica drains are
* held at CT by the cascodes, so channel-length modulation is the same in
* all three devices and I(CT)/I(IBL) stays at 28.
xpdiode diode_drain   pbias_ct VDD VDD sky130_fd_pr__pfet_01v8 W=32   L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9    $ 8 units, 50 uA
xprep   replica_drain pbias_ct VDD VDD sky130_fd_pr__pfet_01v8 W=64   L=0.5 nf=16 ad=9.28 as=10.44 pd=68.6 ps=77.2    $ 16 units, 100 uA, charges the pair b gate filters quickly
xpct    CT            pbias_ct VDD VDD sky130_fd_pr__pfet_01v8 W=1792 L=0.5 nf=448 ad=259.84 as=261 pd=1921.92 ps=1930.5  $ 56 x 8 units, 2.8 mA, saturated at 0.2 V

* The cascode gate sits one Vsg under CT. Both cascodes run at the level
* shifter's current density, so the diode and replica drains follow CT.
xpshift shift    shift CT            VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ 1 uA/um, short for headroom
xpdcas  pbias_ct shift diode_drain   VDD sky130_fd_pr__pfet_01v8 W=50 L=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48  $ same density at 50 uA
xprcas  IBL      shift replica_drain VDD sky130_fd_pr__pfet_01v8 W=100 L=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4  $ same density at 100 uA

* ----------------------------------------------------------------------
* Centre-tap switch
* ----------------------------------------------------------------------
* In transmit xpsw feeds the tap and the source stays on its mirror at a
* trickle, so xpct carries about 0.3 mA and the bleed replica 10 uA. The
* on-resistance of xpsw keeps CT 0.1 to 0.2 V under VDD, so that X stays
* under VDD with the baseband on top. The quad gate bias follows the drop.
xpsw    CT       pswg  VDD     VDD sky130_fd_pr__pfet_01v8 W=120 L=0.15 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.38  $ near 22 ohm, 0.11 V at the 5 mA of transmit at ff_hot
xnitrk  trickle    IREF  VSS        VSS sky130_fd_pr__nfet_01v8 W=4  L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ half a unit, near 5 uA
xnitrsw pbias_ct   TX    trickle    VSS sky130_fd_pr__nfet_01v8 W=4  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ transmit only

* ----------------------------------------------------------------------
* Always-on PMOS mirror
* ----------------------------------------------------------------------
* Unit finger W=4 L=1 at 5 uA. The gate line is decoupled to VDD, never to
* VSS, to keep the supply rejection.
xcptx   pbias_tx VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22                      $ 1 pF
xptd    pbias_tx pbias_tx VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74        $ 4 units, 20 uA
xpitx   ITX      pbias_tx VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9        $ 8 units, 40 uA
xpibt   IBT      pbias_tx VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74        $ 4 units, 20 uA
xpitl   ITAIL    pbias_tx VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74        $ 4 units, 20 uA, the balun's tail leg

* ----------------------------------------------------------------------
* Settle currents
* ----------------------------------------------------------------------
* The balun's precharge and pair a's holds are copies of the always-on
* mirror on a gate line of their own. Each output is switched at its far
* end, where its drain then rises to VDD and its gate charge changes. Hung on
* pbias_tx, the hold outputs kicked it by 13 mV just as pair a's gates were
* released, and ITX, IBT and ITAIL dipped. settle_bias therefore follows
* pbias_tx through a transmission gate that SETTLE opens just ahead of the
* holds, and it keeps its level on its own gates until they have opened. A
* separate sink from IREF instead kicked IREF when it was switched off.
xsgn    settle_bias SETTLE   pbias_tx VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ pbias_tx sits 1.27 V under VDD at ss_cold
xsgp    settle_bias SETTLE_B pbias_tx VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ and near VDD early in the ramp

* After BUFFER_SETTLE the mirror is turned off slowly, and each output line has
* a pull-up, because a fast rise of settle_bias kicked a bare line 0.5 V over
* VDD through the gate-drain capacitance.
xpsu    settle_bias BUFFER_SETTLE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ slow, over tens of ns
xcpre   IPRECHARGE  VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22                  $ 1 pF on each output line, so that it rises
xcphp   IHOLDP      VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22                  $ over tens of ns when its far end opens
xcphn   IHOLDN      VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xpup    IPRECHARGE  BUFFER_SETTLE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpuhp   IHOLDP      BUFFER_SETTLE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpuhn   IHOLDN      BUFFER_SETTLE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xpist   IPRECHARGE  settle_bias VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06  $ 12 units, 60 uA, three times IBT
xphp    IHOLDP      settle_bias VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9     $ 8 units, 40 uA, as xpitx
xphn    IHOLDN      settle_bias VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

.ends kudam_bias
