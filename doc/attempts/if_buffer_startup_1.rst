if_buffer_startup, attempt 1
============================

Change
   Transmit start-up with the LO off was run on scratch copies of the start-up decks with the core and IF buffer
   extracted. The pair a and pair b couplers were cut to 2 pF, the balun's input bias resistors (xrbin, xrbref)
   shorted and the pair b middle-node resistors (xrmp, xrmn) cut to 10 kohm, together. The IF buffer's receive
   idle (50 uA on IBP) was also kept in transmit, the transmit bias line asserted during the supply ramp, and the
   buffer's hold released, each on its own.

Figure
   With the faster coupler and balun networks X settles by 1058 ns at tt and 756 ns at ff_hot, but IFP and IFN
   are still 85 mV (tt) and 20 mV (ff_hot) under their operating point at 1500 ns. With the receive idle in
   transmit tt settles in 1279 ns. ss_cold runs past 1500 ns in every case.

Run
   Scratch transients of the start-up bench's own decks at tt, ss_cold and ff_hot on commit 291dbbd, with the
   changes applied to the extracted netlists. None of the changes is in the circuit.

Result
   Not kept. The first rise of X after the balun's start-up step discharges the IF buffer's DC blocks before
   the buffer has biased, so X must reach its transmit level without that overshoot (design notes, 1.20).
