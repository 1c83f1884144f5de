* function: receive, transmit, receive across live MODE edges
.include fixture.spice

vsupply vdd 0 {vdd}
.include sequence.spice

* windows 450-650 ns, 966-1166 ns and 1981-2181 ns; the receive return waits
* 800 ns because the IF buffer rebiases its 1 nF DC blocks after transmit.
* The run starts at zero, so the LO start counts for the device voltages.
.control
set wr_singlescale
set wr_vecnames
save v(ifp_load) v(ifn_load) v(rf) v(mode) v(range)
tran 10p 2181n 0 10p
wrdata function.txt v(ifp_load) v(ifn_load) v(rf) v(mode) v(range)
.endc
.end
