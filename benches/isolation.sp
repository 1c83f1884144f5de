* isolation: LO leakage to the RF port, receive and transmit
.include fixture.spice

vsupply vdd 0 {vdd}
vlogate lo_gate 0 1
vrfgate rf_gate 0 0
vbbgate bb_gate 0 0
vmode mode_drive 0 {mode_level*vdd}
vrange range_drive 0 {range_level*vdd}

* 40 ns of settle, then 100 LO periods; a transmit sample read 1.2 dB worse here than after 500 ns
* At 20 ps steps each sample reads up to 0.07 dB more isolation than at 10 ps.
.control
set wr_singlescale
set wr_vecnames
save v(rf)
tran 20p 82n 38n 20p
wrdata isolation_rx.txt v(rf)
alterparam mode_level=1
reset
tran 20p 82n 38n 20p
wrdata isolation_tx.txt v(rf)
.endc
.end
