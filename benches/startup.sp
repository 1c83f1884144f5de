* startup: supply ramp with the LO off, against the full-supply operating point
.include fixture.spice
.param ramp_from=1

vsupply vdd 0 pwl(0 {ramp_from*vdd} 20n {vdd})
vlogate lo_gate 0 0
vrfgate rf_gate 0 0
vbbgate bb_gate 0 0
vmode mode_drive 0 {mode_level*vdd}
vrange range_drive 0 {range_level*vdd}

* the same nodes from the operating point at full supply, then from a ramp out of zero
.control
set wr_singlescale
set wr_vecnames
set probes = ( v(ifp) v(ifn) v(xdut.xp) v(xdut.xn) v(xdut.ct) v(xdut.igp) v(xdut.ibl) v(xdut.itx) v(xdut.ibp) v(xdut.ibt) v(xdut.bbp) v(xdut.bbn) v(xdut.xifb.gnp) v(xdut.xifb.gnn) v(xdut.xifb.gpp) v(xdut.xifb.gpn) v(xdut.xifb.jp) v(xdut.xifb.jn) )
save $probes
op
wrdata startup_op.txt $probes
alterparam ramp_from=0
reset
tran 100p 1500n 0 1n
wrdata startup.txt $probes
.endc
.end
