* rx_compression: input 1 dB point, high-linearity range
.include fixture.spice
.param range_level=1 rf_dbm=-20

vsupply vdd 0 {vdd}
vlogate lo_gate 0 1
vrfgate rf_gate 0 1
vbbgate bb_gate 0 0
vmode mode_drive 0 {mode_level*vdd}
vrange range_drive 0 {range_level*vdd}

* six powers, each from its own operating point with 450 ns of settle
.control
set wr_singlescale
set wr_vecnames
save v(ifp_load) v(ifn_load)
foreach power -20 -12 -8 -6 -4 -2
  alterparam rf_dbm=$power
  reset
  tran 10p 650n 440n 10p
  wrdata rx_compression_{$power}.txt v(ifp_load) v(ifn_load)
end
.endc
.end
