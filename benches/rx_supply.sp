* rx_supply: supply ripple to the differential IF output, LO running
.include fixture.spice

vsupply vdd 0 dc {vdd} sin({vdd} 10m 5meg)
vlogate lo_gate 0 1
vrfgate rf_gate 0 0
vbbgate bb_gate 0 0
vmode mode_drive 0 {mode_level*vdd}
vrange range_drive 0 {range_level*vdd}

* 450 ns of settle after the LO start, then one 5 MHz period
.control
set wr_singlescale
set wr_vecnames
save v(ifp_load) v(ifn_load)
tran 20p 650n 440n 20p
wrdata rx_supply.txt v(ifp_load) v(ifn_load)
.endc
.end
