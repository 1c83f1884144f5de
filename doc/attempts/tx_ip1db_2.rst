tx_ip1db, attempt 2
===================

Change
   The pair's transmit bias was lowered to about 2.1 mA a side (ITX from 50 to 40 uA, the pair b steering
   source from 125 to 100 uA), with the quad's transmit gate bias unchanged. The baseband balun's tail gates
   were filtered, so that BBN swings 1.13 times BBP instead of 1.64 times.

Figure
   Transmit gain at -30 and -14 dBm: 1.60 and 0.84 dB at tt, 3.65 and 1.97 dB at ss_cold, -0.75 and -1.31 dB
   at ff_hot. At ss_cold the gain has fallen 1.68 dB at -14 dBm, so the 1 dB point lies under -14 dBm.

Run
   Scratch transients of the whole schematic (LO on from the operating point, 500 ns, tone read over the last
   200 ns) at tt, ss_cold and ff_hot, on the tree of commit b5816ce with the change applied. The 1 dB point
   itself was not searched.

Result
   Not kept alone. At ss_cold and -14 dBm X swings from 0.21 to 1.56 V, so the pair leaves saturation and the
   well diodes of the pair a switches conduct. The quad's transmit gate bias is too high at that corner to keep
   X at a low baseband impedance near the LO crossings. The gate bias was lowered next (design notes, 1.16).
