* tx_compression: transmit input 1 dB point in both ranges
.include fixture.spice
.param mode_level=1

vsupply vdd 0 {vdd}
vlogate lo_gate 0 1
vrfgate rf_gate 0 0
vbbgate bb_gate 0 1
vmode mode_drive 0 {mode_level*vdd}
vrange range_drive 0 {range_level*vdd}

* six baseband powers a range, each from its own operating point, settled as in tx_gain
* The reference is -30 dBm, well under the -20 dBm of tx_gain, because the transmit
* gain has already started to fall at -20 dBm.
.control
set wr_singlescale
set wr_vecnames
set powers = ( -30 -20 -14 -10 -8 -6 )
save v(rf)
foreach level 0 1
  alterparam range_level=$level
  foreach power $powers
    alterparam bb_dbm=$power
    reset
    tran 10p 500n 290n 10p
    wrdata tx_compression_range{$level}_{$power}.txt v(rf)
  end
end
.endc
.end
