# ----------------------------------------------------------------------------
# function.py  Lowest gain across receive, transmit, receive
# ----------------------------------------------------------------------------
from kudam import figures, post

# a receive segment is held to the receive row: its gain less 6 dB meets -4 dB exactly at 2 dB
RECEIVE_OFFSET_DB = 6.0

wave = post.wave("function.txt", ["v(ifp_load)", "v(ifn_load)", "v(rf)"])
first = post.rx_gain_db(wave, rf_dbm=-30, start=450e-9)
transmit = post.tx_gain_db(wave, bb_dbm=-20, start=966e-9)
second = post.rx_gain_db(wave, rf_dbm=-30, start=1981e-9)

post.report("rx_first_db", first)
post.report("tx_db", transmit)
post.report("rx_second_db", second)
segments = {"rx_first": first - RECEIVE_OFFSET_DB, "tx": transmit, "rx_second": second - RECEIVE_OFFSET_DB}
post.report("worst_gain_db", figures.worst(segments)[1])
