tx_ip1db, attempt 1
===================

Change
   The two tail sources of the baseband balun (xntin, xntref) and their diode were lengthened from L 0.5 to
   L 2 um at the same W/L, for four times the output resistance at the same saturation voltage, so that the
   balun's common-mode share (24 % at tt) falls and XN no longer swings 1.8 times XP.

Figure
   Transmit 1 dB point at ss_cold: -24.84 dBm in both ranges, against -24.72 dBm before. Transmit gain at tt:
   1.53 dB against 1.48 dB.

Run
   signoff sim of tx_compression at ss_cold and tx_gain at tt on commit 1a4c2db with the change applied to
   spice/kudam_bbbalun.spice, core and IF buffer extracted. The balance of BBP and BBN was not read in this run.

Result
   No gain in compression, so the change was not kept. The balun's imbalance is not what sets the transmit
   compression at ss_cold.
