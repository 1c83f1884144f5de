* device_voltage: transistor terminals through receive, transmit and receive
.include fixture.spice

vsupply vdd 0 {vdd}
vlogate lo_gate 0 1

* the sequence of the function bench, RF gated off around transmit, BB only in transmit
vrfgate rf_gate 0 pwl(0 1 655n 1 656n 0 1190n 0 1191n 1)
vbbgate bb_gate 0 pwl(0 0 670n 0 671n 1 1170n 1 1171n 0)
vmode mode_drive 0 pwl(0 0 665n 0 666n {vdd} 1180n {vdd} 1181n 0)
vrange range_drive 0 {range_level*vdd}

* from time zero, so the LO start counts too; the run ends 800 ns after the
* return to receive, when the IF buffer has rebiased its DC blocks
.control
tran 10p 1980n 0 10p
.endc
.end
