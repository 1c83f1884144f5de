* ----------------------------------------------------------------------------
* model_fixture.spice  Block copies for the model's benches
* ----------------------------------------------------------------------------
* The quad's upper nodes are fed from the centre tap through 1 uH chokes in
* place of the RF balun, so Y can be driven by the bench. The IF buffer loads
* X as in the IP, and the baseband balun drives the pair's gates.

vsupply vdd 0 {vdd}
vhigh   logic_high 0 {vdd}
rrhg    0 range_hg 1k
rrhl    logic_high range_hl 1k
rmrx    0 mode_rx 1k
rmtx    logic_high mode_tx 1k

.subckt model_copy vdd yp yn xp xn bb bbp bbn range_pin mode_pin lo_pin ifp_load ifn_load
xcore  vdd 0 yp yn xp xn lop lon bbp bbn igp ibl itx tx range_pin settle settle_b iholdp iholdn kudam_core
xifb   vdd 0 xp xn ifp ifn ibp buffer_settle diode                        kudam_ifbuf
xbbb   vdd 0 bb bbp bbn ibt itail iprecharge precharge_b                 kudam_bbbalun
xbias  vdd 0 iref mode_pin ct igp ibl itx ibp ibt itail tx iprecharge iholdp iholdn precharge_b settle settle_b buffer_settle diode kudam_bias
xblo   lo_pin lop lon 0                                                  kudam_balun_lo
iref   vdd iref 20u
vctm   ct ct_meter 0
lchp   ct_meter yp 1u
lchn   ct_meter yn 1u
cblp   ifp ifp_load 1n
rlp    ifp_load 0 50
cbln   ifn ifn_load 1n
rln    ifn_load 0 50
.ends model_copy

* The transmit copy keeps the RF balun at Y, because the quad's triode state
* in transmit depends on what Y sees at the LO.
.subckt model_copy_rf vdd rf xp xn bb bbp bbn range_pin mode_pin lo_pin
xcore  vdd 0 yp yn xp xn lop lon bbp bbn igp ibl itx tx range_pin settle settle_b iholdp iholdn kudam_core
xifb   vdd 0 xp xn ifp ifn ibp buffer_settle diode                        kudam_ifbuf
xbbb   vdd 0 bb bbp bbn ibt itail iprecharge precharge_b                 kudam_bbbalun
xbias  vdd 0 iref mode_pin ct igp ibl itx ibp ibt itail tx iprecharge iholdp iholdn precharge_b settle settle_b buffer_settle diode kudam_bias
xblo   lo_pin lop lon 0                                                  kudam_balun_lo
xbrf   rf yp yn ct_meter 0                                               kudam_balun_rf
vctm   ct ct_meter 0
iref   vdd iref 20u
cblp   ifp ifp_load 1n
rlp    ifp_load 0 50
cbln   ifn ifn_load 1n
rln    ifn_load 0 50
.ends model_copy_rf
