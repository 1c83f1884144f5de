* device_voltage: transistor terminals through receive, transmit and receive
.include fixture.spice

vsupply vdd 0 {vdd}
.include sequence.spice

* from time zero, so the LO start counts too; the run ends 800 ns after the
* return to receive, when the IF buffer has rebiased its DC blocks
.control
tran 10p 1980n 0 10p
.endc
.end
