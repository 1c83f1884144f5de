* power: supply power in both modes and both ranges, LO running
.include fixture.spice

vsupply vdd 0 {vdd}
vlogate lo_gate 0 1
vrfgate rf_gate 0 0
vbbgate bb_gate 0 0
vmode mode_drive 0 {mode_level*vdd}
vrange range_drive 0 {range_level*vdd}

* 50 ns of settle, then the mean over 100 ns
.control
set wr_singlescale
set wr_vecnames
save i(vsupply)
tran 10p 150n 40n 10p
wrdata power_rx_hg.txt i(vsupply)
alterparam range_level=1
reset
tran 10p 150n 40n 10p
wrdata power_rx_hl.txt i(vsupply)
alterparam mode_level=1
reset
tran 10p 150n 40n 10p
wrdata power_tx_hl.txt i(vsupply)
alterparam range_level=0
reset
tran 10p 150n 40n 10p
wrdata power_tx_hg.txt i(vsupply)
.endc
.end
