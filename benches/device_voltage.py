# ----------------------------------------------------------------------------
# device_voltage.py  Largest voltage across any two transistor terminals
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

from kudam import command, post, voltages

STIMULUS = Path("benches/device_voltage.sp")
LISTED = 8


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumkg])?s?", word.lower())
    if not match:
        sys.exit(f"device_voltage: {word!r} is not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# --- deck from the simulated netlists -----------------------------------------
try:
    header = command.given_file("SIGNOFF_HEADER")
    netlist = command.given_file("SIGNOFF_NETLIST")
except command.CommandError as error:
    sys.exit(f"device_voltage: {error}")
folder = post.folder()

try:
    netlist_lines = voltages.logical_lines(netlist.read_text())
    cells = set(voltages.subcircuits(netlist_lines)[0])
    title, _, body = voltages.expand(STIMULUS, cells).partition("\n")
    devices = voltages.transistors(netlist_lines + voltages.logical_lines(body))
except voltages.NetlistError as error:
    sys.exit(f"device_voltage: {error}")
pairs = voltages.terminal_pairs(devices)

control = re.search(r"^\.control\n(.*?)^\.endc\n", body, re.MULTILINE | re.DOTALL)
stop = re.search(r"^\s*tran\s+\S+\s+(\S+)", control.group(1) if control else "", re.MULTILINE)
if not stop:
    sys.exit(f"device_voltage: {STIMULUS} has no control block with a tran line")
commands = [*voltages.save_lines(pairs), control.group(1).rstrip("\n"),
            "let run_end = vecmax(time)", "echo run_end $&run_end", *voltages.reduction_lines(pairs)]
body = body[:control.start(1)] + "\n".join(commands) + "\n" + body[control.end(1):]

deck = folder / "device_voltage.cir"
deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}\n")

# --- simulation ----------------------------------------------------------------
try:
    text = command.run_ngspice(deck)
except command.CommandError as error:
    sys.exit(f"device_voltage: {error}")
ends = re.findall(r"^run_end\s+(\S+)\s*$", text, re.MULTILINE)
if len(ends) != 1 or float(ends[0]) < 0.999 * spice_number(stop.group(1)):
    sys.exit(f"device_voltage: the transient did not reach {stop.group(1)}")

# --- figures ------------------------------------------------------------------
try:
    extremes = voltages.read_extremes(text, pairs)
except voltages.NetlistError as error:
    sys.exit(f"device_voltage: {error}")
maxima = voltages.device_maxima(devices, extremes)
name, volts, terminals = voltages.worst_device(maxima)

with (folder / "device_voltage.csv").open("w") as table:
    table.write("device,model,volts,terminals\n")
    for device in devices:
        table.write(f"{device.name},{device.model},{maxima[device.name][0]:.4f},{maxima[device.name][1]}\n")

ranked = sorted(maxima, key=lambda key: maxima[key][0], reverse=True)
for device in ranked[:LISTED]:
    print(f"device_voltage: {maxima[device][0]:.4f} V {maxima[device][1]} on {device}")
print(f"device_voltage: highest {volts:.4f} V across {terminals} of {name}")
post.report("max_volts", volts)
post.report("transistors", float(len(devices)))
post.report("terminal_pairs", float(len(pairs)))
