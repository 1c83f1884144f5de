* model_quad: current drawn from X against its level in transmit, LO running
.include model_fixture.spice
.param x_top={vdd + 0.05} x_bottom=0.05 sweep_start=250n sweep_end=650n

* XP is held by a source that falls slowly from x_top to x_bottom once the LO
* has settled, while XN is left to the pair at its bias. The source reaches XP
* through a 100 nH choke, so that X keeps its own ripple at the LO. The source's current,
* averaged over whole LO periods, is what the quad supplies over the pair's bias.
* The RF port's tone at the LO, per unit of that current, gives the quad's
* commutation at each level of XP. RANGE acts on the pair alone, so one copy
* serves both ranges.
blo    lo_open 0 v = {sqrt(0.4)} * sin(2 * pi * 2.43e9 * time)
bxp    xp_drive 0 v = {x_top} - ({x_top} - {x_bottom}) * min(max(time - {sweep_start}, 0) / ({sweep_end} - {sweep_start}), 1)

xtx    vdd rf xp xn bb bbp bbn range_hg mode_tx lo model_copy_rf
rrf    rf 0 50
rlo    lo_open lo 50
rbb    bb 0 50
vxp    xp xp_choke 0
lxp    xp_choke xp_drive 100n

.control
set wr_singlescale
set wr_vecnames
save v(xp_drive) v(xn) v(rf) i(vxp) i(v.xtx.vctm)
tran 20p 650n 0 20p
let tap = i(v.xtx.vctm)
wrdata model_quad.txt v(xp_drive) v(xn) v(rf) i(vxp) tap
.endc
.end
