# ----------------------------------------------------------------------------
# voltages.py  Transistor terminal voltages and junction bias
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

TERMINALS = ("d", "g", "s", "b")
GROUNDS = {"0", "gnd"}
TRANSISTOR = re.compile(r"[np]fet")
OTHER_DEVICE = re.compile(r"(cap|res|ind|diode)")
MARK = "terminal_pair"
NETS_PER_SAVE = 16


class NetlistError(Exception):
    """A netlist, a deck or a simulation log that can't be read completely."""


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    nets: tuple


# --- netlist text -------------------------------------------------------------

def logical_lines(text):
    """Lines in lower case, continuations joined, comments and control blocks dropped."""
    lines, control = [], False
    for raw in text.splitlines():
        line = re.sub(r"(^|\s)[$;].*$", "", raw).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        if control:
            control = not line.startswith(".endc")
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation line with nothing to continue: {raw.strip()!r}")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(re.sub(r"\s*=\s*", "=", line))
    return lines


def subcircuits(lines):
    """Subcircuit definitions {name: (ports, body)} and the lines outside them."""
    found, top, stack = {}, [], []
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"a subcircuit with no name: {line!r}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            stack.append((words[1], ports, []))
        elif words[0] == ".ends":
            if not stack:
                raise NetlistError(f".ends with no open subcircuit: {line!r}")
            name, ports, body = stack.pop()
            found[name] = (ports, body)
        elif stack:
            stack[-1][2].append(line)
        else:
            top.append(line)
    if stack:
        raise NetlistError(f"subcircuit {stack[-1][0]} has no .ends")
    return found, top


def _positional(line):
    return [word for word in line.split() if "=" not in word]


def transistors(lines):
    """Every transistor under the top-level instances, with its drain, gate, source and bulk nets.

    Nets are named as ngspice names them (xdut.xifb.gnp), ground as 0. An instance of any
    other model than a subcircuit of the lines, a transistor, a passive device or a diode
    is refused, so that no device is left out unseen.
    """
    definitions, top = subcircuits(lines)
    found = []

    def resolve(node, prefix, ports):
        if node in ports:
            return ports[node]
        if node in GROUNDS:
            return "0"
        return prefix + node

    def walk(body, prefix, ports, depth):
        if depth > 20:
            raise NetlistError(f"subcircuits nest deeper than 20 levels under {prefix}")
        for line in body:
            letter = line[0]
            if letter not in "xm":
                continue
            words = _positional(line)
            if letter == "m":
                if len(words) < 6:
                    raise NetlistError(f"a MOS line with fewer than four nets: {line!r}")
                name, nodes, model = words[0], words[1:5], words[5]
            else:
                if len(words) < 3:
                    raise NetlistError(f"an instance with no nets: {line!r}")
                name, nodes, model = words[0], words[1:-1], words[-1]
            full = prefix + name
            nets = [resolve(node, prefix, ports) for node in nodes]

            if letter == "x" and model in definitions:
                inner, body_lines = definitions[model]
                if len(inner) != len(nets):
                    raise NetlistError(f"{full} gives {len(nets)} nets to {model}, which has {len(inner)} ports")
                walk(body_lines, full + ".", dict(zip(inner, nets)), depth + 1)
            elif letter == "m" or TRANSISTOR.search(model):
                if len(nets) != 4:
                    raise NetlistError(f"transistor {full} has {len(nets)} nets, not drain, gate, source and bulk")
                found.append(Transistor(full, model, tuple(nets)))
            elif not OTHER_DEVICE.search(model):
                raise NetlistError(f"{full}: {model} is not a subcircuit of the netlist, a transistor, a passive device or a diode")

    walk(top, "", {}, 0)
    if not found:
        raise NetlistError("the netlist holds no transistor")
    return found


# --- deck ----------------------------------------------------------------------

def expand(path, replaced):
    """A deck's text with its includes written out, less the files that define replaced cells."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    text = path.read_text()
    defined = {line.split()[1] for line in logical_lines(text) if line.startswith(".subckt ")}
    if defined and defined <= replaced:
        return ""
    if defined & replaced:
        raise NetlistError(f"{path} defines {sorted(defined & replaced)} of the netlist's cells beside others")

    out = []
    for raw in text.splitlines():
        words = raw.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise NetlistError(f"{path}: an include that names no single file: {raw!r}")
            out.append(expand(path.parent / words[1].strip("\"'"), replaced))
        else:
            out.append(raw)
    return "\n".join(out)


def terminal_pairs(devices):
    """Every pair of different nets that some transistor has across two of its terminals."""
    pairs = set()
    for device in devices:
        for first, second in combinations(device.nets, 2):
            if first != second:
                pairs.add(tuple(sorted((first, second))))
    return sorted(pairs)


def _volts(net):
    return "0" if net == "0" else f"v({net})"


def save_lines(pairs):
    nets = sorted({net for pair in pairs for net in pair if net != "0"})
    return ["save " + " ".join(_volts(net) for net in nets[start:start + NETS_PER_SAVE])
            for start in range(0, len(nets), NETS_PER_SAVE)]


def reduction_lines(pairs, window=None, mark=MARK):
    """ngspice lines that print the highest and lowest difference of each pair over the run,
    or over a window (start, stop) in seconds, each line headed by mark.

    Each pair gets its own vector names, because a failed let keeps the old value of a name.
    Outside a window every difference is pushed 1 kV away, so it never sets an extreme.
    """
    if not re.fullmatch(r"[a-z][a-z0-9_]*", mark):
        raise NetlistError(f"{mark!r} can't name ngspice vectors")
    lines = []
    if window is not None:
        start, stop = window
        if not 0.0 <= start < stop:
            raise NetlistError(f"the window {start:.4g} to {stop:.4g} s is empty")
        lines += [f"let {mark}_in = (time ge {start:.6e}) * (time le {stop:.6e})",
                  f"let {mark}_out = 1000 * (1 - {mark}_in)",
                  f"let {mark}_count = mean({mark}_in) * length({mark}_in)",
                  f"echo {mark}_count $&{mark}_count"]
    for index, (first, second) in enumerate(pairs):
        difference = f"({_volts(first)} - {_volts(second)})"
        if window is None:
            highest, lowest = f"vecmax({difference})", f"vecmin({difference})"
        else:
            highest = f"vecmax({difference} * {mark}_in - {mark}_out)"
            lowest = f"vecmin({difference} * {mark}_in + {mark}_out)"
        lines += [f"let {mark}{index}_hi = {highest}",
                  f"let {mark}{index}_lo = {lowest}",
                  f"echo {mark} {index} $&{mark}{index}_hi $&{mark}{index}_lo"]
    return lines


# --- results --------------------------------------------------------------------

def read_extremes(log_text, pairs, mark=MARK):
    """{pair: (highest, lowest)} of first minus second, from the lines that reduction_lines printed."""
    counts = [line.split() for line in log_text.splitlines() if line.split()[:1] == [f"{mark}_count"]]
    if counts:
        try:
            points = float(counts[0][1]) if len(counts) == 1 and len(counts[0]) == 2 else None
        except ValueError:
            points = None
        if points is None:
            raise NetlistError(f"the time points of the window of {mark} were not counted: {counts}")
        if points < 2:
            raise NetlistError(f"the window of {mark} holds {points:.0f} time points, too few to read")
    values = {}
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] != mark:
            continue
        if len(words) != 4:
            raise NetlistError(f"a pair was not read by ngspice: {line.strip()!r}")
        try:
            index, highest, lowest = int(words[1]), float(words[2]), float(words[3])
        except ValueError:
            raise NetlistError(f"a pair line is not numeric: {line.strip()!r}") from None
        if not 0 <= index < len(pairs) or index in values:
            raise NetlistError(f"pair {index} is out of range or printed twice")
        if not (math.isfinite(highest) and math.isfinite(lowest)) or highest < lowest:
            raise NetlistError(f"pair {index} has no usable extremes: {highest}, {lowest}")
        values[index] = (highest, lowest)
    missing = [pairs[index] for index in range(len(pairs)) if index not in values]
    if missing:
        raise NetlistError(f"{len(missing)} of {len(pairs)} pairs were not read, first {missing[0][0]} to {missing[0][1]}")
    return {pairs[index]: values[index] for index in values}


def device_maxima(devices, extremes):
    """{device name: (volts, terminal pair)}, the pair named with its higher terminal first."""
    result = {}
    for device in devices:
        best = (0.0, "-")
        for (one, first), (two, second) in combinations(zip(TERMINALS, device.nets), 2):
            if first == second:
                continue
            if (first, second) in extremes:
                highest, lowest = extremes[(first, second)]
            else:
                lowest, highest = (-value for value in extremes[(second, first)])
            if highest >= -lowest:
                candidate = (highest, f"{one}-{two}")
            else:
                candidate = (-lowest, f"{two}-{one}")
            if candidate[0] > best[0]:
                best = candidate
        result[device.name] = best
    return result


def worst_device(maxima):
    """(device, volts, terminal pair) of the highest device voltage."""
    if not maxima:
        raise NetlistError("no device voltages to choose the worst of")
    name = max(maxima, key=lambda key: maxima[key][0])
    return name, maxima[name][0], maxima[name][1]


# --- junctions --------------------------------------------------------------------

JUNCTIONS = (("d", 0), ("s", 2))


def polarity(model):
    """"p" or "n" from a transistor's model name."""
    if "pfet" in model:
        return "p"
    if "nfet" in model:
        return "n"
    raise NetlistError(f"{model} is neither a pfet nor an nfet, so its junctions have no known polarity")


def difference(extremes, first, second):
    """(highest, lowest) of first minus second over the run."""
    if first == second:
        return 0.0, 0.0
    if (first, second) in extremes:
        return extremes[(first, second)]
    if (second, first) in extremes:
        highest, lowest = extremes[(second, first)]
        return -lowest, -highest
    raise NetlistError(f"no extremes were read of {first} against {second}")


def forward_biases(devices, extremes):
    """{device name: (volts, terminal)}, the largest forward bias of the drain or source junction
    over the run: terminal over body for a pfet, body over terminal for an nfet.

    A negative value is the smallest reverse bias of a device whose junctions never came
    forward. A device with both terminals on its body reads (0.0, "-").
    """
    result = {}
    for device in devices:
        kind = polarity(device.model)
        body = device.nets[3]
        best = (0.0, "-")
        found = False
        for terminal, index in JUNCTIONS:
            net = device.nets[index]
            if net == body:
                continue
            if kind == "p":
                volts = difference(extremes, net, body)[0]
            else:
                volts = difference(extremes, body, net)[0]
            if not found or volts > best[0]:
                best, found = (volts, terminal), True
        result[device.name] = best
    return result


def junction_label(model, terminal):
    """The junction named as it is biased forward, such as "s over b" for a pfet."""
    if terminal == "-":
        return "d and s on b"
    return f"{terminal} over b" if polarity(model) == "p" else f"b over {terminal}"


def forward_text(volts, model, terminal):
    """A forward bias as printed, with reverse-only junctions said in words."""
    if terminal == "-":
        return "no junction bias, drain and source on the body"
    if volts > 0.0:
        return f"{volts:.4f} V forward, {junction_label(model, terminal)}"
    return f"reverse only, at least {-volts:.4f} V reverse ({junction_label(model, terminal)} at most {volts:.4f} V)"


# --- stress of several runs ----------------------------------------------------------

def stress_report(devices, extremes, names, listed=8):
    """Device voltages and junctions of several runs of the same netlists.

    extremes maps each run to its pair extremes and names each run to the words that
    print it. Returns (lines, figures, table): the lines to print, the figures
    max_volts_RUN, max_volts, max_forward_volts_RUN and max_forward_volts, and the rows
    of a CSV table. A junction that never comes forward reads 0, because a negative
    figure would meet a lone maximum by its sign alone.
    """
    nets = {device.name: dict(zip(TERMINALS, device.nets)) for device in devices}
    models = {device.name: device.model for device in devices}
    maxima = {run: device_maxima(devices, extremes[run]) for run in extremes}
    forward = {run: forward_biases(devices, extremes[run]) for run in extremes}

    def junction_nets(device, terminal):
        return f"{terminal} on {nets[device][terminal]}, b on {nets[device]['b']}"

    lines, figures = [], {}
    stress = sorted(((volts, run, device, terminals) for run in extremes
                     for device, (volts, terminals) in maxima[run].items()), reverse=True)
    for volts, run, device, terminals in stress[:listed]:
        lines.append(f"{volts:.4f} V {terminals} on {device}, {names[run]}")
    volts, run, device, terminals = stress[0]
    lines.append(f"highest {volts:.4f} V across {terminals} of {device}, {names[run]}")
    for run in extremes:
        figures[f"max_volts_{run}"] = worst_device(maxima[run])[1]
    figures["max_volts"] = volts

    junctions = sorted(((bias, run, device, terminal) for run in extremes
                        for device, (bias, terminal) in forward[run].items() if terminal != "-"), reverse=True)
    if not junctions:
        raise NetlistError("no transistor has a drain or source off its body, so no junction was read")
    for bias, run, device, terminal in junctions[:listed]:
        lines.append(f"junction of {device} ({junction_nets(device, terminal)}): "
                     f"{forward_text(bias, models[device], terminal)}, {names[run]}")
    for run in extremes:
        count = sum(1 for bias, terminal in forward[run].values() if terminal != "-" and bias <= 0.0)
        lines.append(f"{count} of {len(devices)} transistors reverse only, {names[run]}")
    bias, run, device, terminal = junctions[0]
    lines.append(f"largest junction bias of {device} ({junction_nets(device, terminal)}): "
                 f"{forward_text(bias, models[device], terminal)}, {names[run]}")
    for run in extremes:
        figures[f"max_forward_volts_{run}"] = max(0.0, max(value for value, _ in forward[run].values()))
    figures["max_forward_volts"] = max(0.0, bias)

    table = ["run,device,model,volts,terminals,forward_volts,junction"]
    for run in extremes:
        for device in devices:
            volts, terminals = maxima[run][device.name]
            bias, terminal = forward[run][device.name]
            table.append(f"{run},{device.name},{device.model},{volts:.4f},{terminals},"
                         f"{bias:.4f},{junction_label(device.model, terminal)}")
    return lines, figures, table
