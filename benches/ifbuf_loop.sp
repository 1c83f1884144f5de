* ifbuf_loop: IF buffer response from X into its real load
.include fixture.spice

vsupply vdd 0 {vdd}
vlogate lo_gate 0 0
vrfgate rf_gate 0 0
vbbgate bb_gate 0 0
vmode mode_drive 0 {mode_level*vdd}
vrange range_drive 0 {range_level*vdd}

* differential test current into the X nodes; the buffer is read as output over X
iprobep 0 xdut.xp dc 0 ac 0.5m
iproben 0 xdut.xn dc 0 ac 0.5m 180

.control
set wr_singlescale
set wr_vecnames
save v(ifp_load) v(ifn_load) v(xdut.xp) v(xdut.xn)
ac dec 40 1meg 20g
let buffer = mag((v(ifp_load) - v(ifn_load)) / (v(xdut.xp) - v(xdut.xn)))
wrdata ifbuf_loop.txt buffer
.endc
.end
