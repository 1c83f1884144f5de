# ----------------------------------------------------------------------------
# model.py  Model parameters from block benches, model against transistors
# ----------------------------------------------------------------------------
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from kudam import blocks as fits
from kudam import command, figures, model, post, voltages, waves

SPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
IF_PERIODS = 20
IF_RAMP_END = 2e-6
TX_PERIODS = 10
TX_RAMP_START = 300e-9
TX_RAMP_END = 1.3e-6
BB_START = 0.02
BB_END = 0.8
POWERS = np.arange(-40.0, 5.01, 0.25)
RX_OFFSET_VOLTS = 1e-3
TX_OFFSET_SHARE = 0.01


def fail(message):
    sys.exit(f"model: {message}")


# --- decks --------------------------------------------------------------------

def write_deck(name, header, netlist, cells, folder, replace=None):
    try:
        title, _, body = voltages.expand(Path("benches") / f"{name}.sp", cells).partition("\n")
    except voltages.NetlistError as error:
        fail(str(error))
    for pattern, text in (replace or {}).items():
        body, count = re.subn(pattern, text, body, flags=re.MULTILINE)
        if count != 1:
            fail(f"{name}.sp: expected one line matching {pattern!r}, found {count}")
    deck = folder / f"{name}.cir"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}\n")
    return deck


def simulate(deck):
    try:
        return command.run_ngspice(deck)
    except command.CommandError as error:
        fail(str(error))


def printed(text, names):
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            fail(f"{name} printed {len(values)} times, expected once")
        try:
            found[name] = float(values[0])
        except ValueError:
            fail(f"{name} = {values[0]!r} is not a number")
        if not math.isfinite(found[name]):
            fail(f"{name} is not finite")
    return found


def clipped(inputs, outputs, stage):
    try:
        return fits.clip_level(inputs, outputs)
    except ValueError as error:
        fail(f"{stage}: {error} in its ramp, an expansion the model has no term for")


def table(folder, name, vectors):
    try:
        return waves.read(folder / name, vectors)
    except waves.WaveError as error:
        fail(str(error))


# --- run ----------------------------------------------------------------------

try:
    header = command.given_file("SIGNOFF_HEADER")
    netlist = command.given_file("SIGNOFF_NETLIST")
    cells = command.netlist_cells(netlist)
except command.CommandError as error:
    fail(str(error))
folder = post.folder()
(folder / ".spiceinit").write_text(SPICE_INIT)

blocks_text = simulate(write_deck("model_blocks", header, netlist, cells, folder))
found = printed(blocks_text, [
    "side_current_rx", "x_level_hg", "x_level_hl",
    "z_x_hg_re", "z_x_hl_re", "a_buf_hg_mag", "a_buf_hl_mag", "a_lo",
    "y_q_re", "y_q_im", "z_th_re", "z_th_im", "z_t_re", "z_t_im"])

simulate(write_deck("model_sweep", header, netlist, cells, folder))
sweep = table(folder, "model_sweep.txt", ["v-sweep", "v(xphg)", "v(xphl)"])
knees, falls = {}, {}
for name in model.RANGES:
    knees[name], falls[name] = fits.run_out(sweep["v-sweep"], sweep[f"v(xp{name})"])
    if knees[name] is None or falls[name] is None:
        fail(f"pair a does not run out inside the sweep in the {name} range")

ramp_values = {r"^\.param x_level=\S+ x_source=\S+$":
               f".param x_level={found['x_level_hl']:.4f} x_source={found['z_x_hl_re']:.2f}"}
simulate(write_deck("model_ramp", header, netlist, cells, folder, ramp_values))
ramp = table(folder, "model_ramp.txt", ["x_diff", "if_diff"])
if ramp["time"][-1] < 0.999 * IF_RAMP_END:
    fail("the IF buffer's ramp did not reach its end")
# the first period holds the start from the operating point
x_in = fits.per_period(ramp, "x_diff", 0.0, IF_PERIODS, post.IF_HZ)[1:]
if_out = fits.per_period(ramp, "if_diff", 0.0, IF_PERIODS, post.IF_HZ)[1:]

simulate(write_deck("model_transmit", header, netlist, cells, folder))
transmit = table(folder, "model_transmit.txt", ["gate_hg", "gate_hl", "current_hg", "current_hl", "tap_hg", "tap_hl"])
if transmit["time"][-1] < 0.999 * TX_RAMP_END:
    fail("the transmit ramp did not reach its end")
rise = np.clip((transmit["time"] - TX_RAMP_START) / (TX_RAMP_END - TX_RAMP_START), 0.0, None)
transmit["bb_open"] = BB_START * (BB_END / BB_START) ** rise * np.sin(2 * math.pi * post.IF_HZ * transmit["time"])
bb_open = fits.per_period(transmit, "bb_open", TX_RAMP_START, TX_PERIODS, post.IF_HZ)

# a clip level that a ramp never reached leaves that stage linear in the model
buf_clip = clipped(x_in, if_out, "IF buffer")
bounds = {"IF buffer": (buf_clip, if_out.max(), "V differential")}
buf_clip = math.inf if buf_clip is None else buf_clip / 2.0
a_bb, g_m, bb_clip, pair_clip, side_current_tx = {}, {}, {}, {}, {}
for name in model.RANGES:
    gate = fits.per_period(transmit, f"gate_{name}", TX_RAMP_START, TX_PERIODS, post.IF_HZ)
    current = fits.per_period(transmit, f"current_{name}", TX_RAMP_START, TX_PERIODS, post.IF_HZ)
    a_bb[name] = float(np.mean(gate[:2] / bb_open[:2]))
    g_m[name] = float(np.mean(current[:2] / gate[:2]))
    try:
        side_current_tx[name] = fits.mean_over(transmit, f"tap_{name}", TX_RAMP_START - 100e-9, TX_RAMP_START) / 2.0
    except ValueError as error:
        fail(str(error))
    bb_clip[name] = clipped(bb_open, gate, f"BB balun, {name}")
    pair_clip[name] = clipped(gate, current, f"pair, {name}")
    bounds[f"BB balun, {name}"] = (bb_clip[name], gate.max(), "V")
    bounds[f"pair, {name}"] = (pair_clip[name], current.max(), "A")
    bb_clip[name] = math.inf if bb_clip[name] is None else bb_clip[name]
    pair_clip[name] = math.inf if pair_clip[name] is None else pair_clip[name]

blocks = model.Blocks(
    z_th=complex(found["z_th_re"], found["z_th_im"]),
    z_t=complex(found["z_t_re"], found["z_t_im"]),
    y_quad=complex(found["y_q_re"], found["y_q_im"]),
    side_current=found["side_current_rx"],
    lo_gate_per_volt=found["a_lo"],
    r_x={"hg": found["z_x_hg_re"], "hl": found["z_x_hl_re"]},
    run_out=knees,
    x_fall=falls,
    x_level={name: found[f"x_level_{name}"] for name in model.RANGES},
    a_buf={name: found[f"a_buf_{name}_mag"] for name in model.RANGES},
    buf_clip=buf_clip,
    a_bb=a_bb,
    bb_clip=bb_clip,
    g_m=g_m,
    pair_clip=pair_clip,
    side_current_tx=side_current_tx)

# the run's own record of the parameters, read by scripts/records.py
(folder / "model_parameters.json").write_text(json.dumps(model.to_json(blocks), indent=1) + "\n")

# --- transistors ----------------------------------------------------------------
simulate(write_deck("model_rx", header, netlist, cells, folder))
wave = post.wave("model_rx.txt", ["v(ifp_load)", "v(ifn_load)"])
transistor_db = post.rx_gain_db(wave, rf_dbm=-30)

# --- figures ------------------------------------------------------------------
print(f"model: quad overdrive {model.quad_overdrive(blocks) * 1e3:.0f} mV, "
      f"LO {model.lo_amplitude(blocks, 0.0) * 1e3:.0f} mV per gate, "
      f"commutation {model.commutation(blocks, 0.0)[0]:.3f} (2/pi = 0.637), "
      f"switching conductance {model.commutation(blocks, 0.0)[1]:.3f} of static")
for name in model.RANGES:
    print(f"model: {name} X load {blocks.r_x[name]:.0f} ohm, pair a runs out at "
          f"{blocks.run_out[name] * 1e3:.2f} mA, then {blocks.x_fall[name]:.0f} ohm")
for name in model.RANGES:
    print(f"model: transmit {name}: BB balun gain {blocks.a_bb[name]:.2f}, pair {blocks.g_m[name] * 1e3:.2f} mS "
          f"at {blocks.side_current_tx[name] * 1e3:.2f} mA a side")
for name, (clip, largest, unit) in bounds.items():
    if clip is None:
        print(f"model: {name} kept its gain within 1 dB up to an output of {largest:.3g} {unit}, so it is linear in the model")
    else:
        print(f"model: {name} is 1 dB down at {clip:.3g} {unit}")

gains = {name: model.rx_gain_db(blocks, name) for name in model.RANGES}
post.report("rx_gain_hg_db", gains["hg"])
post.report("rx_gain_hl_db", gains["hl"])
post.report("rx_step_db", gains["hg"] - gains["hl"])
post.report("transistor_rx_gain_hg_db", transistor_db)
post.report("rx_gain_error_db", abs(gains["hg"] - transistor_db))
for name in model.RANGES:
    post.report(f"tx_gain_{name}_db", model.tx_gain_db(blocks, name))

for name in model.RANGES:
    for mode, gain in (("rx", lambda p, n=name: model.rx_gain_db(blocks, n, p)),
                       ("tx", lambda p, n=name: model.tx_gain_db(blocks, n, p))):
        # the receive benches' rule on a fine grid; a point not reached is the highest power, a bound
        point, reached, direction = figures.input_1db_dbm(POWERS, [gain(power) + power for power in POWERS],
                                                          most_points=None)
        post.report(f"{mode}_ip1db_{name}_dbm", point)
        post.report(f"{mode}_ip1db_{name}_reached", float(reached))
        post.report(f"{mode}_ip1db_{name}_direction", float(direction))

post.report("rx_lo_isolation_1mv_db", model.rx_lo_isolation_db(blocks, RX_OFFSET_VOLTS))
post.report("tx_lo_isolation_1pct_db", model.tx_lo_isolation_db(blocks, TX_OFFSET_SHARE))
