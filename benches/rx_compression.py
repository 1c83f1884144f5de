# ----------------------------------------------------------------------------
# rx_compression.py  Input 1 dB compression point
# ----------------------------------------------------------------------------
from kudam import figures, post

POWERS = (-20, -11, -8, -5, -2)

outputs = []
for power in POWERS:
    wave = post.wave(f"rx_compression_{power}.txt", ["v(ifp_load)", "v(ifn_load)"])
    outputs.append(post.rx_gain_db(wave, rf_dbm=power) + power)

point, reached = figures.input_1db_dbm(POWERS, outputs)
post.report("ip1db_dbm", point)
post.report("ip1db_reached", float(reached))
post.report("gain_small_db", outputs[0] - POWERS[0])
