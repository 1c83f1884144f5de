* rx_compression: receive output of the transistors at one RF power, high-linearity range
.include fixture.spice
.param range_level=1

vsupply vdd 0 {vdd}
vlogate lo_gate 0 1
vrfgate rf_gate 0 1
vbbgate bb_gate 0 0
vmode mode_drive 0 {mode_level*vdd}
vrange range_drive 0 {range_level*vdd}

* one power from its own operating point, set by rx_compression.py, read after 450 ns of settle
.control
set wr_singlescale
set wr_vecnames
save v(ifp_load) v(ifn_load)
alterparam rf_dbm=-20
reset
tran 20p 650n 440n 20p
wrdata rx_compression.txt v(ifp_load) v(ifn_load)
.endc
.end
