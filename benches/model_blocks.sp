* model_blocks: small-signal and DC parameters of each block
.include model_fixture.spice

* Each copy has one excitation, so one operating point and three AC points serve all.
* The LO source is off, so the quad sits static at its gate bias. That is a true
* receive state, because the centre-tap source sets the quad's current.

* receive, X excited in each range
xrxhg  vdd yhgp yhgn xphg xnhg bbhg bbphg bbnhg range_hg mode_rx lo_hg ifphg ifnhg model_copy
rlohg  lo_hg 0 50
rbbhg  bbhg 0 50
ixhg   xnhg xphg dc 0 ac 1
xrxhl  vdd yhlp yhln xphl xnhl bbhl bbphl bbnhl range_hl mode_rx lo_hl ifphl ifnhl model_copy
rlohl  lo_hl 0 50
rbbhl  bbhl 0 50
ixhl   xnhl xphl dc 0 ac 1

* receive, Y excited: the quad's input admittance
xquad  vdd yqp yqn xqp xqn bbq bbpq bbnq range_hg mode_rx lo_q ifpq ifnq model_copy
rloq   lo_q 0 50
rbbq   bbq 0 50
iyq    yqn yqp dc 0 ac 1

* receive, LO excited: the gate swing per volt of LO source
xlo    vdd ylp yln xlp xln bbl bbpl bbnl range_hg mode_rx lo_in ifpl ifnl model_copy
rbbl   bbl 0 50
vlo    lo_open 0 dc 0 ac 1
rlo    lo_open lo_in 50

* transmit, X held differentially near its level; only the change of its load
* from 100 kHz to 10 MHz is read, so the static quad does not count
xtxl   vdd rft xpt xnt bbt bbpt bbnt range_hg mode_tx lo_t model_copy_rf
rrft   rft 0 50
rlot   lo_t 0 50
rbbt   bbt 0 50
vxpt   xpt 0 dc {0.77 * vdd} ac 1
vxnt   xnt 0 dc {0.77 * vdd} ac 1 180

* RF balun alone, RF port in 50 ohm
xbrf   rf_port ybp ybn ctb 0 kudam_balun_rf
rrf    rf_port 0 50
rctb   ctb 0 1g
iyb    ybn ybp dc 0 ac 1

.control
op
let side_current_rx = i(v.xrxhg.vctm) / 2
let x_level_hg = v(xphg)
let x_level_hl = v(xphl)
print side_current_rx x_level_hg x_level_hl

ac lin 1 10meg 10meg
let z_x_hg = (v(xphg) - v(xnhg)) / 2
let z_x_hl = (v(xphl) - v(xnhl)) / 2
let a_buf_hg = v(ifphg) / v(xphg)
let a_buf_hl = v(ifphl) / v(xphl)
let z_x_hg_re = real(z_x_hg)
let z_x_hl_re = real(z_x_hl)
let a_buf_hg_mag = mag(a_buf_hg)
let a_buf_hl_mag = mag(a_buf_hl)
let y_x_if = -i(vxpt) / v(xpt)
print z_x_hg_re z_x_hl_re a_buf_hg_mag a_buf_hl_mag

ac lin 1 100k 100k
let y_x_slow = -i(vxpt) / v(xpt)
let x_load_re = real(ac1.y_x_if - y_x_slow)
let x_load_im = imag(ac1.y_x_if - y_x_slow)
print x_load_re x_load_im

ac lin 1 2.43g 2.43g
let a_lo = mag(v(xlo.xcore.gp) - v(xlo.xcore.gn)) / 2
print a_lo

ac lin 1 2.44g 2.44g
let y_q = 1 / (v(yqp) - v(yqn))
let z_th = v(ybp) - v(ybn)
let z_t = v(rf_port)
let y_q_re = real(y_q)
let y_q_im = imag(y_q)
let z_th_re = real(z_th)
let z_th_im = imag(z_th)
let z_t_re = real(z_t)
let z_t_im = imag(z_t)
print y_q_re y_q_im z_th_re z_th_im z_t_re z_t_im
.endc
.end
