* tx_gain: up-conversion gain and balun balance in both transmit ranges
.include fixture.spice
.param mode_level=1

vsupply vdd 0 {vdd}
vlogate lo_gate 0 1
vrfgate rf_gate 0 0
vbbgate bb_gate 0 1
vmode mode_drive 0 {mode_level*vdd}
vrange range_drive 0 {range_level*vdd}

* the LO start moves the transmit bias by a little, settled within 300 ns, then 200 ns
* 10 ps steps, because at 20 ps the RF tone read 0.08 dB low at ss_cold
.control
set wr_singlescale
set wr_vecnames
save v(rf) v(xdut.bbp) v(xdut.bbn)
tran 10p 500n 290n 10p
wrdata tx_gain_hg.txt v(rf) v(xdut.bbp) v(xdut.bbn)
alterparam range_level=1
reset
tran 10p 500n 290n 10p
wrdata tx_gain_hl.txt v(rf) v(xdut.bbp) v(xdut.bbn)
.endc
.end
