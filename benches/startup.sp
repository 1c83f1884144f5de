* startup: supply ramp with the LO off in both modes, against the full-supply operating point
.include fixture.spice
.param ramp_from=1

* MODE and RANGE come from logic on the same supply, so they ramp with it
vsupply vdd 0 pwl(0 {ramp_from*vdd} 20n {vdd})
vlogate lo_gate 0 0
vrfgate rf_gate 0 0
vbbgate bb_gate 0 0
vmode mode_drive 0 pwl(0 {ramp_from*mode_level*vdd} 20n {mode_level*vdd})
vrange range_drive 0 pwl(0 {ramp_from*range_level*vdd} 20n {range_level*vdd})

* each mode: the nodes from the operating point at full supply, then from a ramp out of zero
.control
set wr_singlescale
set wr_vecnames
set probes = ( v(ifp) v(ifn) v(xdut.xp) v(xdut.xn) v(xdut.ct) v(xdut.igp) v(xdut.ibl) v(xdut.itx) v(xdut.ibp) v(xdut.ibt) v(xdut.bbp) v(xdut.bbn) v(xdut.xifb.gnp) v(xdut.xifb.gnn) v(xdut.xifb.gpp) v(xdut.xifb.gpn) v(xdut.xifb.jp) v(xdut.xifb.jn) )
save $probes
op
wrdata startup_rx_op.txt $probes
alterparam ramp_from=0
reset
tran 100p 1500n 0 1n
wrdata startup_rx.txt $probes

alterparam ramp_from=1
alterparam mode_level=1
reset
op
wrdata startup_tx_op.txt $probes
alterparam ramp_from=0
reset
tran 100p 1500n 0 1n
wrdata startup_tx.txt $probes
.endc
.end
