* ======================================================================
* kudam_bbbalun.spice : baseband single-ended to differential stage
* ======================================================================

.subckt kudam_bbbalun VDD VSS BB BBP BBN IBT ITAIL IPRECHARGE PRECHARGE_B

* ----------------------------------------------------------------------
* Bias legs
* ----------------------------------------------------------------------
* Two legs of 20 uA. The input's signal current reaches IBT through xrbin,
* so IBT sets only the input common mode. The tails and the cascode gates
* hang on ITAIL, which the input does not reach: a tail or cascode gate
* that follows the input moves both sides in common mode, and BBN then
* swings 1.6 times BBP.
xrcm    IBT      cm_diode VSS sky130_fd_pr__res_high_po_0p35 l=16.13           $ 17 kohm, tail Vds near 0.3 V
xcibt   IBT      VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22                     $ 1 pF, takes the charge of the precharge copy's release
xncm    cm_diode cm_diode VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16         $ as xntdio, so IBT follows the tails' Vgs

xrcas   ITAIL    tail_ref VSS sky130_fd_pr__res_high_po_0p35 l=27.69           $ 28.5 kohm, ITAIL 0.3 V under VDD at ss_cold
xntdio  tail_ref tail_ref VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16         $ 1 unit, 2 uA/um

* ----------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------
* The reference gate gets the same RC to VSS, so it stays quiet at 10 MHz.
xcin    BB       gate_in  sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2             $ 1.5 pF, 75 ns with xrbin
xrbin   IBT      gate_in  VSS sky130_fd_pr__res_high_po_0p35 l=49.3            $ 50 kohm
xcref   gate_ref VSS      sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2             $ 1.5 pF
xrbref  IBT      gate_ref VSS sky130_fd_pr__res_high_po_0p35 l=49.3            $ 50 kohm

* ----------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------
* While PRECHARGE_B is low IPRECHARGE adds 60 uA into IBT, and a copy of the
* common-mode leg at three times the current takes it, so IBT keeps its level
* while it charges both input capacitors straight through the bypass
* switches. Each bypass sits in a well that is switched onto IBT during the
* precharge and onto VDD after it, so it has no body effect at 1.03 V at
* ss_cold and no junction forward of its well.
xprn    precharge   PRECHARGE_B VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprp    precharge   PRECHARGE_B VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpron   precharge_n precharge   VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprop   precharge_n precharge   VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpnd   precharge_n VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7                     $ 0.1 pF to each rail, it overshot VDD by 24 mV at ff_hot
xcpns   precharge_n VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

xbyin   IBT      PRECHARGE_B gate_in  wby sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ 2.4 kohm at ss_cold, 1/21 of xrbin
xbyref  IBT      PRECHARGE_B gate_ref wby sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xwbi    IBT      PRECHARGE_B wby      wby sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ in the well that it drives
xwbv    wby      precharge   VDD      VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The current and the copy are switched at their rails, the current a gate
* later than the copy, so that both open together.
xpisw   IBT      precharge_n IPRECHARGE IPRECHARGE sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ its well on its source, no body effect
xrpre1  IBT      pre_diode VSS sky130_fd_pr__res_high_po_0p35 l=16.13          $ three copies of xrcm
xrpre2  IBT      pre_diode VSS sky130_fd_pr__res_high_po_0p35 l=16.13
xrpre3  IBT      pre_diode VSS sky130_fd_pr__res_high_po_0p35 l=16.13
xnpre   pre_diode pre_diode pre_source VSS sky130_fd_pr__nfet_01v8 W=30 L=1 nf=6 ad=4.35 as=5.22 pd=31.74 ps=37.38   $ three copies of xncm
xnpsw   pre_source precharge VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74    $ 2 mV at 60 uA

* ----------------------------------------------------------------------
* Cascode pair with split tail
* ----------------------------------------------------------------------
* The input source follows the gate, so the input device loses 0.12 V of
* its Vds at the peaks of -10 dBm and its tail as much at the troughs.
* The degeneration sets the pair's drive. At ss_cold X collapses once the
* pair's current peak nears what the triode quad passes, so the gain is
* held near 2.1. That puts the transmit 1 dB point at -13 dBm there, while
* 1 kohm (gain 2.3) gives 0.8 dB more transmit gain and -13.7 dBm.
xnpin   drain_in  gate_in  source_in  VSS sky130_fd_pr__nfet_01v8 W=128 L=0.15 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22  $ wide for a low Vgs, Vds 0.21 V at ss_cold
xnpref  drain_ref gate_ref source_ref VSS sky130_fd_pr__nfet_01v8 W=128 L=0.15 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xrdeg   source_in source_ref VSS sky130_fd_pr__res_high_po_0p69 l=1.35              $ 1.16 kohm

xncin   BBN ITAIL drain_in  VSS sky130_fd_pr__nfet_01v8 W=128 L=0.15 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22          $ wide for a low Vgs
xncref  BBP ITAIL drain_ref VSS sky130_fd_pr__nfet_01v8 W=128 L=0.15 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22

* The source nodes carry the input's common mode, so the tails' output
* conductance sets what is left of the imbalance (BBN near 1.06 times BBP).
xntin   source_in  tail_ref VSS VSS sky130_fd_pr__nfet_01v8 W=90 L=1 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8        $ 9 units, 170 uA, L 1 for output resistance
xntref  source_ref tail_ref VSS VSS sky130_fd_pr__nfet_01v8 W=90 L=1 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8

* ----------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------
xrlp    VDD BBP VSS sky130_fd_pr__res_high_po_0p69 l=5.5                       $ 3.1 kohm, 0.5 V drop
xrln    VDD BBN VSS sky130_fd_pr__res_high_po_0p69 l=5.5                       $ 3.1 kohm, 0.5 V drop

.ends kudam_bbbalun
