* startup: supply ramp with the LO off, against the full-supply operating point
.include fixture.spice
.param ramp_from=1

* MODE and RANGE come from logic on the same supply, so they ramp with it
vsupply vdd 0 pwl(0 {ramp_from*vdd} 20n {vdd})
vlogate lo_gate 0 0
vrfgate rf_gate 0 0
vbbgate bb_gate 0 0
vmode mode_drive 0 pwl(0 {ramp_from*mode_level*vdd} 20n {mode_level*vdd})
vrange range_drive 0 pwl(0 {ramp_from*range_level*vdd} 20n {range_level*vdd})

* The nodes from the operating point at full supply, then from a ramp out of
* zero. The bench runs this deck once in each mode and reads the settle lines
* for the release times. reset drops every save, so the probes are saved again.
* The releases are charge events of a fraction of a nanosecond, which a 1 ns
* step misjudged by several mV on pair a's gates, so the step is 0.1 ns.
.control
set wr_singlescale
set wr_vecnames
set probes = ( v(ifp) v(ifn) v(xdut.xp) v(xdut.xn) v(xdut.ct) v(xdut.igp) v(xdut.ibl) v(xdut.itx) v(xdut.ibp) v(xdut.ibt) v(xdut.bbp) v(xdut.bbn) v(xdut.xifb.gnp) v(xdut.xifb.gnn) v(xdut.xifb.gpp) v(xdut.xifb.gpn) v(xdut.xifb.jp) v(xdut.xifb.jn) v(xdut.xcore.gtp) v(xdut.xcore.gtn) v(xdut.xcore.mbp) v(xdut.xcore.mbn) v(xdut.itail) v(xdut.xbbb.tail_ref) v(xdut.xbbb.gate_in) v(xdut.xbbb.gate_ref) )
set lines = ( v(xdut.precharge_b) v(xdut.settle) v(xdut.buffer_settle) v(xdut.diode) )
save $probes
op
wrdata startup_op.txt $probes
alterparam ramp_from=0
reset
save $probes $lines
tran 100p 1500n 0 100p
wrdata startup.txt $probes
wrdata startup_lines.txt $lines
.endc
.end
