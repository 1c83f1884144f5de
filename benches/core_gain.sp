* core_gain: down-conversion gain of the drawn core, high-gain range
* ----------------------------------------------------------------------------
* The core sits in the whole IP: RF and LO through their balun models from
* 50 ohm, bias from the bias network, X into the IF buffer and its 50 ohm loads.
* ----------------------------------------------------------------------------
.include fixture.spice

vsupply vdd 0 {vdd}
vlogate lo_gate 0 1
vrfgate rf_gate 0 1
vbbgate bb_gate 0 0
vmode mode_drive 0 0
vrange range_drive 0 0

* 450 ns of settle after the LO start, then the 200 ns window
.control
set wr_singlescale
set wr_vecnames
save v(ifp_load) v(ifn_load)
tran 20p 650n 440n 20p
wrdata core_gain.txt v(ifp_load) v(ifn_load)
.endc
.end
