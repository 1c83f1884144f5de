# ----------------------------------------------------------------------------
# rx_supply.py  Supply ripple rejection at the IF output
# ----------------------------------------------------------------------------
from kudam import figures, post

RIPPLE_HZ = 5e6
RIPPLE_PEAK = 0.01

wave = post.wave("rx_supply.txt", ["v(ifp_load)", "v(ifn_load)"])
output = post.differential_peak(wave, RIPPLE_HZ, post.SETTLE, post.WINDOW)
common = post.tone_peak(wave, "v(ifp_load)", RIPPLE_HZ, post.SETTLE, post.WINDOW)
post.report("rejection_db", figures.rejection_db(RIPPLE_PEAK, output))
post.report("ripple_single_mv", 1e3 * common)
