* function: receive, transmit, receive across live MODE edges
.include fixture.spice

vsupply vdd 0 {vdd}
.include sequence.spice

* windows 450-650 ns, 966-1166 ns and 2381-2581 ns. The receive return waits
* 1.2 us, because the IF gain overshoots by about 2.4 dB after transmit and
* still moved by 0.5 dB at 1.9 us in the high-linearity range at ss_cold.
* The run starts at zero, so the LO start counts for the device voltages.
.control
set wr_singlescale
set wr_vecnames
save v(ifp_load) v(ifn_load) v(rf) v(mode) v(range)
tran 10p 2581n 0 10p
wrdata function.txt v(ifp_load) v(ifn_load) v(rf) v(mode) v(range)
.endc
.end
