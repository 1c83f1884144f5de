* model_rx_point: receive output of the transistors at one RF power
.include fixture.spice
.param range_level=1

vsupply vdd 0 {vdd}
vlogate lo_gate 0 1
vrfgate rf_gate 0 1
vbbgate bb_gate 0 0
vmode mode_drive 0 {mode_level*vdd}
vrange range_drive 0 {range_level*vdd}

* settled as rx_compression, then 200 ns
.control
set wr_singlescale
set wr_vecnames
save v(ifp_load) v(ifn_load)
alterparam rf_dbm=-20
reset
tran 10p 650n 440n 10p
wrdata model_rx_point.txt v(ifp_load) v(ifn_load)
.endc
.end
