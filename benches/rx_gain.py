# ----------------------------------------------------------------------------
# rx_gain.py  Down-conversion gain and range step
# ----------------------------------------------------------------------------
from kudam import post

gains = {}
for name in ("hg", "hl"):
    wave = post.wave(f"rx_gain_{name}.txt", ["v(ifp_load)", "v(ifn_load)"])
    gains[name] = post.rx_gain_db(wave, rf_dbm=-30)
    post.report(f"gain_{name}_db", gains[name])

post.report("step_db", gains["hg"] - gains["hl"])
