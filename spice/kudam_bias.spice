* ======================================================================
* kudam_bias.spice : bias mirrors, centre-tap source and mode switches
* ======================================================================

.subckt kudam_bias VDD VSS IREF MODE CT IGP IBL ITX IBP IBT

* ----------------------------------------------------------------------
* Mode inverters
* ----------------------------------------------------------------------
* rx_on is high in receive, tx_on is high in transmit
xinv1n  rx_on MODE  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ minimum, static pin
xinv1p  rx_on MODE  VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 2x for equal drive
xinv2n  tx_on rx_on VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ minimum, static pin
xinv2p  tx_on rx_on VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 2x for equal drive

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
xnibp   ibp_switch IREF  VSS        VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16     $ 3 units, 30 uA
xnict   ct_switch  IREF  VSS        VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74     $ 5 units, 50 uA
xnibpsw IBP        rx_on ibp_switch VSS sky130_fd_pr__nfet_01v8 W=4  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a few mV drop at 30 uA
xnictsw pbias_ct   rx_on ct_switch  VSS sky130_fd_pr__nfet_01v8 W=4  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fits under 0.4 V at ss_cold
xnibpst VDD        tx_on ibp_switch VSS sky130_fd_pr__nfet_01v8 W=4  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the receive switch
xnictst VDD        tx_on ct_switch  VSS sky130_fd_pr__nfet_01v8 W=4  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the receive switch

* IBP keeps 20 uA in transmit. The buffer's gates carry the baseband of X
* (up to 0.5 V at ff_hot), so a PMOS gate held at VDD would see VDD plus that
* swing against an output near VSS. At 0.4 mA the outputs sit above one NMOS
* threshold, which also keeps the start-up boost off.
xnibpq  IBP        IREF  VSS        VSS sky130_fd_pr__nfet_01v8 W=8  L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16    $ 2 units, 20 uA in both modes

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
* under VDD with the baseband on top and steps by less at each MODE edge.
* The quad gate bias follows the drop. Because the mirror line stays near
* its receive level, the source is back soon after the return to receive.
* The switch turns over in about 50 ns, so X moves between its receive and
* transmit levels slowly enough that pair b's gate and the tap source follow
* and the coupling capacitors of the IF buffer are not kicked past a rail.
xrpsw   rx_on    pswg  VSS sky130_fd_pr__res_high_po_0p35 l=49.3   $ 50 kohm
xcpsw   pswg     VDD   sky130_fd_pr__cap_mim_m3_1 w=22 l=22            $ 1 pF, 50 ns edges on the tap switch
xpsw    CT       pswg  VDD     VDD sky130_fd_pr__pfet_01v8 W=120 L=0.15 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.38  $ near 22 ohm, 0.11 V at the 5 mA of transmit at ff_hot
xnitrk  trickle    IREF  VSS        VSS sky130_fd_pr__nfet_01v8 W=4  L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ half a unit, near 5 uA
xnitrsw pbias_ct   tx_on trickle    VSS sky130_fd_pr__nfet_01v8 W=4  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ transmit only

* ----------------------------------------------------------------------
* Always-on PMOS mirror
* ----------------------------------------------------------------------
* Unit finger W=4 L=1 at 5 uA. The gate line is decoupled to VDD, never to
* VSS, to keep the supply rejection.
xcptx   pbias_tx VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22                      $ 1 pF
xptd    pbias_tx pbias_tx VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74        $ 4 units, 20 uA
xpitx   ITX      pbias_tx VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48       $ 10 units, 50 uA
xpibt   IBT      pbias_tx VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74        $ 4 units, 20 uA

.ends kudam_bias
