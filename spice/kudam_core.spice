* ======================================================================
* kudam_core.spice   PMOS switching quad over the shared NMOS pair
* ======================================================================
.subckt kudam_core VDD VSS YP YN XP XN LOP LON BBP BBN IGP IBL ITX MODE RANGE SETTLE SETTLE_B IHOLDP IHOLDN

* ---- mode and range drivers ----------------------------------------
* The mode lines hold the gates of the wide transmission gates at X, whose
* channels carry X's LO ripple onto them, so the drivers are sized to keep
* mb and mt within their rails.
xinvmn    mb   MODE VSS  VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ stiff against the ripple on its gates
xinvmp    mb   MODE VDD  VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xbufmn    mt   mb   VSS  VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbufmp    mt   mb   VDD  VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcmtd     mt   VDD  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF, holds mt at VDD against X's swing in transmit
xcmts     mt   VSS  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF, and at VSS in receive
xcmbd     mb   VDD  sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF to each rail, X rises by 1 V as the tap switch closes
xcmbs     mb   VSS  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xinvrn    rb   RANGE VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvrp    rb   RANGE VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufrn    rt   rb   VSS  VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ stiff, xiblo1 gate
xbufrp    rt   rb   VDD  VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcrtd     rt   VDD  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF to each rail
xcrts     rt   VSS  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* ---- switching quad ------------------------------------------------
xq1       XP   gp   YP   VDD sky130_fd_pr__pfet_01v8 W=120 L=0.18 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5  $ about 10 mS at 1.4 mA, L 0.18 for output resistance
xq2       XP   gn   YN   VDD sky130_fd_pr__pfet_01v8 W=120 L=0.18 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
xq3       XN   gn   YP   VDD sky130_fd_pr__pfet_01v8 W=120 L=0.18 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
xq4       XN   gp   YN   VDD sky130_fd_pr__pfet_01v8 W=120 L=0.18 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5

* LO coupling and gate bias
xclop     LOP  gp   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF, upper leg of the LO divider
xclon     LON  gn   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xrgp      vgp  gp   VSS sky130_fd_pr__res_high_po_0p35 l=7.9   $ 8 kohm, gate bias settles in about 12 ns after the LO start or a MODE edge
xrgn      vgp  gn   VSS sky130_fd_pr__res_high_po_0p35 l=7.9

* receive divider, switched out in transmit for a larger swing
* One switch joins the two shunt capacitors, at the LO's virtual ground, and
* each capacitor has a resistor across it. The switch then sits at the gate
* bias instead of VSS, so the LO ripple never takes a terminal below VSS while
* its gate is at VDD, and both ends keep a DC level when it is open.
xcshp     gp   shp  sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17  $ 0.6 pF, 0.3 V per gate in receive
xcshn     gn   shn  sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
xrshp     gp   shp  VSS sky130_fd_pr__res_high_po_0p35 l=100  $ 100 kohm, negligible across 110 ohm
xrshn     gn   shn  VSS sky130_fd_pr__res_high_po_0p35 l=100
xsdp      shr  mb   VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrshg     shr  shs  VSS sky130_fd_pr__res_high_po_0p35 l=19.3  $ 20 kohm, pull-up leg only
xsdn      shs  mb   VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcshg     shs  VSS  sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, the shunt opens about 15 ns after VGP starts to rise
xsgn      shg  shs  VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsgp      shg  shs  VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsgd     shg  VDD  sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF to each rail
xcsgs     shg  VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xshs      shp  shg  shn  VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ half its on-resistance in each leg

* ---- switch gate bias ----------------------------------------------
* IGP is turned around by a PMOS and an NMOS mirror, because the receive gate bias
* falls near 0.2 V at ss_cold, under the pin's 0.3 V floor.
xigd      IGP  IGP  VDD  VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ pin near 0.36 V at ss_cold
xigm      igt  IGP  VDD  VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xignd     igt  igt  VSS  VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xigns     vgp  igt  VSS  VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ low saturation voltage, VGP falls to 0.24 V

* The replica source follows the centre tap: 0.3 V under VDD in receive and
* near 0.15 V in transmit, where CT is fed mostly through xpsw. A larger drop
* in transmit takes VGP to its floor at ss_cold, where the LO trough then puts
* the quad gates 0.38 V under VSS.
xrtop     VDD  sr1  VSS sky130_fd_pr__res_high_po_0p35 l=2.0  $ 0.12 V at 50 uA
xrtop2    sr1  sr   VSS sky130_fd_pr__res_high_po_0p35 l=3.0  $ 0.3 V in all in receive, the centre-tap source headroom
xtopsh    sr   mb   sr1  VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ shorts xrtop2 in transmit
xrep      vgp  vgp  sr   VDD sky130_fd_pr__pfet_01v8 W=10 L=0.18 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ VGP near VDD - |Vtp| - A in transmit
xrepx     rpx  vgp  sr   VDD sky130_fd_pr__pfet_01v8 W=10 L=0.18 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ halves the density in receive
xrepsw    rpx  mb   vgp  VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xignx     igx  igt  VSS  VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xignxs    vgp  mt   igx  VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- shared pair ---------------------------------------------------
xap       XP   gap  VSS  VSS sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=24 ad=6.96 as=7.25 pd=55.92 ps=58.25  $ pair a, moderate inversion at 0.25 mA, strong at 1.4 mA
xan       XN   gan  VSS  VSS sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=24 ad=6.96 as=7.25 pd=55.92 ps=58.25
xbp       XP   gbp  VSS  VSS sky130_fd_pr__nfet_01v8 W=86 L=1 nf=43 ad=12.76 as=12.76 pd=56.76 ps=56.76  $ pair b, 21.5 times the bleed diode, L 1 for a low gds on X
xbn       XN   gbn  VSS  VSS sky130_fd_pr__nfet_01v8 W=86 L=1 nf=43 ad=12.76 as=12.76 pd=56.76 ps=56.76

* receive diode connection
* The PMOS halves sit in wells of their own. With a well on VDD both halves are
* near threshold at 0.8 V at ss_cold and 1.62 V, so in receive each well is
* switched onto its X. In transmit X swings under gap and gan with the baseband,
* so while the bias line is high each well is switched onto VDD.
xtgpn     XP   mb   gap  VSS sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=8 ad=6.96 as=8.7 pd=51.48 ps=64.32  $ wide, weak at mid-rail and its noise reaches X through pair a
xtgpp     XP   mt   gap  wxp sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=12 ad=9.28 as=10.83 pd=74.1 ps=84.8
xtgnn     XN   mb   gan  VSS sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=8 ad=6.96 as=8.7 pd=51.48 ps=64.32
xtgnp     XN   mt   gan  wxn sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=12 ad=9.28 as=10.83 pd=74.1 ps=84.8

* well switches
* The X switches sit in the well that they drive, so their X terminal is never
* above its body, and the VDD switches sit in a VDD well. All are small,
* because a wide X switch or a capacitor from well to X, which keep the well on
* X's ripple in receive, also lift it over VDD at the mode edges or in transmit.
* During the settle pulse the wells sit on VDD as well: at a transmit
* power-up the tap switch lifts X by 0.7 V in 1.5 ns, and a well on X lagged
* 0.35 V behind it at ss_cold.
xwps      XP   SETTLE wpm wxp sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ in series, the pair as one W 2 switch
xwpx      wpm  mt   wxp  wxp sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ near threshold in receive at ss_cold, the well follows X at the IF
xwpv      wxp  mb   VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ full gate drive, carries only the well's charge
xwpvs     wxp  SETTLE_B VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ wide, X's step pushes the well through xtgpp
* At the receive to transmit edge mt rises in about 1.5 ns and pushes each well
* up through the gate of xtgpp or xtgnp faster than the VDD switch can follow,
* and bare, the well stood 45 mV over VDD at ff_hot.
xcwxp     wxp  VDD  sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF, takes most of that kick
xwns      XN   SETTLE wnm wxn sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwnx      wnm  mt   wxn  wxn sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwnv      wxn  mb   VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwnvs     wxn  SETTLE_B VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xcwxn     wxn  VDD  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* receive bleed
xbl       IBL  IBL  VSS  VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74  $ four of pair b's 43 fingers at 100 uA, pair a keeps about 0.33 mA

* pair a input
xcbbp     BBP  gtp  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85  $ 5 pF against about 0.2 pF of pair a's gate
xcbbn     BBN  gtn  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xrtp      ITX  gtp  VSS sky130_fd_pr__res_high_po_0p35 l=37.8  $ 40 kohm, light load on the balun, tau 200 ns
xrtn      ITX  gtn  VSS sky130_fd_pr__res_high_po_0p35 l=37.8
xtapn     gap  mt   gtp  VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The input switch PMOS sit in switched wells, on gtp and gtn while the bias
* line is high and on VDD otherwise. A well on gtp put the drains 0.4 V forward
* in the high-linearity range, and a well on gap put gtp 0.9 V forward at
* power-up, while ITX rises ahead of X.
xtapp     gap  mb   gtp  wtp sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ drives only pair a's gate, 0.08 dB at 10 MHz at ss_cold
xtann     gan  mt   gtn  VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtanp     gan  mb   gtn  wtn sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xwtpg     gtp  mb   wtp  wtp sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ in the well that it drives
xwtpv     wtp  mt   VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwtng     gtn  mb   wtn  wtn sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwtnv     wtn  mt   VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* During the supply ramp mb and mt sit near half the supply and both well
* switches are weak, while the balun's first rise lifts gtp. The capacitors
* carry the wells up with gtp and gtn.
xcwtp     wtp  gtp  sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 0.1 pF, shorted by xwtpg in transmit
xcwtn     wtn  gtn  sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Settle holds
* While SETTLE is high each coupler plate is its own copy of the ITX diode: a
* finger of xtxa takes the 40 uA of IHOLDP through switches at the rails, so
* the balun's start-up step never reaches pair a's gates. A switch from ITX
* to gtp would pass 0.94 V at ss_cold, where it is near threshold.
xhsp      gtp  hold_d IHOLDP IHOLDP sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ in series with the current source, its well on its source
xhdp      gtp  gtp  hdp  VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xtxa
xhgp      hdp  settle_d VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ 1 mV at 40 uA
xhup      IHOLDP hold_d hdp VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lifts the source a threshold under hold_d, the diode is off at once
xhsn      gtn  hold_d IHOLDN IHOLDN sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xhdn      gtn  gtn  hdn  VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhgn      hdn  settle_d VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xhun      IHOLDN hold_d hdn VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Both switches of a hold open within tens of ps: the diode switches from
* settle_d and the current switches from hold_d, a gate later, because a PMOS
* whose source sits near 1 V opens early in its gate's rise. Gated from SETTLE
* and a local inverter, whose edges take 1 ns and 0.2 ns, the current switches
* opened 0.2 ns ahead of the diode switches, and the diodes took about 50 fC
* off gtp.
xhin      hold_n   SETTLE   VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhip      hold_n   SETTLE   VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhbn      settle_d hold_n   VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xhbp      settle_d hold_n   VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xhcn      hold_d   settle_d VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhcp      hold_d   settle_d VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 0.1 pF to each rail, as on the other switch gate lines. Bare, hold_d rose
* 80 mV over VDD at ff_hot as hdp and hdn were pulled up.
xcsdd     settle_d VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsds     settle_d VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xchdd     hold_d   VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xchds     hold_d   VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* pair b input
* The baseband reaches pair b through two capacitors in series. In receive
* their middle node is shorted to VSS, so the idle balun's supply ripple and
* noise stop there, and the gate is held quiet by xcbp2 while its DC comes
* from the bleed diode through xrbp. A larger xcbp2 or xrbp is quieter but
* slows the start-up of X past 1 us, because the bleed diode charges it.
xcbp1     BBP  mbp  sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5  $ 10 pF
xcbp2     mbp  gbp  sky130_fd_pr__cap_mim_m3_1 w=41.7 l=41.7  $ 3.5 pF, about 4.5 kohm at 10 MHz
xrmp      mbp  VSS  VSS sky130_fd_pr__res_high_po_0p35 l=94  $ 100 kohm, DC path in transmit
xsmp      mbp  mb   VSS  VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ source on VSS, full gate drive at every corner
xrbp      gbp  IBL  VSS sky130_fd_pr__res_high_po_0p35 l=7.44  $ 7.5 kohm, 26 ns with xcbp2 in receive
xcbn1     BBN  mbn  sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xcbn2     mbn  gbn  sky130_fd_pr__cap_mim_m3_1 w=41.7 l=41.7
xrmn      mbn  VSS  VSS sky130_fd_pr__res_high_po_0p35 l=94
xsmn      mbn  mb   VSS  VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xhmp      mbp  settle_d VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds the middle nodes in transmit too during the pulse, small for its charge at the release
xhmn      mbn  settle_d VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbn      gbn  IBL  VSS sky130_fd_pr__res_high_po_0p35 l=7.44

* pair b bias
* Both gates follow the bleed diode in every mode. In transmit a copy of IGP is
* steered into it, and in the high-linearity receive range it is pulled to VSS.
* The steering switches sit in series with a current source, so their drop
* does not set the current.
xitb      itb  IGP  VDD  VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=8 ad=5.8 as=6.96 pd=42.32 ps=50.48  $ 2 times the IGP diode, 100 uA
xitbs     IBL  mb   itb  VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xiblo1    IBL  rt   iblo VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ takes the 100 uA replica current
xiblo2    iblo mb   VSS  VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* transmit bias diode
xtxa      ITX  ITX  VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one of pair a's 24 fingers, 1.2 mA in transmit

.ends kudam_core
