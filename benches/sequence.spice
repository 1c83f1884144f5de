* ----------------------------------------------------------------------------
* sequence.spice  Receive, transmit, receive across live MODE and RANGE edges
* ----------------------------------------------------------------------------
* RF is gated off before each MODE edge, its 50 ohm source kept; BB runs only in transmit.
* After the transmit gain window the baseband steps to the highest level of any row.
* Its level changes at zero crossings, so that no step of the tone reaches X.
.param bb_top_dbm=-14
.param bb_top={pow(10, (bb_top_dbm - bb_dbm)/20)}
vlogate lo_gate 0 1
vrfgate rf_gate 0 pwl(0 1 655n 1 656n 0 1720n 0 1721n 1)
vbbgate bb_gate 0 pwl(0 0 670n 0 671n 1 1500n 1 1501n {bb_top} 1700n {bb_top} 1701n 0)
vmode mode_drive 0 pwl(0 0 665n 0 666n {vdd} 1710n {vdd} 1711n 0)
* The run starts in the high-gain range, where the two-range runs read their
* largest device voltages and junctions, and RANGE rises 5 ns before MODE falls,
* so that the return is received in the high-linearity range.
vrange range_drive 0 pwl(0 0 1705n 0 1706n {vdd})
