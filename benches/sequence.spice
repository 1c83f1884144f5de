* ----------------------------------------------------------------------------
* sequence.spice  Receive, transmit, receive across live MODE edges
* ----------------------------------------------------------------------------
* RF is gated off before each MODE edge, its 50 ohm source kept; BB runs only in transmit
vlogate lo_gate 0 1
vrfgate rf_gate 0 pwl(0 1 655n 1 656n 0 1490n 0 1491n 1)
vbbgate bb_gate 0 pwl(0 0 670n 0 671n 1 1470n 1 1471n 0)
vmode mode_drive 0 pwl(0 0 665n 0 666n {vdd} 1480n {vdd} 1481n 0)
vrange range_drive 0 {range_level*vdd}
