# ----------------------------------------------------------------------------
# rx_gain.py  Down-conversion gain, range step, IF pins at twice the LO
# ----------------------------------------------------------------------------
from kudam import post

gains, waves = {}, {}
for name in ("hg", "hl"):
    waves[name] = post.wave(f"rx_gain_{name}.txt", ["v(ifp_load)", "v(ifn_load)"])
    gains[name] = post.rx_gain_db(waves[name], rf_dbm=-30)
    post.report(f"gain_{name}_db", gains[name])

post.report("step_db", gains["hg"] - gains["hl"])

# common mode at 4.86 GHz on each pin, against the wanted IF on the same pin
for pin in ("ifp", "ifn"):
    post.report(f"if_{pin}_dbm", post.pin_dbm(waves["hg"], f"v({pin}_load)", post.IF_HZ))
    post.report(f"cm_4g86_{pin}_dbm", post.pin_dbm(waves["hg"], f"v({pin}_load)", 2 * post.LO_HZ))
