# ----------------------------------------------------------------------------
# model.py  Model parameters from block benches, model against transistors
# ----------------------------------------------------------------------------
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from kudam import blocks as fits
from kudam import block_benches, figures, model, post, tones
from kudam.block_benches import BenchError

SPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
LEVEL_STEP = 0.1
BB_FIRST_DBM = -33.0
BB_STEP_DB = 3.0
BB_STEPS = 11
TONE_START = 50e-9
PERIOD_SAMPLES = 64
QUAD_SWEEP = (250e-9, 650e-9)
LO_WINDOW = 10 / post.LO_HZ
POWERS = np.arange(-40.0, 5.01, 0.25)
TX_POINTS = (-30, -20, -14, -10, -8, -6)
TX_START = 300e-9
RX_OFFSET_VOLTS = 1e-3
TX_OFFSET_SHARE = 0.01


def fail(message):
    sys.exit(f"model: {message}")


def simulate(name, replace=None, label=None):
    try:
        return decks.run(name, replace, label)
    except BenchError as error:
        fail(str(error))


def table(name, vectors):
    try:
        return decks.table(name, vectors)
    except BenchError as error:
        fail(str(error))


# --- run ----------------------------------------------------------------------

try:
    decks = block_benches.Decks.from_environment()
except BenchError as error:
    fail(str(error))
folder = decks.folder
(folder / ".spiceinit").write_text(SPICE_INIT)

# --- transistors, beside the block benches ------------------------------------

def transistor_sweep(deck, tag, points, replace, reading):
    """Transistor output at each point up to the first one past the 1 dB point."""
    outputs = []
    for point in points:
        label = f"{deck}_{tag}_{point:+d}".replace("+", "p").replace("-", "m")
        simulate(deck, {**replace(point), rf"^wrdata {deck}\.txt": f"wrdata {label}.txt"}, label)
        outputs.append(reading(label, point))
        if len(outputs) >= 2 and figures.input_1db_dbm(points[:len(outputs)], outputs)[1]:
            break
    done = points[:len(outputs)]
    point, reached, direction = figures.input_1db_dbm(done, outputs)
    return done, outputs, point, reached, direction


# The transistor runs need no model parameter, so each chain runs as its own
# single-thread ngspice process while the block benches run. The receive 1 dB
# point is compared with the transistors in the rx_compression bench, which
# runs them anyway.
pool = ThreadPoolExecutor(max_workers=3)
sweeps = {"rx_point": pool.submit(simulate, "model_rx")}
for level, name in ((0, "hg"), (1, "hl")):
    sweeps[name] = pool.submit(
        transistor_sweep, "model_tx_point", name, TX_POINTS,
        lambda power, level=level: {r"^alterparam range_level=0$": f"alterparam range_level={level}",
                                    r"^alterparam bb_dbm=-30$": f"alterparam bb_dbm={power}"},
        lambda label, power: post.tx_gain_db(post.wave(f"{label}.txt", ["v(rf)"]), bb_dbm=power, start=TX_START) + power)


try:
    receive = block_benches.read_receive(decks)
except BenchError as error:
    fail(str(error))
found = receive.values

# pair with X held, LO off
volts = post.supply_volts()
# a fine grid up to VDD, because q(X) bends sharply near the rest of X, which lies 1.2 to 1.55 V over corners
levels = [round(LEVEL_STEP * index, 3) for index in range(1, int((volts - 0.05) / LEVEL_STEP) + 1)] + [volts]
loop = {r"^foreach level .*$": "foreach level " + " ".join(f"{level:g}" for level in levels)}
simulate("model_pair", loop)
period = 1.0 / post.IF_HZ
pair_swing = {name: [] for name in model.RANGES}
rests = {name: [] for name in model.RANGES}
gates = {}
for level in levels:
    held = table(f"model_pair_{level:g}.txt", ["i(vxphg)", "i(vxnhg)", "i(vxphl)", "i(vxnhl)"])
    if held["time"][-1] < TONE_START + 2 * BB_STEPS * period - 1e-12:
        fail(f"the pair run with X at {level:g} V did not reach its end")
    for name in model.RANGES:
        sides = []
        for side in "pn":
            vector = f"i(vx{side}{name})"
            rest = fits.mean_over(held, vector, 10e-9, TONE_START)
            rests[name].append(rest)
            # the second period of each step, after pair b's coupling has settled
            sides.append([rest - fits.period_samples(held, vector, TONE_START + (2 * step + 1) * period,
                                                      period, PERIOD_SAMPLES)
                          for step in range(BB_STEPS)])
        pair_swing[name].append(sides)
    gates[level] = held
steps_dbm = [BB_FIRST_DBM + BB_STEP_DB * step for step in range(BB_STEPS)]

# quad with the LO running
simulate("model_quad")
quad = table("model_quad.txt", ["v(xp_drive)", "v(xn)", "v(rf)", "i(vxp)", "tap"])
if quad["time"][-1] < 0.999 * QUAD_SWEEP[1]:
    fail("the quad sweep did not reach its end")
try:
    middles, x_swept = fits.window_means(quad, "v(xp_drive)", QUAD_SWEEP[0], QUAD_SWEEP[1], LO_WINDOW)
    _, supplied = fits.window_means(quad, "i(vxp)", QUAD_SWEEP[0], QUAD_SWEEP[1], LO_WINDOW)
    _, taps = fits.window_means(quad, "tap", QUAD_SWEEP[0], QUAD_SWEEP[1], LO_WINDOW)
    tones_at_lo = np.array([fits.phasor(quad, "v(rf)", post.LO_HZ, middle - LO_WINDOW / 2, LO_WINDOW) for middle in middles])
    converted = fits.signed_projection(tones_at_lo, supplied) / (abs(complex(found["z_t_re"], found["z_t_im"])) * 2.0 / math.pi)
    supply_hg = fits.on_grid(x_swept, supplied, levels)
    converted_grid = fits.on_grid(x_swept, converted, levels)
    x_rest = fits.crossing(x_swept, supplied)
except ValueError as error:
    fail(f"quad sweep: {error}")
side_current_tx = {name: float(np.interp(x_rest, x_swept[::-1], taps[::-1])) / 2.0 for name in model.RANGES}

# the quad's current is the same in both ranges, and the pair's bias current at each level differs by the rests
rest_table = {name: np.array(rests[name]).reshape(len(levels), 2).mean(axis=1) for name in model.RANGES}
quad_supply = {name: (supply_hg - (rest_table["hg"] - rest_table[name])).tolist() for name in model.RANGES}
for name in model.RANGES:
    tap = np.interp(x_rest, levels, rest_table["hg"] - rest_table[name])
    side_current_tx[name] = side_current_tx["hg"] + float(tap)

# small-signal gains at the level nearest the rest of X, first step
nearest = min(levels, key=lambda level: abs(level - x_rest))
a_bb, g_m, imbalance = {}, {}, {}
bb_first = tones.open_peak_volts(BB_FIRST_DBM)
for name in model.RANGES:
    held = gates[nearest]
    start = TONE_START + period
    plus = fits.phasor(held, f"v(bbp{name})", post.IF_HZ, start, period)
    minus = fits.phasor(held, f"v(bbn{name})", post.IF_HZ, start, period)
    a_bb[name] = abs(plus - minus) / bb_first
    index = levels.index(nearest)
    swing = np.asarray(pair_swing[name][index])[:, 0, :]
    phases = 2.0 * math.pi * np.arange(PERIOD_SAMPLES) / PERIOD_SAMPLES
    current = abs(2.0 * np.mean((swing[0] - swing[1]) / 2.0 * np.exp(-1j * phases)))
    g_m[name] = current / abs(plus - minus)
    imbalance[name] = abs(plus) / abs(minus)

blocks = model.Blocks(
    **receive.fields,
    a_bb=a_bb,
    g_m=g_m,
    side_current_tx=side_current_tx,
    x_grid=levels,
    bb_steps_dbm=steps_dbm,
    pair_swing=pair_swing,
    quad_supply=quad_supply,
    quad_converted=converted_grid.tolist(),
    x_load=complex(found["x_load_re"], found["x_load_im"]))

# the run's own record of the parameters, read by scripts/records.py
(folder / "model_parameters.json").write_text(json.dumps(model.to_json(blocks)) + "\n")

# --- transistors ----------------------------------------------------------------
sweeps["rx_point"].result()
transistor_db = post.rx_gain_db(post.wave("model_rx.txt", ["v(ifp_load)", "v(ifn_load)"]), rf_dbm=-30)
transistor_tx = {name: sweeps[name].result() for name in ("hg", "hl")}
pool.shutdown()

# --- figures ------------------------------------------------------------------
print(f"model: quad overdrive {model.quad_overdrive(blocks) * 1e3:.0f} mV, "
      f"LO {model.lo_amplitude(blocks, 0.0) * 1e3:.0f} mV per gate, "
      f"commutation {model.commutation(blocks, 0.0)[0]:.3f} (2/pi = 0.637), "
      f"switching conductance {model.commutation(blocks, 0.0)[1]:.3f} of static")
for name in model.RANGES:
    print(f"model: {name} X load {blocks.r_x[name]:.0f} ohm, pair a runs out at "
          f"{blocks.run_out[name] * 1e3:.2f} mA, then {blocks.x_fall[name]:.0f} ohm")
print(f"model: transmit X rests at {x_rest:.3f} V with the LO running; the quad supplies "
      + ", ".join(f"{current * 1e3:+.2f} mA at {level:g} V" for level, current in zip(levels, supply_hg))
      + " over the pair's bias")
print(f"model: X carries {blocks.x_load.real * 1e3:.3f} mS and {blocks.x_load.imag / (2 * math.pi * post.IF_HZ) * 1e12:.2f} pF "
      "more at the baseband than at 100 kHz")
print("model: commutated share of that current " + ", ".join(
    f"{share:.2f} at {level:g} V" for level, share, current in zip(levels, converted_grid, supply_hg)
    if abs(current) > 0.1e-3 for share in [share / current]))
for name in model.RANGES:
    print(f"model: transmit {name}: BB balun gain {blocks.a_bb[name]:.2f}, its P output {imbalance[name]:.2f} of "
          f"its N output, pair {blocks.g_m[name] * 1e3:.2f} mS at {blocks.side_current_tx[name] * 1e3:.2f} mA a side")
    outputs, lows, highs = model.tx_steps(blocks, name)
    for power, output, low, high in zip(steps_dbm, outputs, lows, highs):
        print(f"model: transmit {name} {power:+.0f} dBm out {tones.dbm(output, model.LOAD_OHMS):+.2f} dBm, "
              f"X from {low:.3f} to {high:.3f} V")
print(f"model: {block_benches.buffer_text(receive)}")

tx_outputs = {name: model.tx_steps(blocks, name)[0] for name in model.RANGES}
gains = {name: model.rx_gain_db(blocks, name) for name in model.RANGES}
post.report("rx_gain_hg_db", gains["hg"])
post.report("rx_gain_hl_db", gains["hl"])
post.report("rx_step_db", gains["hg"] - gains["hl"])
post.report("transistor_rx_gain_hg_db", transistor_db)
post.report("rx_gain_error_db", abs(gains["hg"] - transistor_db))
for name in model.RANGES:
    post.report(f"tx_gain_{name}_db", model.tx_gain_db(blocks, name, -20.0, tx_outputs[name]))

tx_powers = POWERS[POWERS <= steps_dbm[-1] + 1e-9]
for name in model.RANGES:
    for mode, powers, gain in (("rx", POWERS, lambda p, n=name: model.rx_gain_db(blocks, n, p)),
                               ("tx", tx_powers, lambda p, n=name: model.tx_gain_db(blocks, n, p, tx_outputs[n]))):
        # the benches' rule on a fine grid; a point not reached is the highest power, a bound
        point, reached, direction = figures.input_1db_dbm(powers, [gain(power) + power for power in powers],
                                                          most_points=None)
        post.report(f"{mode}_ip1db_{name}_dbm", point)
        post.report(f"{mode}_ip1db_{name}_reached", float(reached))
        post.report(f"{mode}_ip1db_{name}_direction", float(direction))


tx_errors = {}
for name in model.RANGES:
    done, outputs, point, reached, direction = transistor_tx[name]
    for power, output, move in zip(done, outputs, figures.gain_moves_db(done, outputs)):
        print(f"transistors: transmit {name} {power:+d} dBm out {output:+.2f} dBm gain moved {move:+.2f} dB")
    if not reached:
        print(f"transistors: transmit {name} kept its gain within 1 dB up to {point:+d} dBm, a lower bound")
    small = outputs[0] - done[0]
    post.report(f"transistor_tx_ip1db_{name}_dbm", point)
    post.report(f"transistor_tx_ip1db_{name}_reached", float(reached))
    post.report(f"transistor_tx_ip1db_{name}_direction", float(direction))
    post.report(f"transistor_tx_gain_small_{name}_db", small)
    post.report(f"transistor_tx_op1db_{name}_dbm", point + small + (direction or -1))
    (_, _, tx_errors[name]), lines = block_benches.model_ip1db(
        lambda p, n=name: model.tx_gain_db(blocks, n, p, tx_outputs[n]), TX_POINTS, (point, reached), f"transmit {name}")
    for line in lines:
        print(f"model: {line}")
    post.report(f"tx_ip1db_{name}_error_db", tx_errors[name])
post.report("tx_ip1db_error_db", max(tx_errors.values()))

post.report("rx_lo_isolation_1mv_db", model.rx_lo_isolation_db(blocks, RX_OFFSET_VOLTS))
post.report("tx_lo_isolation_1pct_db", model.tx_lo_isolation_db(blocks, TX_OFFSET_SHARE))
