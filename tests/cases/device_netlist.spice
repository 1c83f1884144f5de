* two-level netlist with a continuation, inline comments and passives

.subckt stage in out vdd vss params: width=1
xn  out in vss vss sky130_fd_pr__nfet_01v8 w = 2 l=0.15  $ pull-down
xp  out in vdd
+   vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xc  out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw  out vss 5f
.ends stage

.subckt pair a b vdd gnd_local
x1 a mid vdd gnd_local stage
x2 mid b vdd gnd_local stage
xr mid gnd_local gnd_local sky130_fd_pr__res_high_po_0p35 l=5
.ends pair

xtop input output supply 0 pair
vsupply supply 0 1.8
