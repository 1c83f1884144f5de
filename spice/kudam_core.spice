* ======================================================================
* kudam_core.spice   PMOS switching quad over the shared NMOS pair
* ======================================================================
.subckt kudam_core VDD VSS YP YN XP XN LOP LON BBP BBN IGP IBL ITX MODE RANGE

* ---- mode and range drivers ----------------------------------------
xinvmn    mb   MODE VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, drives switch gates only
xinvmp    mb   MODE VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufmn    mt   mb   VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufmp    mt   mb   VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvrn    rb   RANGE VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvrp    rb   RANGE VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufrn    rt   rb   VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufrp    rt   rb   VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
xcshp     gp   shp  sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17  $ 0.6 pF, 0.3 V per gate in receive
xcshn     gn   shn  sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
xshsp     shp  mb   VSS  VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ on-resistance well under the 110 ohm of the cap
xshsn     shn  mb   VSS  VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* ---- switch gate bias ----------------------------------------------
* IGP is turned around by a PMOS and an NMOS mirror, because the receive gate bias
* falls near 0.2 V at ss_cold, under the pin's 0.3 V floor.
xigd      IGP  IGP  VDD  VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ pin near 0.36 V at ss_cold
xigm      igt  IGP  VDD  VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xignd     igt  igt  VSS  VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xigns     vgp  igt  VSS  VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ low saturation voltage, VGP falls to 0.24 V

xrtop     VDD  sr   VSS sky130_fd_pr__res_high_po_0p35 l=5  $ 0.3 V at 50 uA, the centre-tap source headroom
xtopsh    sr   mb   VDD  VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ shorts the drop in transmit
xrep      vgp  vgp  sr   VDD sky130_fd_pr__pfet_01v8 W=10 L=0.18 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ VGP near VDD - |Vtp| - A in transmit
xrepx     rpx  vgp  sr   VDD sky130_fd_pr__pfet_01v8 W=10 L=0.18 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ halves the density in receive
xrepsw    rpx  mb   vgp  VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- shared pair ---------------------------------------------------
xap       XP   gap  VSS  VSS sky130_fd_pr__nfet_01v8 W=96 L=0.25 nf=48 ad=13.92 as=14.5 pd=109.9 ps=114.5  $ pair a, 1/gm near 300 ohm at 0.17 mA, 24 um2
xan       XN   gan  VSS  VSS sky130_fd_pr__nfet_01v8 W=96 L=0.25 nf=48 ad=13.92 as=14.5 pd=109.9 ps=114.5
xbp       XP   gbp  VSS  VSS sky130_fd_pr__nfet_01v8 W=120 L=0.5 nf=75 ad=17.63 as=17.63 pd=143.6 ps=143.6  $ pair b, 25 times the bleed diode, 60 um2
xbn       XN   gbn  VSS  VSS sky130_fd_pr__nfet_01v8 W=120 L=0.5 nf=75 ad=17.63 as=17.63 pd=143.6 ps=143.6

* receive diode connection
* The PMOS halves of the mid-rail switches sit in their own wells, each tied to
* the terminal that stays highest. With the well on VDD both halves are near
* threshold at 0.8 V at ss_cold and 1.62 V, and the switch opens.
xtgpn     XP   mb   gap  VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide, both halves are weak at mid-rail
xtgpp     XP   mt   gap  XP  sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xtgnn     XN   mb   gan  VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtgnp     XN   mt   gan  XN  sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* receive bleed
xrbpn     gbp  mb   IBL  VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbpp     gbp  mt   IBL  IBL sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xrbnn     gbn  mb   IBL  VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbnp     gbn  mt   IBL  IBL sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbl       IBL  IBL  VSS  VSS sky130_fd_pr__nfet_01v8 W=4.8 L=0.5 nf=3 ad=0.928 as=0.928 pd=7.56 ps=7.56  $ 3 of pair b's 75 fingers, ratio 25
xblx      IBL  gbx  VSS  VSS sky130_fd_pr__nfet_01v8 W=1.6 L=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ one more finger, ratio 18.75 in high linearity
xblon     IBL  rt   gbx  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbloff    gbx  rb   VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transmit input
xcbbp     BBP  gtp  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85  $ 5 pF against about 0.5 pF of pair gates
xcbbn     BBN  gtn  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xrtp      ITX  gtp  VSS sky130_fd_pr__res_high_po_0p35 l=19.1  $ 20 kohm, tau 110 ns
xrtn      ITX  gtn  VSS sky130_fd_pr__res_high_po_0p35 l=19.1
xtapn     gap  mt   gtp  VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtapp     gap  mb   gtp  gtp sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xtbp1     tbp  mb   gtp  gtp sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xtbp2     gbp  rt   tbp  tbp sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xofp1     gbp  mt   ofp  VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xofp2     ofp  rt   VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtann     gan  mt   gtn  VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtanp     gan  mb   gtn  gtn sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xtbn1     tbn  mb   gtn  gtn sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xtbn2     gbn  rt   tbn  tbn sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xofn1     gbn  mt   ofn  VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xofn2     ofn  rt   VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* transmit bias diode
xtxa      ITX  ITX  VSS  VSS sky130_fd_pr__nfet_01v8 W=4 L=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ pair a over 24
xtxb      ITX  gtb  VSS  VSS sky130_fd_pr__nfet_01v8 W=4.8 L=0.5 nf=3 ad=0.928 as=0.928 pd=7.56 ps=7.56  $ pair b over 25, out in high linearity
xtxon     ITX  rb   gtb  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtxoff    gtb  rt   VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends kudam_core
