# ----------------------------------------------------------------------------
# core_gain.py  Down-conversion gain of the drawn core
# ----------------------------------------------------------------------------
from kudam import post

wave = post.wave("core_gain.txt", ["v(ifp_load)", "v(ifn_load)"])
post.report("gain_db", post.rx_gain_db(wave, rf_dbm=-30))
