# ----------------------------------------------------------------------------
# function.py  Mode sequence in both ranges: gain, voltages, junctions
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

from kudam import command, figures, post, voltages
from kudam.waves import WaveError

STIMULUS = Path("benches/function.sp")
# The high-gain range runs up to the RANGE edge at the end of transmit, and the high-linearity
# range from it, so each part of the run is read as its range.
RANGE_EDGE = 1705.5e-9
PARTS = {"hg": "high-gain range", "hl": "high-linearity range"}
WAVES = ["v(ifp_load)", "v(ifn_load)", "v(rf)", "v(mode)", "v(range)"]
LINES = {"tap_on": "v(xdut.xbias.tap_on)", "bias_on": "v(xdut.xbias.bias_on)", "tx": "v(xdut.tx)"}
LISTED = 8

# A receive segment is held to the receive row less the nominal 6 dB step of its range:
# a high-gain gain less 6 dB meets -4 dB exactly at 2 dB, a high-linearity gain meets it at -4 dB.
RECEIVE_OFFSET_DB = {"hg": 6.0, "hl": 0.0}

FIRST_RECEIVE_START = 450e-9
TRANSMIT_START = 1266e-9
RECEIVE_START = 2911e-9

# the baseband at -14 dBm after the transmit window, read on its own as well
TOP_SEGMENT = (1500e-9, 1700e-9)
TOP_MARK = "top_pair"


def fail(message):
    sys.exit(f"function: {message}")


def junction_nets(device, terminal):
    """The junction's own nets, because extracted device names say little."""
    return f"{terminal} on {nets[device][terminal]}, b on {nets[device]['b']}"


# ----------------------------------------------------------------------------
# decks from the simulated netlists
# ----------------------------------------------------------------------------
try:
    header = command.given_file("SIGNOFF_HEADER")
    netlist = command.given_file("SIGNOFF_NETLIST")
    netlist_lines = voltages.logical_lines(netlist.read_text())
    cells = set(voltages.subcircuits(netlist_lines)[0])
    title, _, body = voltages.expand(STIMULUS, cells).partition("\n")
    devices = voltages.transistors(netlist_lines + voltages.logical_lines(body))
    for device in devices:
        voltages.polarity(device.model)
except (command.CommandError, voltages.NetlistError) as error:
    fail(error)
pairs = voltages.terminal_pairs(devices)
models = {device.name: device.model for device in devices}
nets = {device.name: dict(zip(voltages.TERMINALS, device.nets)) for device in devices}
folder = post.folder()

control = re.search(r"^\.control\n(.*?)^\.endc\n", body, re.MULTILINE | re.DOTALL)
lines = control.group(1).rstrip("\n").splitlines() if control else []
tran = [index for index, line in enumerate(lines) if line.split()[:1] == ["tran"]]
if len(tran) != 1 or len(lines[tran[0]].split()) < 3:
    fail(f"{STIMULUS} needs a control block with exactly one tran line")
try:
    stop = command.spice_number(lines[tran[0]].split()[2])
except command.CommandError as error:
    fail(error)


def sequence_deck():
    """The stimulus with the terminal nets saved and their extremes printed over each part."""
    steps = list(lines)
    steps[tran[0]:tran[0]] = voltages.save_lines(pairs)
    steps += ["let run_end = vecmax(time)", "echo run_end $&run_end"]
    for name, window in WINDOWS.items():
        steps += voltages.reduction_lines(pairs, window=window, mark=name)
    text = body[:control.start(1)] + "\n".join(steps) + "\n" + body[control.end(1):]
    deck = folder / "function.cir"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{text}\n")
    return deck


# ----------------------------------------------------------------------------
# simulation
# ----------------------------------------------------------------------------
WINDOWS = {"part_hg": (0.0, RANGE_EDGE), "part_hl": (RANGE_EDGE, stop), TOP_MARK: TOP_SEGMENT}
vdd = post.supply_volts()
try:
    text = command.run_ngspice(sequence_deck())
    command.check_run_end(text, stop)
    extremes = {name: voltages.read_extremes(text, pairs, mark=f"part_{name}") for name in PARTS}
    top_extremes = voltages.read_extremes(text, pairs, mark=TOP_MARK)
except (command.CommandError, voltages.NetlistError) as error:
    fail(error)
wave = post.wave("function.txt", WAVES + list(LINES.values()))
held = wave["v(range)"]
for name, level, inside in (("hg", 0, wave["time"] < RANGE_EDGE - 5e-9),
                            ("hl", 1, wave["time"] > RANGE_EDGE + 5e-9)):
    if np.max(np.abs(held[inside] - level * vdd)) > 0.05 * vdd:
        fail(f"RANGE is not held at {level * vdd:.2f} V in the {PARTS[name]} part of the run")

# ----------------------------------------------------------------------------
# gains
# ----------------------------------------------------------------------------
first = post.rx_gain_db(wave, rf_dbm=-30, start=FIRST_RECEIVE_START)
transmit = post.tx_gain_db(wave, bb_dbm=-20, start=TRANSMIT_START)
second = post.rx_gain_db(wave, rf_dbm=-30, start=RECEIVE_START)
post.report("rx_first_hg_db", first)
post.report("tx_db", transmit)
post.report("rx_second_hl_db", second)
segments = {"rx_first_hg": first - RECEIVE_OFFSET_DB["hg"], "tx": transmit,
            "rx_second_hl": second - RECEIVE_OFFSET_DB["hl"]}

lowest, value = figures.worst(segments)
print(f"function: lowest segment {lowest}, {value:.4f} dB against the receive and transmit rows")
post.report("worst_gain_db", value)

# ----------------------------------------------------------------------------
# mode-change times
# ----------------------------------------------------------------------------
# Time from the MODE pin crossing half the supply until the output tone (RF at 2.44 GHz in
# transmit, the differential IF in receive), read in windows of one IF period sliding by
# 1 ns, stays within 1 dB of its amplitude in the gain window that follows.
period = 1.0 / post.IF_HZ
rising = figures.edge_times(wave["time"], wave["v(mode)"], vdd / 2, rising=True)
falling = figures.edge_times(wave["time"], wave["v(mode)"], vdd / 2, rising=False)
if len(rising) != 1 or len(falling) != 1 or not rising[0] < falling[0] < RECEIVE_START:
    fail(f"MODE should rise once and fall once, found rising {rising} and falling {falling}")
if not (rising[0] < TRANSMIT_START and TOP_SEGMENT[1] < falling[0] and rising[0] < RANGE_EDGE < falling[0]):
    fail(f"the transmit window, the RANGE edge and the -14 dBm segment must lie between the MODE edges at "
         f"{1e9 * rising[0]:.1f} and {1e9 * falling[0]:.1f} ns")
rising, falling = rising[0], falling[0]
differential = wave["v(ifp_load)"] - wave["v(ifn_load)"]
try:
    rx_to_tx = figures.tone_settle_time(
        wave["time"], wave["v(rf)"], post.RF_HZ, rising, TRANSMIT_START, post.WINDOW, period)
    tx_to_rx = figures.tone_settle_time(
        wave["time"], differential, post.IF_HZ, falling, RECEIVE_START, post.WINDOW, period)
except WaveError as error:
    fail(error)
print(f"function: MODE edges at {1e9 * rising:.1f} ns, from the high-gain range, "
      f"and {1e9 * falling:.1f} ns, into the high-linearity range")
post.report("rx_to_tx_ns", 1e9 * rx_to_tx)
post.report("tx_to_rx_ns", 1e9 * tx_to_rx)

# ----------------------------------------------------------------------------
# mode line delays
# ----------------------------------------------------------------------------
# Time from the MODE pin crossing half the supply until each line has crossed it for
# the last time before the next edge.
for line, node in LINES.items():
    try:
        up = figures.line_delay(wave["time"], wave[node], vdd / 2, rising, falling, rising=True)
        down = figures.line_delay(wave["time"], wave[node], vdd / 2, falling, wave["time"][-1], rising=False)
    except WaveError as error:
        fail(f"{line}: {error}")
    print(f"function: {line} rises {1e9 * up:.1f} ns and falls {1e9 * down:.1f} ns after MODE")
    post.report(f"{line}_rise_ns", 1e9 * up)
    post.report(f"{line}_fall_ns", 1e9 * down)

# ----------------------------------------------------------------------------
# device voltages and junctions
# ----------------------------------------------------------------------------
maxima, forward = {}, {}
for name in PARTS:
    try:
        maxima[name] = voltages.device_maxima(devices, extremes[name])
        forward[name] = voltages.forward_biases(devices, extremes[name])
    except voltages.NetlistError as error:
        fail(error)

with (folder / "function_devices.csv").open("w") as table:
    table.write("range,device,model,volts,terminals,forward_volts,junction\n")
    for name in PARTS:
        for device in devices:
            volts, terminals = maxima[name][device.name]
            bias, terminal = forward[name][device.name]
            table.write(f"{name},{device.name},{device.model},{volts:.4f},{terminals},"
                        f"{bias:.4f},{voltages.junction_label(device.model, terminal)}\n")

stress = sorted(((volts, name, device, terminals) for name in PARTS
                 for device, (volts, terminals) in maxima[name].items()), reverse=True)
for volts, name, device, terminals in stress[:LISTED]:
    print(f"function: {volts:.4f} V {terminals} on {device}, {PARTS[name]}")
volts, name, device, terminals = stress[0]
print(f"function: highest {volts:.4f} V across {terminals} of {device}, {PARTS[name]}")
for name in PARTS:
    post.report(f"max_volts_{name}", voltages.worst_device(maxima[name])[1])
post.report("max_volts", volts)

junctions = sorted(((bias, name, device, terminal) for name in PARTS
                    for device, (bias, terminal) in forward[name].items() if terminal != "-"), reverse=True)
for bias, name, device, terminal in junctions[:LISTED]:
    print(f"function: junction of {device} ({junction_nets(device, terminal)}): "
          f"{voltages.forward_text(bias, models[device], terminal)}, {PARTS[name]}")
for name in PARTS:
    count = sum(1 for bias, terminal in forward[name].values() if terminal != "-" and bias <= 0.0)
    print(f"function: {count} of {len(devices)} transistors reverse only, {PARTS[name]}")
if not junctions:
    fail("no transistor has a drain or source off its body, so no junction was read")

# A junction that never comes forward reads 0, because a negative figure would meet the row's
# lone maximum by its sign alone.
bias, name, device, terminal = junctions[0]
print(f"function: largest junction bias of {device} ({junction_nets(device, terminal)}): "
      f"{voltages.forward_text(bias, models[device], terminal)}, {PARTS[name]}")
for range_name in PARTS:
    post.report(f"max_forward_volts_{range_name}",
                max(0.0, max(value for value, _ in forward[range_name].values())))
post.report("max_forward_volts", max(0.0, bias))

# ----------------------------------------------------------------------------
# the -14 dBm segment on its own
# ----------------------------------------------------------------------------
try:
    top_maxima = voltages.device_maxima(devices, top_extremes)
    top_forward = voltages.forward_biases(devices, top_extremes)
except voltages.NetlistError as error:
    fail(error)
start, end = (1e9 * time for time in TOP_SEGMENT)
device, volts, terminals = voltages.worst_device(top_maxima)
print(f"function: {start:.0f} to {end:.0f} ns at -14 dBm, highest {volts:.4f} V across {terminals} of {device}")
post.report("top_max_volts", volts)
junction_devices = {key: value for key, value in top_forward.items() if value[1] != "-"}
if not junction_devices:
    fail("no transistor has a drain or source off its body in the -14 dBm segment")
device = max(junction_devices, key=lambda key: junction_devices[key][0])
bias, terminal = junction_devices[device]
print(f"function: {start:.0f} to {end:.0f} ns at -14 dBm, largest junction bias of {device} "
      f"({junction_nets(device, terminal)}): {voltages.forward_text(bias, models[device], terminal)}")
post.report("top_max_forward_volts", max(0.0, bias))
post.report("transistors", float(len(devices)))
post.report("terminal_pairs", float(len(pairs)))
