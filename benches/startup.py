# ----------------------------------------------------------------------------
# startup.py  Settling after the supply ramp in both modes
# ----------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kudam import command, figures, post, voltages

STIMULUS = Path("benches/startup.sp")
MODES = {"rx": 0, "tx": 1}
MODE_NAMES = {"rx": "receive", "tx": "transmit"}
TOLERANCE = 0.01
LISTED = 8
FILES = ("startup_op.txt", "startup.txt", "startup_lines.txt")

# each settle line and the edge that releases its bypasses
RELEASES = {"v(xdut.precharge_b)": (True, "the balun's precharge"),
            "v(xdut.settle)": (False, "pair a's gate holds and pair b's middle-node holds"),
            "v(xdut.buffer_settle)": (False, "the buffer's PMOS gate holds"),
            "v(xdut.diode)": (False, "the buffer's diode switches")}


def fail(message):
    sys.exit(f"startup: {message}")


# ----------------------------------------------------------------------------
# one deck a mode
# ----------------------------------------------------------------------------
try:
    stimulus = command.read_stimulus(STIMULUS)
except command.CommandError as error:
    fail(error)
folder = post.folder()


def mode_deck(mode, level):
    """The stimulus in one mode, the terminal nets saved and their extremes printed."""
    steps = list(stimulus.steps)
    for name in FILES:
        steps = [line.replace(name, name.replace("startup", f"startup_{mode}")) for line in steps]
    steps[stimulus.tran:stimulus.tran] = voltages.save_lines(stimulus.pairs)
    steps[0:0] = [f"alterparam mode_level={level}", "reset"]
    steps += ["let run_end = vecmax(time)", "echo run_end $&run_end", *voltages.reduction_lines(stimulus.pairs)]
    return stimulus.deck(folder / f"startup_{mode}.cir", steps)


# ----------------------------------------------------------------------------
# simulation, both modes side by side
# ----------------------------------------------------------------------------
vdd = post.supply_volts()
decks = {mode: mode_deck(mode, level) for mode, level in MODES.items()}
with ThreadPoolExecutor(max_workers=len(decks)) as pool:
    runs = {mode: pool.submit(command.run_ngspice, deck) for mode, deck in decks.items()}
extremes = {}
for mode in MODES:
    try:
        text = runs[mode].result()
        command.check_run_end(text, stimulus.stop)
        extremes[mode] = voltages.read_extremes(text, stimulus.pairs)
    except (command.CommandError, voltages.NetlistError) as error:
        fail(f"{MODE_NAMES[mode]}: {error}")

# ----------------------------------------------------------------------------
# release times
# ----------------------------------------------------------------------------
for mode, words in MODE_NAMES.items():
    settle_lines = post.wave(f"startup_{mode}_lines.txt", list(RELEASES))
    for line, (rising, bypasses) in RELEASES.items():
        edges = figures.edge_times(settle_lines["time"], settle_lines[line], vdd / 2, rising)
        if edges:
            print(f"startup: {words}, {line} releases {bypasses} at {1e9 * edges[-1]:.1f} ns")
        elif (settle_lines[line][-1] > vdd / 2) == rising:
            print(f"startup: {words}, {line} leaves {bypasses} open through the run")
        else:
            print(f"startup: {words}, {line} holds {bypasses} through the run")

# ----------------------------------------------------------------------------
# settling
# ----------------------------------------------------------------------------
settles = {}
for mode, words in MODE_NAMES.items():

    # the operating point's table names the probes; its first column is ngspice's scale
    final = post.wave(f"startup_{mode}_op.txt", [], minimum_rows=1)
    nodes = list(final)[1:]
    if not nodes:
        fail(f"startup_{mode}_op.txt holds no probed node")
    ramp = post.wave(f"startup_{mode}.txt", nodes)

    latest, stuck = 0.0, []
    for node in nodes:
        time, settled = figures.settle_time(ramp["time"], ramp[node], final[node][0], TOLERANCE)
        latest = max(latest, time)
        if settled:
            print(f"startup: {words}, {node} settles at {1e9 * time:.1f} ns")
        else:
            stuck.append(node)

    # a node that never reaches its operating point gives the whole run as a lower bound
    for node in stuck:
        print(f"startup: {words}, {node} ends {ramp[node][-1]:.4f} V against {final[node][0]:.4f} V "
              "at the operating point")
    settles[mode] = 1e9 * latest
    post.report(f"settle_{mode}_ns", settles[mode])
    post.report(f"unsettled_{mode}_nodes", float(len(stuck)))
    post.report(f"probed_{mode}_nodes", float(len(nodes)))

mode, worst = figures.worst(settles, lowest=False)
print(f"startup: slowest in {MODE_NAMES[mode]}")
post.report("settle_ns", worst)

# ----------------------------------------------------------------------------
# device voltages and junctions
# ----------------------------------------------------------------------------
try:
    lines, stress, table = voltages.stress_report(stimulus.devices, extremes, MODE_NAMES, LISTED)
except voltages.NetlistError as error:
    fail(error)
(folder / "startup_devices.csv").write_text("\n".join(table) + "\n")
for line in lines:
    print(f"startup: {line}")
for name, value in stress.items():
    post.report(name, value)
post.report("transistors", float(len(stimulus.devices)))
