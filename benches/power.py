# ----------------------------------------------------------------------------
# power.py  Settled supply power, worst of four settings
# ----------------------------------------------------------------------------
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kudam import command, figures, post, voltages

STIMULUS = Path("benches/power.sp")
SETTINGS = {"rx_hg": (0, 0), "rx_hl": (0, 1), "tx_hg": (1, 0), "tx_hl": (1, 1)}
START, STOP = 1.0e-6, 1.5e-6

# ngspice saves from its first step at or after the start, so the runs may begin one step late
STEP = 20e-12


def fail(message):
    sys.exit(f"power: {message}")


# ----------------------------------------------------------------------------
# one deck a setting
# ----------------------------------------------------------------------------
try:
    header = command.given_file("SIGNOFF_HEADER")
    netlist = command.given_file("SIGNOFF_NETLIST")
    cells = set(voltages.subcircuits(voltages.logical_lines(netlist.read_text()))[0])
    title, _, body = voltages.expand(STIMULUS, cells).partition("\n")
except (command.CommandError, voltages.NetlistError) as error:
    fail(error)
folder = post.folder()

control = re.search(r"^\.control\n(.*?)^\.endc\n", body, re.MULTILINE | re.DOTALL)
if not control or "power.txt" not in control.group(1):
    fail(f"{STIMULUS} needs a control block that writes power.txt")


def setting_deck(setting, mode, level):
    # reset drops every save before it, so the parameters are set ahead of the stimulus's saves
    steps = [f"alterparam mode_level={mode}", f"alterparam range_level={level}", "reset",
             control.group(1).replace("power.txt", f"power_{setting}.txt").rstrip("\n")]
    text = body[:control.start(1)] + "\n".join(steps) + "\n" + body[control.end(1):]
    deck = folder / f"power_{setting}.cir"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{text}\n")
    return deck


# ----------------------------------------------------------------------------
# simulation, the four settings side by side
# ----------------------------------------------------------------------------
decks = {setting: setting_deck(setting, *levels) for setting, levels in SETTINGS.items()}
with ThreadPoolExecutor(max_workers=len(decks)) as pool:
    runs = {setting: pool.submit(command.run_ngspice, deck) for setting, deck in decks.items()}
for setting in SETTINGS:
    try:
        runs[setting].result()
    except command.CommandError as error:
        fail(f"{setting}: {error}")

# ----------------------------------------------------------------------------
# settled means
# ----------------------------------------------------------------------------
volts = post.supply_volts()
found = {}
for setting in SETTINGS:
    wave = post.wave(f"power_{setting}.txt", ["i(vsupply)"])
    if wave["time"][0] > START + STEP or wave["time"][-1] < STOP - STEP:
        fail(f"the {setting} run covers {wave['time'][0]:.4g} to {wave['time'][-1]:.4g} s, "
             f"not {START:.4g} to {STOP:.4g} s")
    inside = (wave["time"] >= START) & (wave["time"] <= STOP)
    times, current = wave["time"][inside], -wave["i(vsupply)"][inside]
    found[setting] = 1e3 * volts * np.trapezoid(current, times) / (times[-1] - times[0])
    post.report(f"power_{setting}_mw", found[setting])

setting, worst = figures.worst(found, lowest=False)
print(f"power: worst setting {setting}, mean from {1e9 * START:.0f} to {1e9 * STOP:.0f} ns")
post.report("power_mw", worst)
