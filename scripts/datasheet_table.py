# ----------------------------------------------------------------------------
# datasheet_table.py  Results table of a sign-off run for the documents
# ----------------------------------------------------------------------------
import argparse
import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/kudam.toml", "signoff/kudam_core.toml", "signoff/kudam_ifbuf.toml")
SCRIPT = "scripts/datasheet_table.py"

RST_BEGIN = ".. results table written by scripts/datasheet_table.py"
RST_END = ".. end of the results table written by scripts/datasheet_table.py"
MD_BEGIN = "<!-- results table written by scripts/datasheet_table.py -->"
MD_END = "<!-- end of the results table written by scripts/datasheet_table.py -->"

ROW_LABELS = {
    "rx_gain":             "Down-conversion gain, high-gain range",
    "tx_gain":             "Up-conversion gain",
    "tx_gain_hl":          "Up-conversion gain, high-linearity range",
    "tx_balun_balance":    "Baseband balun output balance",
    "rx_gain_step":        "Receive gain step",
    "rx_ip1db":            "Input 1 dB point, high-linearity range",
    "rx_supply_rejection": "Supply rejection",
    "lo_rf_isolation":     "LO-to-RF isolation",
    "supply_power":        "Supply power, worst setting",
    "rx_noise_figure":     "Noise figure estimate",
    "function_typ":        "Whole circuit across MODE edges, typical",
    "function":            "Whole circuit across MODE edges",
    "if_buffer_stability": "IF buffer peaking",
    "if_buffer_startup":   "Start-up settling",
    "device_voltage":      "Largest device voltage",
    "junction_forward":    "Largest junction forward bias",
    "startup_device_voltage": "Largest device voltage through start-up",
    "startup_junction_forward": "Largest junction forward bias through start-up",
    "model_agreement":     "Model against transistors, receive gain",
    "model_tx_compression": "Model against transistors, transmit 1 dB point",
    "model_rx_compression": "Model against transistors, receive 1 dB point, high-linearity range",
    "tx_ip1db":            "Transmit input 1 dB point, transistors",
    "tx_ip1db_hl":         "Transmit input 1 dB point, high-linearity range, transistors",
    "core_gain":           "Core gain, core alone",
    "ifbuf_gain":          "IF buffer gain, buffer alone",
}

# model figure: label, unit, worst direction, row whose limit it is read against
MODEL_FIGURES = {
    "rx_gain_hg_db":           ("Down-conversion gain, high-gain range",  "dB",  "lowest", "rx_gain"),
    "rx_gain_hl_db":           ("Down-conversion gain, high-linearity range", "dB", "lowest", None),
    "rx_step_db":              ("Receive gain step",                      "dB",  None,     "rx_gain_step"),
    "tx_gain_hg_db":           ("Up-conversion gain",                     "dB",  "lowest", "tx_gain"),
    "tx_gain_hl_db":           ("Up-conversion gain, high-linearity range", "dB", "lowest", "tx_gain_hl"),
    "rx_ip1db_hg_dbm":         ("Input 1 dB point, receive, high-gain range", "dBm", "lowest", None),
    "rx_ip1db_hl_dbm":         ("Input 1 dB point, receive, high-linearity range", "dBm", "lowest", "rx_ip1db"),
    "tx_ip1db_hg_dbm":         ("Input 1 dB point, transmit",             "dBm", "lowest", "tx_ip1db"),
    "tx_ip1db_hl_dbm":         ("Input 1 dB point, transmit, high-linearity range", "dBm", "lowest", "tx_ip1db_hl"),
    "rx_lo_isolation_1mv_db":  ("LO-to-RF isolation, receive, 1 mV quad offset", "dB", "lowest", None),
    "tx_lo_isolation_1pct_db": ("LO-to-RF isolation, transmit, 1 % pair offset", "dB", "lowest", None),
}

# printed by the model bench but not the model's own figures
MODEL_SKIPPED = {
    "transistor_rx_gain_hg_db": "the transistors' gain that model_agreement compares with",
    "rx_gain_error_db":         "the figure of the model_agreement row",
    "transistor_tx_ip1db_hg_dbm":     "the figure of the tx_ip1db row",
    "transistor_tx_ip1db_hl_dbm":     "the figure of the tx_ip1db_hl row",
    "transistor_tx_gain_small_hg_db": "the transistors' gain at -30 dBm that the transmit 1 dB point is read from",
    "transistor_tx_gain_small_hl_db": "the same in the high-linearity range",
    "transistor_tx_op1db_hg_dbm":     "the transistors' transmit output 1 dB point, given in the datasheet",
    "transistor_tx_op1db_hl_dbm":     "the same in the high-linearity range",
    "tx_ip1db_hg_error_db":           "one range of the model_tx_compression figure",
    "tx_ip1db_hl_error_db":           "one range of the model_tx_compression figure",
    "tx_ip1db_error_db":              "the figure of the model_tx_compression row",
}
REACHED = "_reached"
DIRECTION = "_direction"

BLOCK_NAMES = {
    "kudam_core":     "core",
    "kudam_ifbuf":    "IF buffer",
    "kudam_bbbalun":  "baseband balun",
    "kudam_bias":     "bias network",
    "kudam_balun_rf": "RF balun",
    "kudam_balun_lo": "LO balun",
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SCHEMATIC_NOTE = re.compile(r"^([\w, ]+): simulated from the SPICE netlist")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed)\b")


class ReportError(Exception):
    """A run's report, values or logs that can't be read as expected."""


# ----------------------------------------------------------------------------
# configuration
# ----------------------------------------------------------------------------

def load_config(path, root):
    """Rows, cells and name of a configuration, its included files first."""
    try:
        own = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None
    rows = []
    included = own.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += load_config(root / name, root)["rows"]
    rows += own.get("spec", [])
    cells = own.get("library", {}).get("cells", [])
    return {"name": own.get("name", path.stem), "path": path, "rows": rows, "cells": cells}


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    else:
        return ""
    return f"{text} {unit}".strip()


def number(value, unit):
    """A measured value with its unit, to the digits that its limit needs."""
    if value is None:
        return ""
    digits = {"V": 4, "ns": 0}.get(unit, 2)
    return f"{value:.{digits}f} {unit}".strip()


# ----------------------------------------------------------------------------
# run
# ----------------------------------------------------------------------------

def load_report(folder):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    try:
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = [str(note) for note in spec["notes"]]
        figures = {name: float(value) for name, value in report["figures"].items()}
        verdict = str(report["verdict"])
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{path}: no spec check, items, notes, figures or verdict ({error!r})") from None
    return {"items": items, "notes": notes, "figures": figures, "verdict": verdict}


def load_values(folder):
    """{row: [(where, value, unit, netlist)]} of spec/values.csv."""
    path = folder / "spec" / "values.csv"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    reader = csv.reader(lines)
    if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
        raise ReportError(f"{path}: the header is not row,where,value,unit,netlist")
    values = {}
    for line_number, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            raise ReportError(f"{path}: line {line_number} has {len(fields)} fields, not 5")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}: line {line_number} holds {text!r} for a value") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: line {line_number} holds a value that is not finite")
        values.setdefault(row, []).append((where, value, unit, netlist))
    return values


def load_model(folder):
    """{figure: [(where, value)]} printed by the model bench at each corner, or {} before it exists."""
    bench = folder / "spec" / "model"
    if not bench.is_dir():
        return {}
    found = {}
    for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
        log = next((corner / name for name in ("command.log", "post.log") if (corner / name).is_file()), None)
        if log is None:
            raise ReportError(f"{corner}: the model bench left no command.log or post.log")
        printed = 0
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise ReportError(f"{log}: {line.strip()!r} is not a figure") from None
            if not math.isfinite(value):
                raise ReportError(f"{log}: {match.group(1)} is not finite")
            found.setdefault(match.group(1), []).append((corner.name.replace("_sample_", " sample "), value))
            printed += 1
        if not printed:
            raise ReportError(f"{log}: no figure printed")
    return found


def schematic_cells(config, report):
    """Cells of the configuration that the run simulated from their schematics."""
    cells = set()
    for note in report["notes"]:
        match = SCHEMATIC_NOTE.match(note)
        if match:
            cells.update(name.strip() for name in match.group(1).split(","))
    unknown = cells - set(config["cells"])
    if unknown:
        raise ReportError(f"{config['name']}: the report names cells outside the library: {', '.join(sorted(unknown))}")
    return cells


def blocks(cells):
    names = [BLOCK_NAMES.get(cell, cell) for cell in cells]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def source_text(config, schematic):
    drawn = [cell for cell in config["cells"] if cell not in schematic]
    if not drawn:
        return "schematic"
    return f"{blocks(drawn)} extracted"


# ----------------------------------------------------------------------------
# rows
# ----------------------------------------------------------------------------

def place(where):
    return where.replace(" sample ", ", sample ")


def worst_of(row_name, values, figures):
    """The value that the report names as the row's figure, and where it was read."""
    key = f"spec.{row_name}"
    if key not in figures:
        raise ReportError(f"row {row_name} has values but no figure {key} in the report")
    figure = figures[key]
    where, value = min(((where, value) for where, value, *_ in values), key=lambda pair: abs(pair[1] - figure))
    if abs(value - figure) > 1e-6 + 1e-5 * abs(figure):
        raise ReportError(f"row {row_name}: the report's figure {figure} is none of its values")
    return value, place(where)


def is_model_figure(figure):
    """A figure of the model bench, or one of another bench that compares the model with it."""
    bench, _, name = figure.partition(".")
    return bench == "model" or name.startswith("model_")


def status_of(row, report):
    name = row["name"]
    item = report["items"].get(name)
    if row.get("stretch"):
        for note in report["notes"]:
            match = STRETCH_NOTE.match(note)
            if match and match.group(1) == name:
                return f"{match.group(2)}, stretch, gates nothing"
        if item is None:
            raise ReportError(f"stretch row {name} has no item or note in the report")
    if item is None:
        raise ReportError(f"row {name} has no item in the report")
    if item.get("status") == "pass":
        return "met"
    if item.get("pending"):
        return "pending"
    if item.get("status") == "fail":
        return "missed"
    return str(item.get("status", "unknown"))


def table_rows(config, report, values, model, main):
    schematic = schematic_cells(config, report)
    source = source_text(config, schematic)
    names = {row["name"] for row in config["rows"]}
    strays = sorted(set(values) - names)
    if strays:
        raise ReportError(f"{config['name']}: values.csv holds rows the configuration lacks: {', '.join(strays)}")

    rows = []
    for row in config["rows"]:
        name, unit = row["name"], row.get("unit", "")
        label = ROW_LABELS.get(name, row.get("about", name))
        if row.get("samples"):
            label += f", {row['samples']} samples"
        where_from = f"`{name}`" if main else f"`{name}`, `{shown(config['path'])}`"
        found = values.get(name, [])
        typical = next((value for where, value, *_ in found if where == "tt"), None)
        worst, where = (None, "")
        if found:
            worst, where = worst_of(name, found, report["figures"])
            if row.get("corners") == ["tt"]:
                worst, where = None, "tt only"
        is_model = is_model_figure(row.get("figure", ""))
        rows.append({
            "label": f"{label} ({where_from})",
            "limit": limit_text(row),
            "typical": number(typical, unit),
            "worst": number(worst, unit),
            "where": where,
            "source": ("model, against " + source) if is_model and found else (source if found else ""),
            "status": status_of(row, report),
        })

    limits = {row["name"]: row for row in config["rows"]}
    for figure, readings in model.items():
        if any(row.get("figure") == f"model.{figure}" for row in config["rows"]):
            continue
        if figure in MODEL_SKIPPED or figure.endswith((REACHED, DIRECTION)):
            continue
        if figure not in MODEL_FIGURES:
            raise ReportError(f"the model bench printed {figure}, which the table has no label for")
        label, unit, direction, related = MODEL_FIGURES[figure]
        flags = model.get(figure.removesuffix("_dbm") + REACHED, [])
        if any(value == 0.0 for _, value in flags):
            label += ", a bound where not reached"
        moves = model.get(figure.removesuffix("_dbm") + DIRECTION, [])
        if any(value > 0 for _, value in moves):
            label += ", an expansion at " + ", ".join(place(where) for where, value in moves if value > 0)
        typical = next((value for where, value in readings if where == "tt"), None)
        worst, where = None, ""
        if direction:
            pick = min if direction == "lowest" else max
            where, worst = pick(readings, key=lambda pair: pair[1])
        rows.append({
            "label": f"{label}, model (`model.{figure}`)",
            "limit": limit_text(limits[related]) if related in limits else "",
            "typical": number(typical, unit),
            "worst": number(worst, unit),
            "where": place(where),
            "source": "model",
            "status": "model figure, not judged",
        })
    return rows, schematic


# ----------------------------------------------------------------------------
# text
# ----------------------------------------------------------------------------

HEADER = ("Row", "Limit", "tt", "Worst", "Where", "Source", "Status")


def preamble(run, configs, verdicts, schematic):
    files = [f"``{shown(config['path'])}``" for config in configs]
    ended = ", ".join(f"SIGNOFF {verdict} on {name}" for name, verdict in zip(files, verdicts))
    lines = [f"The table below is generated by ``{SCRIPT}`` from the {run} ({ended}).",
             "The tt column is the typical corner and Worst the worst of the corners, or of the fixed-seed samples "
             "for a row with mismatch, which has no single typical figure."]
    main = configs[0]
    if schematic and set(main["cells"]) - schematic:
        lines.append(f"In the rows of {files[0]} the {blocks([c for c in main['cells'] if c not in schematic])} "
                     f"are simulated from their extracted layouts and the {blocks([c for c in main['cells'] if c in schematic])} "
                     "from their schematics. signoff's own tables label such a mixed run as schematic.")
    lines.append("Rows whose source is the model are figures of the Python model, not of transistors.")
    return " ".join(lines)


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def rst(rows, text):
    lines = [RST_BEGIN, "", textwrap.fill(text, 116, break_on_hyphens=False), "", ".. list-table::", "   :header-rows: 1",
             "   :widths: 30 12 10 10 12 14 12", ""]
    for cells in [HEADER] + [tuple(row[key] for key in ("label", "limit", "typical", "worst", "where", "source", "status"))
                             for row in rows]:
        lines.append(f"   * - {cells[0].replace('`', '``')}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    lines += ["", RST_END]
    return "\n".join(lines)


def markdown(rows, text):
    lines = [MD_BEGIN, "", textwrap.fill(text.replace("``", "`"), 116, break_on_hyphens=False), "", "| " + " | ".join(HEADER) + " |",
             "|" + "---|" * len(HEADER)]
    for row in rows:
        cells = [row[key] for key in ("label", "limit", "typical", "worst", "where", "source", "status")]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", MD_END]
    return "\n".join(lines)


def replace_between(path, begin, end, block):
    text = path.read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ReportError(f"{path}: needs one pair of markers {begin!r} and {end!r}")
    before, rest = text.split(begin, 1)
    path.write_text(before + block + rest.split(end, 1)[1])


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------

def build(results, config_paths, run, root=ROOT):
    configs = [load_config(Path(path) if Path(path).is_absolute() else root / path, root) for path in config_paths]
    rows, verdicts, schematic = [], [], set()
    for index, config in enumerate(configs):
        folder = results / config["name"]
        report = load_report(folder)
        values = load_values(folder)
        model = load_model(folder) if index == 0 else {}
        found, cells = table_rows(config, report, values, model, main=index == 0)
        rows += found
        verdicts.append(report["verdict"])
        if index == 0:
            schematic = cells
    return rows, preamble(run, configs, verdicts, schematic)


def main():
    parser = argparse.ArgumentParser(description="Write the results table of a sign-off run into the documents.")
    parser.add_argument("--run", required=True, help='the run named in the text, e.g. "CI run of commit 18a9b01"')
    parser.add_argument("--results", default="build/signoff", help="the run's build/signoff folder")
    parser.add_argument("--config", action="append", help="configurations, the main one first")
    parser.add_argument("--rst", default="doc/datasheet.rst")
    parser.add_argument("--markdown", default="README.md")
    parser.add_argument("--print", action="store_true", help="print the tables and write nothing")
    arguments = parser.parse_args()

    try:
        rows, text = build(Path(arguments.results), arguments.config or CONFIGS, arguments.run)
        if arguments.print:
            print(rst(rows, text))
            print(markdown(rows, text))
            return
        replace_between(Path(arguments.rst), RST_BEGIN, RST_END, rst(rows, text))
        replace_between(Path(arguments.markdown), MD_BEGIN, MD_END, markdown(rows, text))
    except ReportError as error:
        sys.exit(f"datasheet_table: {error}")
    print(f"datasheet_table: {len(rows)} rows written to {arguments.rst} and {arguments.markdown}")


if __name__ == "__main__":
    main()
