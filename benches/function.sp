* function: receive, transmit, receive across live MODE edges, both ranges
.include fixture.spice

vsupply vdd 0 {vdd}
.include sequence.spice

* windows 450-650 ns, 1266-1466 ns and 2911-3111 ns, the -14 dBm segment
* 1500-1700 ns, and RANGE rises at 1705.5 ns. At ss_cold in the high-linearity
* range the transmit tone still grew by 0.5 dB 300 ns after the MODE edge, and
* the IF gain overshoots by about 2 dB after the return, so transmit waits
* 600 ns and the return 1.2 us.
* The run starts at zero, so the LO start counts for the device voltages.
* The steps stay at 10 ps, so that the peaks at the LO rate are not missed.
.control
set wr_singlescale
set wr_vecnames
save v(ifp_load) v(ifn_load) v(rf) v(mode) v(range) v(xdut.xbias.tap_on) v(xdut.xbias.bias_on) v(xdut.tx)
tran 10p 3111n 0 10p
wrdata function.txt v(ifp_load) v(ifn_load) v(rf) v(mode) v(range) v(xdut.xbias.tap_on) v(xdut.xbias.bias_on) v(xdut.tx)
.endc
.end
