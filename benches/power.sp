* power: supply power in both modes and both ranges, LO running
.include fixture.spice

vsupply vdd 0 {vdd}
vlogate lo_gate 0 1
vrfgate rf_gate 0 0
vbbgate bb_gate 0 0
vmode mode_drive 0 {mode_level*vdd}
vrange range_drive 0 {range_level*vdd}

* The LO start lifts X by about 1.1 V in transmit and the IF buffer rebiases
* behind its coupling capacitors, so the mean is read from 1 to 1.5 us, where it
* lies within 0.01 % of the mean from 1.5 to 2 us. The bench runs this deck once
* for each MODE and RANGE setting.
.control
set wr_singlescale
set wr_vecnames
save i(vsupply)
tran 20p 1.5u 1u 20p
wrdata power.txt i(vsupply)
.endc
.end
