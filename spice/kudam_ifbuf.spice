* ==============================================================================
* kudam_ifbuf.spice : class-AB IF buffers driving 50 ohm
* ==============================================================================

.subckt kudam_ifbuf VDD VSS XP XN IFP IFN IBP SETTLE DIODE

* ------------------------------------------------------------------------------
* PMOS bias diode
* ------------------------------------------------------------------------------
* IBP sinks 50 uA in receive and 10 uA in transmit, where both sides idle
* near 0.2 mA into the output clamps with every gate at a defined level. Gates
* left floating in transmit were carried past VDD by the step of X and stayed
* there.
XMD   IBP  IBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=7 L=0.18 nf=1 ad=2.030 as=2.030 pd=14.580 ps=14.580             $ one finger of XMPP, 1:21
XCD   IBP  VDD  sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                             $ 1 pF to VDD, absorbs the MODE-edge kick through both 18 kohm

* ------------------------------------------------------------------------------
* Side P (XP to IFP)
* ------------------------------------------------------------------------------
* coupling, top plates on X
XCNP  XP   GNP  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5                                                         $ 2.0 pF, with RFP/(1+A) 44 ns (35 ns ff_hot)
XCPP  XP   GPP  sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5                                                         $ 4.0 pF, with RBP 71 ns (58 ns ff_hot)

* gate bias
XRFP  IFP  GNP  VSS  sky130_fd_pr__res_high_po_0p35 l=39                                                          $ 40 kohm, RFP*CNP 80 ns, GNP recovers from the start-up step of X
XRBP  IBP  GPP  VSS  sky130_fd_pr__res_high_po_0p35 l=17                                                          $ 18 kohm, X loading 2.5 % at 300 ohm

* inverter
XMNP  IFP  GNP  VSS  VSS  sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=5 ad=5.568 as=5.568 pd=40.140 ps=40.140           $ gm matched to XMPP for linearity
XMPP  IFP  GPP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=147 L=0.18 nf=21 ad=22.330 as=22.330 pd=160.380 ps=160.380     $ 1.03 mA, L=0.18 holds the ratio over VDD

* start-up boost
* The 1 nF DC block must be charged after power-up and after each return to
* receive. While IFP is below one NMOS threshold (tracking the output level)
* XMSP sources several mA into it. Above that XMIP takes the 3 uA reference,
* XMJP releases JP and XMSP is off with no static current. In transmit the
* boost is held off while the outputs are clamped.
XMUP  KP   IBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420          $ 3 uA reference
XMIP  KP   IFP  VSS  VSS  sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.740 as=1.740 pd=12.580 ps=12.580              $ trips 75 mV or more under IFP at full swing
XMBP  KP   KP   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420            $ holds KP low when idle
XMJP  JP   KP   VSS  VSS  sky130_fd_pr__nfet_01v8 W=4.2 L=0.5 nf=1 ad=1.218 as=1.218 pd=8.980 ps=8.980             $ 10x XMBP, 30 uA against 18 uA in XRJP
XRJP  VDD  JP   VSS  sky130_fd_pr__res_high_po_0p35 l=100                                                         $ 100 kohm pull-up
XMSP  IFP  JP   VDD  VDD  sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=5.800 as=7.250 pd=42.320 ps=52.900           $ 4 to 10 mA at IFP = 0

* IFP steps by 0.4 to 0.5 V at each MODE edge and carries the LO ripple of X
* in transmit. Through the gate overlaps of XMIP and XMSP this pushed KP under
* VSS and JP over VDD, so both get a capacitor to their own rail. JP's is
* 300 fF, because the output's rise at the release of the transmit clamp took
* it 23 mV over VDD with 150 fF.
XCKP  KP   VSS  sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                               $ 100 fF
XCJP  JP   VDD  sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3                                                         $ 300 fF

* DIODE is high from the closing of the centre-tap switch until X has fallen
* back after transmit. Through CG it keeps the boost off and holds the output
* at VSS, so the DC blocks sit empty in transmit and need no charging after a
* transmit start-up. CG rises over about 20 ns, because a faster edge pulled KP
* 35 mV under VSS through the channel charge of XMHP. It falls at once through
* XMRG, so that the boost is free as soon as the output is.
XMHP  KP   CG   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580             $ far stronger than XMUP
XMCP  IFP  CG   VSS  VSS  sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad=11.600 as=12.760 pd=84.640 ps=93.100    $ near 13 ohm, takes the 0.2 mA idle and the DC block's discharge

* feedback switches
* DIODE is high in transmit and for a while after it, and closes the feedback
* resistor, so that a step of X reaches the output node and not a bare NMOS
* gate. The output is then clamped at VSS, so a plain NMOS has full drive.
* XRSP keeps the coupling capacitor from loading X at RF.
XRSP  GNP  DP   VSS  sky130_fd_pr__res_high_po_0p35 l=4.5                                                         $ 5 kohm
XMDP  IFP  DIODE    DP VSS  sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.160 as=2.320 pd=8.580 ps=17.160         $ about 0.1 kohm with the output clamped

* During the settle pulse GPP sits on IBP, so X's start-up swing moves the
* bias diode's node, which recovers in tens of ns, and not GPP behind XRBP.
XMGP  IBP  SETTLE   GPP VSS  sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.640 as=5.800 pd=34.320 ps=42.900      $ IBP at most 1.28 V, at ff_hot in transmit

* clamp gate, both sides
XRCG  DIODE CG  VSS  sky130_fd_pr__res_high_po_0p35 l=47                                                          $ 50 kohm
XMRG  CG   CG   DIODE VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580             $ fast fall of CG
XCCG  CG   VSS  sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3                                                         $ 0.6 pF, holds CG against the output swing and the clamps' drains

* ------------------------------------------------------------------------------
* Side N (XN to IFN), a copy of side P
* ------------------------------------------------------------------------------
XCNN  XN   GNN  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5                                                         $ 2.0 pF, 44 ns
XCPN  XN   GPN  sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5                                                         $ 4.0 pF, 71 ns

XRFN  IFN  GNN  VSS  sky130_fd_pr__res_high_po_0p35 l=39                                                          $ 40 kohm
XRBN  IBP  GPN  VSS  sky130_fd_pr__res_high_po_0p35 l=17                                                          $ 18 kohm

XMNN  IFN  GNN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=5 ad=5.568 as=5.568 pd=40.140 ps=40.140           $ as XMNP
XMPN  IFN  GPN  VDD  VDD  sky130_fd_pr__pfet_01v8 W=147 L=0.18 nf=21 ad=22.330 as=22.330 pd=160.380 ps=160.380     $ as XMPP

XMUN  KN   IBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420          $ as XMUP
XMIN  KN   IFN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.740 as=1.740 pd=12.580 ps=12.580              $ as XMIP
XMBN  KN   KN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.420 ps=1.420            $ as XMBP
XMJN  JN   KN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=4.2 L=0.5 nf=1 ad=1.218 as=1.218 pd=8.980 ps=8.980             $ as XMJP
XRJN  VDD  JN   VSS  sky130_fd_pr__res_high_po_0p35 l=100                                                         $ as XRJP
XMSN  IFN  JN   VDD  VDD  sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=5.800 as=7.250 pd=42.320 ps=52.900           $ as XMSP
XCKN  KN   VSS  sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                               $ as XCKP
XCJN  JN   VDD  sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3                                                         $ as XCJP
XMHN  KN   CG   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580             $ as XMHP
XMCN  IFN  CG   VSS  VSS  sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad=11.600 as=12.760 pd=84.640 ps=93.100    $ as XMCP

XRSN  GNN  DN   VSS  sky130_fd_pr__res_high_po_0p35 l=4.5                                                         $ as XRSP
XMDN  IFN  DIODE    DN VSS  sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.160 as=2.320 pd=8.580 ps=17.160         $ as XMDP
XMGN  IBP  SETTLE   GPN VSS  sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.640 as=5.800 pd=34.320 ps=42.900      $ as XMGP

.ends kudam_ifbuf
