# ----------------------------------------------------------------------------
# noise_share.py  Output noise at the IF, device by device
# ----------------------------------------------------------------------------
# Reruns the frozen-LO .noise of a finished noise bench and prints each
# device's share of the output noise power at 10 MHz, grouped by function.
# Usage: noise_share.py build/signoff/kudam.sim.noise/spec/noise/tt
import re
import subprocess
import sys
from pathlib import Path

IF_HZ = 10e6

GROUPS = (
    ("pair b",                 r"xcore\.xb[pn]\d*$"),
    ("bleed switches",         r"xcore\.xrb[pn][pn]$"),
    ("pair b gate network",    r"xcore\.x(rb[pn]|sm[pn]|rm[pn]|itb\w*|iblo\d)$"),
    ("pair b bias",            r"xcore\.x(bl|txa)$"),
    ("pair a",                 r"xcore\.xa[pn]\d*$"),
    ("receive diode switches", r"xcore\.xtg\w+$"),
    ("quad",                   r"xcore\.xq\d$"),
    ("IF buffer",              r"^xdut\.xifb\."),
    ("bench source and loads", r"^bench "),
)

CONTROL = """.control
alterparam lo_running=0
alterparam frozen=1
reset
noise v(ifp_load, ifn_load) vrfin lin 3 9meg 11meg 1
setplot noise1
set filetype=ascii
write noise_share.raw
.endc
"""


def read_ascii_raw(path):
    lines = Path(path).read_text().splitlines()
    try:
        start = lines.index("Variables:")
        values = lines.index("Values:")
    except ValueError:
        raise ValueError(f"{path} is not an ASCII raw file")
    names = [line.split()[1] for line in lines[start + 1:values]]
    numbers = " ".join(lines[values + 1:]).split()
    count = len(names)
    if not names or len(numbers) % (count + 1):
        raise ValueError(f"a short point in {path}")
    points = []
    for position in range(0, len(numbers), count + 1):
        points.append([float(value) for value in numbers[position + 1:position + 1 + count]])
    return names, points


def device_powers(row):
    """Output noise power of each instance (xdut.block.device), from generator totals only."""
    devices = {}
    for name, value in row.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        if re.search(r"(_1overf|_thermal|\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs))$", name):
            continue
        parts = name[len("onoise."):].split(".")
        instance = ".".join(parts[1:4]) if parts[1:2] == ["xdut"] else "bench " + parts[-1]
        devices[instance] = devices.get(instance, 0.0) + value ** 2
    return devices


def group_powers(devices):
    grouped = {label: 0.0 for label, _ in GROUPS}
    grouped["others"] = 0.0
    for device, power in devices.items():
        for label, pattern in GROUPS:
            if re.search(pattern, device):
                grouped[label] += power
                break
        else:
            grouped["others"] += power
    return grouped


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: noise_share.py RUN_FOLDER")
    folder = Path(sys.argv[1])
    deck = (folder / "run.sp").read_text()
    if ".control" not in deck:
        sys.exit(f"noise_share: {folder}/run.sp has no control block")
    head, rest = deck.split(".control", 1)
    tail = rest.split(".endc", 1)[1]
    (folder / "noise_share.sp").write_text(head + CONTROL + tail)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "noise_share.sp"], cwd=folder,
                         capture_output=True, text=True)
    if run.returncode != 0 or not (folder / "noise_share.raw").exists():
        sys.exit(f"noise_share: ngspice failed\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")

    try:
        names, points = read_ascii_raw(folder / "noise_share.raw")
    except (OSError, ValueError) as error:
        sys.exit(f"noise_share: {error}")
    frequencies = [row[0] for row in points]
    point = min(range(len(points)), key=lambda k: abs(frequencies[k] - IF_HZ))
    row = dict(zip(names, points[point]))
    total = row["onoise_spectrum"] ** 2
    devices = device_powers(row)
    accounted = sum(devices.values())
    if abs(accounted / total - 1) > 0.02:
        sys.exit(f"noise_share: the devices add up to {100 * accounted / total:.1f} % of the output noise")

    print(f"run            {folder}")
    print(f"frequency      {frequencies[point] / 1e6:.1f} MHz")
    print(f"output noise   {row['onoise_spectrum'] * 1e9:.2f} nV/rtHz")
    print(f"devices sum    {100 * accounted / total:.1f} % of the total")
    print()
    grouped = group_powers(devices)
    print(f"{'group':26s} {'share':>7s}")
    for label, power in grouped.items():
        print(f"{label:26s} {100 * power / total:6.1f} %")
    print()
    print(f"{'device':60s} {'share':>7s}")
    for device, power in sorted(devices.items(), key=lambda item: -item[1])[:15]:
        print(f"{device:60s} {100 * power / total:6.1f} %")


if __name__ == "__main__":
    main()
