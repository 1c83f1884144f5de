* model_rx: down-conversion gain of the transistors, high-gain range
.include fixture.spice

vsupply vdd 0 {vdd}
vlogate lo_gate 0 1
vrfgate rf_gate 0 1
vbbgate bb_gate 0 0
vmode mode_drive 0 0
vrange range_drive 0 0

* settle as the rx_gain bench, then 200 ns
.control
set wr_singlescale
set wr_vecnames
save v(ifp_load) v(ifn_load)
tran 20p 650n 440n 20p
wrdata model_rx.txt v(ifp_load) v(ifn_load)
.endc
.end
