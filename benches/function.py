# ----------------------------------------------------------------------------
# function.py  Mode sequence in both ranges: gain, voltages, junctions
# ----------------------------------------------------------------------------
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kudam import command, figures, post, voltages
from kudam.waves import WaveError

STIMULUS = Path("benches/function.sp")
RANGES = {"hg": 0, "hl": 1}
RANGE_NAMES = {"hg": "high-gain range", "hl": "high-linearity range"}
WAVES = ["v(ifp_load)", "v(ifn_load)", "v(rf)", "v(mode)", "v(range)"]
LISTED = 8

# A receive segment is held to the receive row less the nominal 6 dB step of its range:
# a high-gain gain less 6 dB meets -4 dB exactly at 2 dB, a high-linearity gain meets it at -4 dB.
RECEIVE_OFFSET_DB = {"hg": 6.0, "hl": 0.0}

FIRST_RECEIVE_START = 450e-9
TRANSMIT_START = 1266e-9
RECEIVE_START = 2681e-9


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


def range_deck(name, level):
    """The stimulus with RANGE set, the terminal nets saved and their extremes printed."""
    steps = [line.replace("function.txt", f"function_{name}.txt") for line in lines]
    steps[tran[0]:tran[0]] = voltages.save_lines(pairs)

    # reset drops every save before it, so RANGE is set ahead of the stimulus's own saves
    steps[0:0] = [f"alterparam range_level={level}", "reset"]
    steps += ["let run_end = vecmax(time)", "echo run_end $&run_end", *voltages.reduction_lines(pairs)]
    text = body[:control.start(1)] + "\n".join(steps) + "\n" + body[control.end(1):]
    deck = folder / f"function_{name}.cir"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{text}\n")
    return deck


# ----------------------------------------------------------------------------
# simulation, both ranges side by side
# ----------------------------------------------------------------------------
# Each range is its own single-thread ngspice process, so the bench takes the
# time of one sequence rather than two.
vdd = post.supply_volts()
decks = {name: range_deck(name, level) for name, level in RANGES.items()}
with ThreadPoolExecutor(max_workers=len(decks)) as pool:
    runs = {name: pool.submit(command.run_ngspice, deck) for name, deck in decks.items()}
extremes, sequences = {}, {}
for name, level in RANGES.items():
    try:
        text = runs[name].result()
        command.check_run_end(text, stop)
        extremes[name] = voltages.read_extremes(text, pairs)
    except (command.CommandError, voltages.NetlistError) as error:
        fail(f"{RANGE_NAMES[name]}: {error}")
    sequences[name] = post.wave(f"function_{name}.txt", WAVES)
    held = sequences[name]["v(range)"]
    if np.max(np.abs(held - level * vdd)) > 0.05 * vdd:
        fail(f"RANGE is not held at {level * vdd:.2f} V in the {RANGE_NAMES[name]} run")

# ----------------------------------------------------------------------------
# gains
# ----------------------------------------------------------------------------
segments = {}
for name, wave in sequences.items():
    first = post.rx_gain_db(wave, rf_dbm=-30, start=FIRST_RECEIVE_START)
    transmit = post.tx_gain_db(wave, bb_dbm=-20, start=TRANSMIT_START)
    second = post.rx_gain_db(wave, rf_dbm=-30, start=RECEIVE_START)
    post.report(f"rx_first_{name}_db", first)
    post.report(f"tx_{name}_db", transmit)
    post.report(f"rx_second_{name}_db", second)
    segments[f"rx_first_{name}"] = first - RECEIVE_OFFSET_DB[name]
    segments[f"tx_{name}"] = transmit
    segments[f"rx_second_{name}"] = second - RECEIVE_OFFSET_DB[name]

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
changes = {"rx_to_tx": {}, "tx_to_rx": {}}
for name, wave in sequences.items():
    rising = figures.edge_times(wave["time"], wave["v(mode)"], vdd / 2, rising=True)
    falling = figures.edge_times(wave["time"], wave["v(mode)"], vdd / 2, rising=False)
    if len(rising) != 1 or len(falling) != 1 or not rising[0] < falling[0] < RECEIVE_START:
        fail(f"MODE should rise once and fall once, found rising {rising} and falling {falling}")
    differential = wave["v(ifp_load)"] - wave["v(ifn_load)"]
    try:
        changes["rx_to_tx"][name] = figures.tone_settle_time(
            wave["time"], wave["v(rf)"], post.RF_HZ, rising[0], TRANSMIT_START, post.WINDOW, period)
        changes["tx_to_rx"][name] = figures.tone_settle_time(
            wave["time"], differential, post.IF_HZ, falling[0], RECEIVE_START, post.WINDOW, period)
    except WaveError as error:
        fail(f"{RANGE_NAMES[name]}: {error}")
    print(f"function: MODE edges at {1e9 * rising[0]:.1f} ns and {1e9 * falling[0]:.1f} ns, {RANGE_NAMES[name]}")

for change, times in changes.items():
    for name, seconds in times.items():
        post.report(f"{change}_{name}_ns", 1e9 * seconds)
    post.report(f"{change}_ns", 1e9 * figures.worst(times, lowest=False)[1])

# ----------------------------------------------------------------------------
# device voltages and junctions
# ----------------------------------------------------------------------------
maxima, forward = {}, {}
for name in RANGES:
    try:
        maxima[name] = voltages.device_maxima(devices, extremes[name])
        forward[name] = voltages.forward_biases(devices, extremes[name])
    except voltages.NetlistError as error:
        fail(error)

with (folder / "function_devices.csv").open("w") as table:
    table.write("range,device,model,volts,terminals,forward_volts,junction\n")
    for name in RANGES:
        for device in devices:
            volts, terminals = maxima[name][device.name]
            bias, terminal = forward[name][device.name]
            table.write(f"{name},{device.name},{device.model},{volts:.4f},{terminals},"
                        f"{bias:.4f},{voltages.junction_label(device.model, terminal)}\n")

stress = sorted(((volts, name, device, terminals) for name in RANGES
                 for device, (volts, terminals) in maxima[name].items()), reverse=True)
for volts, name, device, terminals in stress[:LISTED]:
    print(f"function: {volts:.4f} V {terminals} on {device}, {RANGE_NAMES[name]}")
volts, name, device, terminals = stress[0]
print(f"function: highest {volts:.4f} V across {terminals} of {device}, {RANGE_NAMES[name]}")
for name in RANGES:
    post.report(f"max_volts_{name}", voltages.worst_device(maxima[name])[1])
post.report("max_volts", volts)

junctions = sorted(((bias, name, device, terminal) for name in RANGES
                    for device, (bias, terminal) in forward[name].items() if terminal != "-"), reverse=True)
for bias, name, device, terminal in junctions[:LISTED]:
    print(f"function: junction of {device} ({junction_nets(device, terminal)}): "
          f"{voltages.forward_text(bias, models[device], terminal)}, {RANGE_NAMES[name]}")
for name in RANGES:
    count = sum(1 for bias, terminal in forward[name].values() if terminal != "-" and bias <= 0.0)
    print(f"function: {count} of {len(devices)} transistors reverse only, {RANGE_NAMES[name]}")
if not junctions:
    fail("no transistor has a drain or source off its body, so no junction was read")

# A junction that never comes forward reads 0, because a negative figure would meet the row's
# lone maximum by its sign alone.
bias, name, device, terminal = junctions[0]
print(f"function: largest junction bias of {device} ({junction_nets(device, terminal)}): "
      f"{voltages.forward_text(bias, models[device], terminal)}, {RANGE_NAMES[name]}")
for range_name in RANGES:
    post.report(f"max_forward_volts_{range_name}",
                max(0.0, max(value for value, _ in forward[range_name].values())))
post.report("max_forward_volts", max(0.0, bias))
post.report("transistors", float(len(devices)))
post.report("terminal_pairs", float(len(pairs)))
