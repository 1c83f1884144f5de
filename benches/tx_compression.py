# ----------------------------------------------------------------------------
# tx_compression.py  Transmit input 1 dB point in both ranges
# ----------------------------------------------------------------------------
from kudam import figures, post

POWERS = (-30, -20, -14, -10, -8, -6)
START = 300e-9

for level, name in ((0, "hg"), (1, "hl")):
    outputs = []
    for power in POWERS:
        wave = post.wave(f"tx_compression_range{level}_{power}.txt", ["v(rf)"])
        outputs.append(post.tx_gain_db(wave, bb_dbm=power, start=START) + power)

    # a point that was not reached is the highest power applied, a lower bound
    point, reached, direction = figures.input_1db_dbm(POWERS, outputs)
    moves = figures.gain_moves_db(POWERS, outputs)
    for power, output, move in zip(POWERS, outputs, moves):
        print(f"tx_compression: {name} {power:+d} dBm out {output:+.2f} dBm gain moved {move:+.2f} dB")

    post.report(f"ip1db_{name}_dbm", point)
    post.report(f"ip1db_{name}_reached", float(reached))
    post.report(f"ip1db_{name}_direction", float(direction))
    post.report(f"gain_small_{name}_db", outputs[0] - POWERS[0])
