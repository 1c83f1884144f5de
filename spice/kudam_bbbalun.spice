* ======================================================================
* kudam_bbbalun.spice : baseband single-ended to differential stage
* ======================================================================

.subckt kudam_bbbalun VDD VSS BB BBP BBN IBT IPRECHARGE PRECHARGE_B

* ----------------------------------------------------------------------
* Bias string
* ----------------------------------------------------------------------
* IBT (20 uA) runs down the string into the tail diode. The taps put the
* input common mode and the cascode gate one and two resistor drops above
* the tail Vgs, so the stack follows the NMOS threshold.
xrcas   IBT      input_cm VSS sky130_fd_pr__res_high_po_0p35 l=10.6            $ 11.5 kohm, pair Vds near 0.2 V at ss
xrcm    input_cm tail_ref VSS sky130_fd_pr__res_high_po_0p35 l=11.6            $ 12.5 kohm, tail Vds
xntdio  tail_ref tail_ref VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58       $ 1 unit, 4 uA/um
xctail  tail_ref VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15                      $ 0.45 pF

* ----------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------
* The reference gate gets the same RC to VSS, so it stays quiet at 10 MHz.
xcin    BB       gate_in  sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2             $ 1.5 pF, 75 ns with xrbin
xrbin   input_cm gate_in  VSS sky130_fd_pr__res_high_po_0p35 l=49.3            $ 50 kohm
xcref   gate_ref VSS      sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2             $ 1.5 pF
xrbref  input_cm gate_ref VSS sky130_fd_pr__res_high_po_0p35 l=49.3            $ 50 kohm

* ----------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------
* While PRECHARGE_B is low both input capacitors charge straight from input_cm,
* and IPRECHARGE drives a copy of the lower string at three times the current
* beside it, so input_cm and the tails settle about four times faster. The
* switches are low-Vt, because a plain PMOS passes input_cm (1.03 V) at
* ss_cold only above 10 kohm.
xbyin   input_cm PRECHARGE_B gate_in  VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ 1 kohm at ss_cold, 1/50 of xrbin
xbyref  input_cm PRECHARGE_B gate_ref VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xbycm   input_cm PRECHARGE_B IPRECHARGE  VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrpre1  IPRECHARGE  pre_ref  VSS sky130_fd_pr__res_high_po_0p35 l=11.6            $ three copies of xrcm
xrpre2  IPRECHARGE  pre_ref  VSS sky130_fd_pr__res_high_po_0p35 l=11.6
xrpre3  IPRECHARGE  pre_ref  VSS sky130_fd_pr__res_high_po_0p35 l=11.6
xnpre   pre_ref  pre_ref  VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=3 ad=3.48 as=4.35 pd=25.74 ps=32.18      $ three copies of xntdio

* ----------------------------------------------------------------------
* Cascode pair with split tail
* ----------------------------------------------------------------------
* The pair is degenerated, so the gain rests mostly on the resistor ratio.
xnpin   drain_in  gate_in  source_in  VSS sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9  $ 2.5 uA/um, gm/Id near 17
xnpref  drain_ref gate_ref source_ref VSS sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9  $ 2.5 uA/um, gm/Id near 17
xrdeg   source_in source_ref VSS sky130_fd_pr__res_high_po_0p69 l=1.0               $ 1 kohm, gain 2.5

xncin   BBN IBT drain_in  VSS sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9              $ wide for a low Vgs
xncref  BBP IBT drain_ref VSS sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9              $ wide for a low Vgs

xntin   source_in  tail_ref VSS VSS sky130_fd_pr__nfet_01v8 W=45 L=0.5 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9         $ 9 units, 160 uA at 0.24 V
xntref  source_ref tail_ref VSS VSS sky130_fd_pr__nfet_01v8 W=45 L=0.5 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9         $ 9 units, 160 uA at 0.24 V

* ----------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------
xrlp    VDD BBP VSS sky130_fd_pr__res_high_po_0p69 l=5.5                       $ 3.1 kohm, 0.5 V drop
xrln    VDD BBN VSS sky130_fd_pr__res_high_po_0p69 l=5.5                       $ 3.1 kohm, 0.5 V drop

.ends kudam_bbbalun
