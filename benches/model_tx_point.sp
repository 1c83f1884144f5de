* model_tx_point: transmit output of the transistors at one baseband power
.include fixture.spice
.param mode_level=1

vsupply vdd 0 {vdd}
vlogate lo_gate 0 1
vrfgate rf_gate 0 0
vbbgate bb_gate 0 1
vmode mode_drive 0 {mode_level*vdd}
vrange range_drive 0 {range_level*vdd}

* settled as tx_gain, then 200 ns
.control
set wr_singlescale
set wr_vecnames
save v(rf)
alterparam range_level=0
alterparam bb_dbm=-30
reset
tran 10p 500n 290n 10p
wrdata model_tx_point.txt v(rf)
.endc
.end
