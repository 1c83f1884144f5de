* noise: receive noise figure, an estimate from .noise with the LO frozen
.include fixture.spice

vsupply vdd 0 {vdd}
vlogate lo_gate 0 {lo_running}
vrfgate rf_gate 0 1
vbbgate bb_gate 0 0
vmode mode_drive 0 {mode_level*vdd}
vrange range_drive 0 {range_level*vdd}

* ngspice has no periodic noise: the LO is frozen at its peak, one switch of each
* pair held on, and the conversion gain comes from a transient with the LO running
.param lo_running=1 frozen=0
bfreezep freeze_on 0 v = v(xdut.xcore.vgp) - 0.3
bfreezen freeze_off 0 v = v(xdut.xcore.vgp) + 0.3
rfreezep freeze_on xdut.xcore.gp {1 + (1 - frozen) * 1e12}
rfreezen freeze_off xdut.xcore.gn {1 + (1 - frozen) * 1e12}

.control
set wr_singlescale
set wr_vecnames
save v(ifp_load) v(ifn_load)
tran 20p 650n 440n 20p
wrdata noise_gain.txt v(ifp_load) v(ifn_load)
alterparam lo_running=0
alterparam frozen=1
reset
noise v(ifp_load, ifn_load) vrfin lin 3 9meg 11meg
setplot noise1
wrdata noise_density.txt onoise_spectrum
.endc
.end
