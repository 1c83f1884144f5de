* model_sweep: X against a current drawn from it, both receive ranges
.include model_fixture.spice

* a current drawn from X adds to the quad's commutated current on that side
vsweep sweep 0 0
xrxhg  vdd yhgp yhgn xphg xnhg bbhg bbphg bbnhg range_hg mode_rx lo_hg ifphg ifnhg model_copy
rlohg  lo_hg 0 50
rbbhg  bbhg 0 50
gxhg   xphg 0 sweep 0 1
xrxhl  vdd yhlp yhln xphl xnhl bbhl bbphl bbnhl range_hl mode_rx lo_hl ifphl ifnhl model_copy
rlohl  lo_hl 0 50
rbbhl  bbhl 0 50
gxhl   xphl 0 sweep 0 1

.control
set wr_singlescale
set wr_vecnames
dc vsweep -0.5m 2.4m 25u
wrdata model_sweep.txt v(xphg) v(xphl)
.endc
.end
