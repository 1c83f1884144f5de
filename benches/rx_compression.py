# ----------------------------------------------------------------------------
# rx_compression.py  Input 1 dB point, third harmonic, model against them
# ----------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor

from kudam import block_benches, figures, model, post
from kudam.block_benches import BenchError

POWERS = (-20, -12, -8, -6, -4, -2)
THIRD_HZ = 3 * post.IF_HZ

# Each chain is one single-thread ngspice process at a time, and the three run
# beside the model's receive block benches, which take less than one point.
CHAINS = ((-20, -6), (-12, -4), (-8, -2))


def fail(message):
    sys.exit(f"rx_compression: {message}")


def chain(powers):
    for power in powers:
        label = f"rx_compression_{power}"
        decks.run("rx_compression", {r"^alterparam rf_dbm=-20$": f"alterparam rf_dbm={power}",
                                     r"^wrdata rx_compression\.txt": f"wrdata {label}.txt"}, label)


# ----------------------------------------------------------------------------
# simulation
# ----------------------------------------------------------------------------
try:
    decks = block_benches.Decks.from_environment()
    with ThreadPoolExecutor(max_workers=len(CHAINS)) as pool:
        runs = [pool.submit(chain, powers) for powers in CHAINS]
        receive = block_benches.read_receive(decks)
        for run in runs:
            run.result()
except BenchError as error:
    fail(error)

# ----------------------------------------------------------------------------
# transistors
# ----------------------------------------------------------------------------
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

# ----------------------------------------------------------------------------
# model at the same powers
# ----------------------------------------------------------------------------
blocks = model.Blocks(**receive.fields)
modelled = [model.rx_gain_db(blocks, "hl", power) + power for power in POWERS]
for power, move in zip(POWERS, figures.gain_moves_db(POWERS, modelled)):
    print(f"model: receive hl {power:+d} dBm gain moved {move:+.2f} dB")
print(f"model: {block_benches.buffer_text(receive)}")
(model_point, model_reached, error), lines = block_benches.model_ip1db(
    lambda power: model.rx_gain_db(blocks, "hl", power), POWERS, (point, reached), "receive hl")
for line in lines:
    print(f"model: {line}")

post.report("model_ip1db_dbm", model_point)
post.report("model_ip1db_reached", float(model_reached))
post.report("model_ip1db_error_db", error)
