# ----------------------------------------------------------------------------
# tx_gain.py  Up-conversion gain in both ranges
# ----------------------------------------------------------------------------
from kudam import post

for name, figure in (("hg", "gain_db"), ("hl", "gain_hl_db")):
    wave = post.wave(f"tx_gain_{name}.txt", ["v(rf)"])
    post.report(figure, post.tx_gain_db(wave, bb_dbm=-20, start=300e-9))
    lower = post.tone_peak(wave, "v(rf)", post.LO_HZ - post.IF_HZ, 300e-9, post.WINDOW)
    upper = post.tone_peak(wave, "v(rf)", post.RF_HZ, 300e-9, post.WINDOW)
    post.report(f"sideband_balance_{name}_db", post.decibels(upper / lower))
