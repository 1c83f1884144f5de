# ----------------------------------------------------------------------------
# function.py  Mode sequence in both ranges: gain, voltages, junctions
# ----------------------------------------------------------------------------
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


# ----------------------------------------------------------------------------
# decks from the simulated netlists
# ----------------------------------------------------------------------------
try:
    stimulus = command.read_stimulus(STIMULUS)
except command.CommandError as error:
    fail(error)
folder = post.folder()


def range_deck(name, level):
    """The stimulus with RANGE set, the terminal nets saved and their extremes printed."""
    steps = [line.replace("function.txt", f"function_{name}.txt") for line in stimulus.steps]
    steps[stimulus.tran:stimulus.tran] = voltages.save_lines(stimulus.pairs)

    # reset drops every save before it, so RANGE is set ahead of the stimulus's own saves
    steps[0:0] = [f"alterparam range_level={level}", "reset"]
    steps += ["let run_end = vecmax(time)", "echo run_end $&run_end", *voltages.reduction_lines(stimulus.pairs)]
    return stimulus.deck(folder / f"function_{name}.cir", steps)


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
        command.check_run_end(text, stimulus.stop)
        extremes[name] = voltages.read_extremes(text, stimulus.pairs)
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
try:
    lines, stress, table = voltages.stress_report(stimulus.devices, extremes, RANGE_NAMES, LISTED)
except voltages.NetlistError as error:
    fail(error)
(folder / "function_devices.csv").write_text("\n".join(table) + "\n")
for line in lines:
    print(f"function: {line}")
for name, value in stress.items():
    post.report(name, value)
post.report("transistors", float(len(stimulus.devices)))
post.report("terminal_pairs", float(len(stimulus.pairs)))
