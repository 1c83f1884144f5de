# ----------------------------------------------------------------------------
# rx_compression.py  Input 1 dB point and third harmonic
# ----------------------------------------------------------------------------
from kudam import figures, post

POWERS = (-20, -12, -8, -6, -4, -2)
THIRD_HZ = 3 * post.IF_HZ

outputs, thirds = [], []
for power in POWERS:
    wave = post.wave(f"rx_compression_{power}.txt", ["v(ifp_load)", "v(ifn_load)"])
    outputs.append(post.rx_gain_db(wave, rf_dbm=power) + power)
    fundamental = post.differential_peak(wave, post.IF_HZ, post.SETTLE, post.WINDOW)
    third = post.differential_peak(wave, THIRD_HZ, post.SETTLE, post.WINDOW)
    thirds.append(post.decibels(third / fundamental))

# a point that was not reached is the highest power applied, a lower bound
point, reached, direction = figures.input_1db_dbm(POWERS, outputs)
moves = figures.gain_moves_db(POWERS, outputs)
for power, move, third in zip(POWERS, moves, thirds):
    print(f"rx_compression: {power:+d} dBm  gain moved {move:+.2f} dB  third harmonic {third:.1f} dBc")

post.report("ip1db_dbm", point)
post.report("ip1db_reached", float(reached))
post.report("ip1db_direction", float(direction))
post.report("gain_small_db", outputs[0] - POWERS[0])
post.report("hd3_at_ip1db_dbc", figures.at_input(POWERS, thirds, point))
post.report("hd3_at_m8dbm_dbc", figures.at_input(POWERS, thirds, -8.0))
