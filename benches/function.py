# ----------------------------------------------------------------------------
# function.py  Lowest gain and mode-change times across receive, transmit, receive
# ----------------------------------------------------------------------------
import sys

from kudam import figures, post
from kudam.waves import WaveError

# a receive segment is held to the receive row: its gain less 6 dB meets -4 dB exactly at 2 dB
RECEIVE_OFFSET_DB = 6.0

TRANSMIT_START = 966e-9
RECEIVE_START = 1981e-9

wave = post.wave("function.txt", ["v(ifp_load)", "v(ifn_load)", "v(rf)", "v(mode)"])
first = post.rx_gain_db(wave, rf_dbm=-30, start=450e-9)
transmit = post.tx_gain_db(wave, bb_dbm=-20, start=TRANSMIT_START)
second = post.rx_gain_db(wave, rf_dbm=-30, start=RECEIVE_START)

post.report("rx_first_db", first)
post.report("tx_db", transmit)
post.report("rx_second_db", second)
segments = {"rx_first": first - RECEIVE_OFFSET_DB, "tx": transmit, "rx_second": second - RECEIVE_OFFSET_DB}
post.report("worst_gain_db", figures.worst(segments)[1])

# ----------------------------------------------------------------------------
# mode-change times
# ----------------------------------------------------------------------------
# Time from the MODE pin crossing half the supply until the output tone (RF at 2.44 GHz in
# transmit, the differential IF in receive), read in windows of one IF period sliding by
# 1 ns, stays within 1 dB of its amplitude in the gain window that follows.
half = post.supply_volts() / 2
rising = figures.edge_times(wave["time"], wave["v(mode)"], half, rising=True)
falling = figures.edge_times(wave["time"], wave["v(mode)"], half, rising=False)
if len(rising) != 1 or len(falling) != 1 or not rising[0] < falling[0] < RECEIVE_START:
    sys.exit(f"function: MODE should rise once and fall once, found rising {rising} and falling {falling}")

period = 1.0 / post.IF_HZ
differential = wave["v(ifp_load)"] - wave["v(ifn_load)"]
try:
    to_transmit = figures.tone_settle_time(wave["time"], wave["v(rf)"], post.RF_HZ, rising[0],
                                           TRANSMIT_START, post.WINDOW, period)
    to_receive = figures.tone_settle_time(wave["time"], differential, post.IF_HZ, falling[0],
                                          RECEIVE_START, post.WINDOW, period)
except WaveError as error:
    sys.exit(f"function: {error}")

print(f"function: MODE edges at {1e9 * rising[0]:.1f} ns and {1e9 * falling[0]:.1f} ns")
post.report("rx_to_tx_ns", 1e9 * to_transmit)
post.report("tx_to_rx_ns", 1e9 * to_receive)
