* rx_gain: down-conversion gain in both receive ranges
.include fixture.spice

vsupply vdd 0 {vdd}
vlogate lo_gate 0 1
vrfgate rf_gate 0 1
vbbgate bb_gate 0 0
vmode mode_drive 0 {mode_level*vdd}
vrange range_drive 0 {range_level*vdd}

* the LO start disturbs C_c and the buffer gates (up to 86 ns at ss_cold): 450 ns of settle, then 200 ns
.control
set wr_singlescale
set wr_vecnames
save v(ifp_load) v(ifn_load)
tran 20p 650n 440n 20p
wrdata rx_gain_hg.txt v(ifp_load) v(ifn_load)
alterparam range_level=1
reset
tran 20p 650n 440n 20p
wrdata rx_gain_hl.txt v(ifp_load) v(ifn_load)
.endc
.end
