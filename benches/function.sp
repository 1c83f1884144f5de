* function: receive, transmit, receive across live MODE edges
.include fixture.spice

vsupply vdd 0 {vdd}
vlogate lo_gate 0 1

* RF is gated off before each MODE edge, its 50 ohm source kept; BB runs only in transmit
vrfgate rf_gate 0 pwl(0 1 655n 1 656n 0 1190n 0 1191n 1)
vbbgate bb_gate 0 pwl(0 0 670n 0 671n 1 1170n 1 1171n 0)
vmode mode_drive 0 pwl(0 0 665n 0 666n {vdd} 1180n {vdd} 1181n 0)
vrange range_drive 0 {range_level*vdd}

* windows 450-650 ns, 966-1166 ns and 1981-2181 ns; the receive return waits
* 800 ns because the IF buffer rebiases its 1 nF DC blocks after transmit
.control
set wr_singlescale
set wr_vecnames
save v(ifp_load) v(ifn_load) v(rf)
tran 10p 2181n 440n 10p
wrdata function.txt v(ifp_load) v(ifn_load) v(rf)
.endc
.end
