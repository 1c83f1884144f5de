tx_ip1db, attempt 3
===================

Change
   The pair runs at about 2.1 mA a side, the quad replica takes 5 uA more in transmit (VGP 0.28 V at ss_cold),
   the IF buffer idles at 10 uA of IBP with its boost held off, and the pair's transmit bias follows the tap
   switch. The baseband balun is unchanged, because its tail filter slowed the receive start-up past the row.

Figure
   Transmit 1 dB point -12.37 dBm at tt, -14.75 dBm at ss_cold and -11.19 dBm at ff_hot, in both ranges. The
   gain at ss_cold has moved 0.02 dB at -20 dBm and 1.14 dB at -14 dBm.

Run
   signoff sim of tx_compression at each corner on commit 536a1bc, core and IF buffer extracted.

Result
   Met at tt and ff_hot and missed by 0.75 dB at ss_cold. At ss_cold and -14 dBm XN swings down to about
   0.25 V, because BBN still carries 1.6 times the baseband of BBP and the quad's baseband impedance is highest
   at that corner. With the balun's tail filter the schematic moved 0.45 dB at -14 dBm at ss_cold (design
   notes, 3.16).
