# ----------------------------------------------------------------------------
# plots.py  Datasheet curves from records and a sign-off run
# ----------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SIZE = (6.4, 4.0)
DPI = 100

RANGES = {"hg": "high gain", "hl": "high linearity"}
COMPRESSION_LINE = re.compile(r"^rx_compression: ([+-]?\d+(?:\.\d*)?) dBm\s+gain moved ([+-]?\d+(?:\.\d*)?) dB\b")
TRANSMIT_LINE = re.compile(r"^transistors: transmit (\w+) ([+-]?\d+(?:\.\d*)?) dBm out ([+-]?\d+(?:\.\d*)?) dBm "
                           r"gain moved ([+-]?\d+(?:\.\d*)?) dB\s*$")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class Missing(Exception):
    """An input file that does not exist yet."""


class Unreadable(Exception):
    """An input file that exists but can't be read as expected."""


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------

def record(path, columns):
    """Comments as {key: value} and {column: array} of a record written by the model."""
    if not path.is_file():
        raise Missing(str(path))
    comments, rows, header = {}, [], None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("#"):
            if header is None and ":" in line:
                key, value = line[1:].split(":", 1)
                comments[key.strip().lower()] = value.strip()
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            header = fields
            if header != list(columns):
                raise Unreadable(f"{path}: columns {','.join(header)}, expected {','.join(columns)}")
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise Unreadable(f"{path}: line {number} is not numeric: {line[:60]!r}") from None
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise Unreadable(f"{path}: line {number} has {len(values)} fields or a value that is not finite")
        rows.append(values)
    if header is None or len(rows) < 2:
        raise Unreadable(f"{path}: fewer than two rows of data")
    table = np.array(rows)
    return comments, {name: table[:, index] for index, name in enumerate(columns)}


def log_lines(path):
    if not path.is_file():
        raise Missing(str(path))
    return path.read_text(errors="replace").splitlines()


def receive_points(spec, corner):
    """RF power and gain of each point of the compression bench, high-linearity range."""
    path = spec / "rx_compression" / corner / "command.log"
    lines = log_lines(path)
    moves, small = [], None
    for line in lines:
        match = COMPRESSION_LINE.match(line)
        if match:
            moves.append((float(match.group(1)), float(match.group(2))))
        elif line.startswith("rx_compression:"):
            raise Unreadable(f"{path}: unparsed line {line[:60]!r}")
        figure = FIGURE_LINE.match(line)
        if figure and figure.group(1) == "gain_small_db":
            small = float(figure.group(2))
    if small is None or len(moves) < 2:
        raise Unreadable(f"{path}: no gain_small_db or fewer than two points")
    return np.array([power for power, _ in moves]), np.array([small + move for _, move in moves])


def transmit_points(spec, corner):
    """{range: (baseband powers, output powers)} of the transistor sweep of the model bench."""
    path = spec / "model" / corner / "command.log"
    found = {}
    for line in log_lines(path):
        if not line.startswith("transistors: transmit "):
            continue
        match = TRANSMIT_LINE.match(line)
        if not match:
            raise Unreadable(f"{path}: unparsed line {line[:60]!r}")
        found.setdefault(match.group(1), []).append((float(match.group(2)), float(match.group(3))))
    if not found:
        raise Unreadable(f"{path}: no transistor transmit points")
    return {name: (np.array([p for p, _ in points]), np.array([o for _, o in points])) for name, points in found.items()}


def loop_response(spec):
    """{corner: (frequencies, gain in dB)} of the IF buffer's closed-loop bench."""
    folder = spec / "ifbuf_loop"
    corners = sorted(path.name for path in folder.glob("*") if (path / "ifbuf_loop.txt").is_file()) if folder.is_dir() else []
    if "tt" not in corners:
        raise Missing(str(folder / "tt" / "ifbuf_loop.txt"))
    found = {}
    for corner in sorted(corners, key=lambda name: (name != "tt", name)):
        path = folder / corner / "ifbuf_loop.txt"
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
        if not lines or lines[0] != ["frequency", "buffer"]:
            raise Unreadable(f"{path}: the header is not 'frequency buffer'")
        try:
            table = np.array([[float(word) for word in words] for words in lines[1:]])
        except ValueError:
            raise Unreadable(f"{path}: a line is not numeric") from None
        if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2 or np.any(table[:, 1] <= 0):
            raise Unreadable(f"{path}: not a table of positive magnitudes")
        found[corner] = (table[:, 0], 20 * np.log10(table[:, 1]))
    return found


def require(*paths):
    """Every input of a plot that is missing, named at once."""
    absent = [str(path) for path in paths if not path.exists()]
    if absent:
        raise Missing(", ".join(absent))


def corner_of(comments, path):
    if "corner" not in comments:
        raise Unreadable(f"{path}: no '# corner:' comment names the corner of the record")
    return comments["corner"]


# ----------------------------------------------------------------------------
# plots
# ----------------------------------------------------------------------------

def figure(title, xlabel, ylabel, note):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=11)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, color="#dddddd", linewidth=0.6)
    fig.text(0.99, 0.01, note, fontsize=7, color="#555555", ha="right", va="bottom")
    return fig, axes


def save(fig, axes, path):
    axes.legend(fontsize=8, frameon=False)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    return path


def model_note(comments):
    made = comments.get("parameters") or comments.get("generator", "generator not named")
    return f"model: {made}, {comments.get('corner', 'corner not named')}"


def plot_loop(spec, run, out):
    curves = loop_response(spec)
    fig, axes = figure("IF buffer closed-loop response, X to the 50 ohm loads", "Frequency (Hz)", "Gain (dB)",
                       f"ifbuf_loop bench, {run}")
    for corner, (frequencies, gain) in curves.items():
        axes.semilogx(frequencies, gain, label=corner, linewidth=1.4 if corner == "tt" else 1.0)
    axes.axvline(10e6, color="#888888", linewidth=0.8, linestyle=":")
    return save(fig, axes, out / "ifbuf_response.png")


def plot_receive(spec, run, records, out):
    path = records / "rx_gain_vs_rf_power.csv"
    require(path, spec / "rx_compression")
    comments, table = record(path, ("rf_dbm", "gain_hg_db", "gain_hl_db"))
    corner = corner_of(comments, path)
    powers, gains = receive_points(spec, corner)
    fig, axes = figure("Receive gain against RF power", "RF power available (dBm)", "Conversion gain (dB)",
                       f"{model_note(comments)}; transistors: rx_compression bench, {run}")
    axes.plot(table["rf_dbm"], table["gain_hg_db"], label="model, high gain")
    axes.plot(table["rf_dbm"], table["gain_hl_db"], label="model, high linearity")
    axes.plot(powers, gains, "o", color="C1", label=f"transistors, high linearity, {corner}")
    return save(fig, axes, out / "rx_gain_vs_rf_power.png")


def plot_transmit(spec, run, records, out):
    path = records / "tx_out_vs_bb_power.csv"
    require(path, spec / "model")
    comments, table = record(path, ("bb_dbm", "out_hg_dbm", "out_hl_dbm"))
    corner = corner_of(comments, path)
    points = transmit_points(spec, corner)
    fig, axes = figure("Transmit output power against baseband power", "Baseband power available (dBm)",
                       "RF output power, upper sideband (dBm)",
                       f"{model_note(comments)}; transistors: model bench, {run}")
    axes.plot(table["bb_dbm"], table["out_hg_dbm"], color="C0", label="model, high gain")
    axes.plot(table["bb_dbm"], table["out_hl_dbm"], color="C1", label="model, high linearity")
    for index, (name, (powers, outputs)) in enumerate(sorted(points.items())):
        axes.plot(powers, outputs, "o", color=f"C{index}", label=f"transistors, {RANGES.get(name, name)}, {corner}")
    return save(fig, axes, out / "tx_out_vs_bb_power.png")


def plot_lo_power(records, out):
    path = records / "gain_vs_lo_power.csv"
    comments, table = record(path, ("lo_dbm", "gain_hg_db", "gain_hl_db"))
    fig, axes = figure("Receive gain against LO power", "LO power available (dBm)", "Conversion gain (dB)",
                       model_note(comments))
    axes.plot(table["lo_dbm"], table["gain_hg_db"], label="model, high gain")
    axes.plot(table["lo_dbm"], table["gain_hl_db"], label="model, high linearity")
    return save(fig, axes, out / "gain_vs_lo_power.png")


def plot_feedthrough(records, out):
    path = records / "lo_feedthrough_vs_offset.csv"
    comments, table = record(path, ("quad_offset_mv", "rx_isolation_db", "pair_offset_pct", "tx_isolation_db"))
    fig, axes = figure("LO-to-RF isolation against offset", "Offset: quad (mV), pair (%)", "Isolation (dB)",
                       model_note(comments))
    axes.semilogx(table["quad_offset_mv"], table["rx_isolation_db"], label="model, receive, quad offset in mV")
    axes.semilogx(table["pair_offset_pct"], table["tx_isolation_db"], label="model, transmit, pair offset in %")
    return save(fig, axes, out / "lo_feedthrough_vs_offset.png")


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves that their inputs allow.")
    parser.add_argument("--results", default="build/signoff/kudam", help="a run's folder of signoff/kudam.toml")
    parser.add_argument("--records", default="doc/records")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--run", required=True, help='the run named on the plots, e.g. "CI run of commit 18a9b01"')
    options = parser.parse_args(arguments)
    spec, records, out, run = Path(options.results) / "spec", Path(options.records), Path(options.out), options.run

    plots = (
        ("ifbuf_response", lambda: plot_loop(spec, run, out)),
        ("rx_gain_vs_rf_power", lambda: plot_receive(spec, run, records, out)),
        ("tx_out_vs_bb_power", lambda: plot_transmit(spec, run, records, out)),
        ("gain_vs_lo_power", lambda: plot_lo_power(records, out)),
        ("lo_feedthrough_vs_offset", lambda: plot_feedthrough(records, out)),
    )
    problems = []
    for name, draw in plots:
        try:
            print(f"plots: {name}: wrote {draw()}")
        except Missing as missing:
            problems.append(f"{name}: missing {missing}")
        except Unreadable as unreadable:
            problems.append(f"{name}: unreadable {unreadable}")
    for problem in problems:
        print(f"plots: {problem}", file=sys.stderr)
    if problems:
        sys.exit(f"plots: {len(problems)} of {len(plots)} plots not made")


if __name__ == "__main__":
    main()
