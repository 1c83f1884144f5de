* model_ramp: IF buffer under a rising 10 MHz tone
.include model_fixture.spice
.param if_ramp=0.6 ramp_end=2u
* X's level and impedance of the high-linearity range, rewritten from model_blocks
.param x_level=0.98 x_source=123

* IF buffer driven from the impedance of X, differential about X's level
xifb   vdd 0 xbp xbn ifbp ifbn ibp buffer_settle diode kudam_ifbuf
xbias  vdd 0 iref mode_rx ctb igp ibl itx ibp ibt itail tx iprecharge iholdp iholdn precharge_b settle settle_b buffer_settle diode kudam_bias
iref   vdd iref 20u
rctb   ctb 0 1k
bxp    xop 0 v = {x_level} + {if_ramp} * time / {ramp_end} * sin(2 * pi * 10e6 * time)
bxn    xon 0 v = {x_level} - {if_ramp} * time / {ramp_end} * sin(2 * pi * 10e6 * time)
rxp    xop xbp {x_source}
rxn    xon xbn {x_source}
cblp   ifbp ifbp_load 1n
rlp    ifbp_load 0 50
cbln   ifbn ifbn_load 1n
rln    ifbn_load 0 50

.control
set wr_singlescale
set wr_vecnames
save v(xbp) v(xbn) v(ifbp_load) v(ifbn_load)
tran 0.5n 2u 0 0.5n
let x_diff = v(xbp) - v(xbn)
let if_diff = v(ifbp_load) - v(ifbn_load)
wrdata model_ramp.txt x_diff if_diff
.endc
.end
