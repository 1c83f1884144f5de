* model_transmit: BB balun and pair under a rising 10 MHz tone, LO running
.include model_fixture.spice
.param bb_start=0.02 bb_end=0.8 ramp_start=300n ramp_end=1.3u

* The quad's transmit gate bias is set for the LO's trough, so the static quad
* barely conducts and X rests near VSS. The LO runs, and the ramp starts once
* X has risen to its level in transmit. The baseband runs small from the start
* and then rises by equal steps in dB, 3.4 dB a period.
blo    lo_open 0 v = {sqrt(0.4)} * sin(2 * pi * 2.43e9 * time)
bbb    bb_open 0 v = {bb_start} * pow({bb_end} / {bb_start}, max(time - {ramp_start}, 0) / ({ramp_end} - {ramp_start})) * sin(2 * pi * 10e6 * time)

* XP and XN are joined through a current meter. Each copy is symmetric, so no DC
* flows in it and the pair's differential current is read into a short.
xtxhg  vdd ytgp ytgn xtgp xtgn bbhg bbphg bbnhg range_hg mode_tx lo_hg ifptg ifntg model_copy
vmxhg  xtgp xtgn 0
rlohg  lo_open lo_hg 50
rbbhg  bb_open bbhg 50
xtxhl  vdd ytlp ytln xtlp xtln bbhl bbphl bbnhl range_hl mode_tx lo_hl ifptl ifntl model_copy
vmxhl  xtlp xtln 0
rlohl  lo_open lo_hl 50
rbbhl  bb_open bbhl 50

.control
set wr_singlescale
set wr_vecnames
save v(bbphg) v(bbnhg) v(bbphl) v(bbnhl) i(vmxhg) i(vmxhl) i(v.xtxhg.vctm) i(v.xtxhl.vctm)
tran 10p 1.3u 200n 10p
let gate_hg = v(bbphg) - v(bbnhg)
let gate_hl = v(bbphl) - v(bbnhl)
let current_hg = i(vmxhg)
let current_hl = i(vmxhl)
let tap_hg = i(v.xtxhg.vctm)
let tap_hl = i(v.xtxhl.vctm)
wrdata model_transmit.txt gate_hg gate_hl current_hg current_hl tap_hg tap_hl
.endc
.end
