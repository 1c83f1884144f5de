* ----------------------------------------------------------------------------
* sequence.spice  Receive, transmit, receive across live MODE edges
* ----------------------------------------------------------------------------
* RF is gated off before each MODE edge, its 50 ohm source kept; BB runs only in transmit
vlogate lo_gate 0 1
vrfgate rf_gate 0 pwl(0 1 655n 1 656n 0 1190n 0 1191n 1)
vbbgate bb_gate 0 pwl(0 0 670n 0 671n 1 1170n 1 1171n 0)
vmode mode_drive 0 pwl(0 0 665n 0 666n {vdd} 1180n {vdd} 1181n 0)
vrange range_drive 0 {range_level*vdd}
