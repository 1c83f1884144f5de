* model_pair: pair current against baseband level with X held, LO off
.include model_fixture.spice
.param x_held=1.2 bb_start=0.01416 bb_step_db=3 tone_start=50n

* X is held by a source on each side, so the quad's current stays fixed and
* every change in the source current is the pair's. The baseband amplitude
* steps by bb_step_db every two periods at a zero crossing, from -33 dBm.
bbb    bb_open 0 v = {bb_start} * pow(10, {bb_step_db} / 20 * floor(max(time - {tone_start}, 0) / 200n)) * sin(2 * pi * 10e6 * max(time - {tone_start}, 0))

xtxhg  vdd rfhg xphg xnhg bbhg bbphg bbnhg range_hg mode_tx lo_hg model_copy_rf
rrfhg  rfhg 0 50
rlohg  lo_hg 0 50
rbbhg  bb_open bbhg 50
vxphg  xphg 0 {x_held}
vxnhg  xnhg 0 {x_held}
xtxhl  vdd rfhl xphl xnhl bbhl bbphl bbnhl range_hl mode_tx lo_hl model_copy_rf
rrfhl  rfhl 0 50
rlohl  lo_hl 0 50
rbbhl  bb_open bbhl 50
vxphl  xphl 0 {x_held}
vxnhl  xnhl 0 {x_held}

.control
set wr_singlescale
set wr_vecnames
save i(vxphg) i(vxnhg) i(vxphl) i(vxnhl) v(bbphg) v(bbnhg) v(bbphl) v(bbnhl)
foreach level 0.1 0.2 0.3 0.4 0.5 0.6 0.8 1.0 1.2 1.4 1.6
  alterparam x_held=$level
  reset
  tran 0.5n 2.25u 0 0.5n
  wrdata model_pair_{$level}.txt i(vxphg) i(vxnhg) i(vxphl) i(vxnhl) v(bbphg) v(bbnhg) v(bbphl) v(bbnhl)
end
.endc
.end
