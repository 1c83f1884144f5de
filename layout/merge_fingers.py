# ============================================================================
# merge_fingers.py  One instance per transistor in an extracted netlist
# ============================================================================
import sys
from pathlib import Path

JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def _transistor(words):
    """(drain, gate, source, bulk, model, parameters) of a kit MOSFET line, or None."""
    if len(words) < 6 or not words[0][:1].upper() == "X":
        return None
    model = words[5]
    if not (model.startswith("sky130_fd_pr__nfet") or model.startswith("sky130_fd_pr__pfet")):
        return None
    parameters = {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"unreadable parameter '{word}' in: {' '.join(words)}")
        try:
            parameters[name.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"parameter {name} is not a number in: {' '.join(words)}") from None
    for name in ("w", "l", *JUNCTIONS):
        if name not in parameters:
            raise NetlistError(f"parameter {name} is missing in: {' '.join(words)}")
    return (*words[1:5], model, parameters)


def merge(text):
    """The netlist text with its parallel fingers merged.

    Magic writes every gate finger as a transistor of its own, which makes a
    transient about four times slower than one instance a device."""
    groups = {}
    kept = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
            kept.append(line)
            kept.append(None)
            continue
        if words and words[0].lower() == ".ends":
            inside = False
        found = _transistor(words) if inside else None
        if found is None:
            kept.append(line)
            continue
        drain, gate, source, bulk, model, parameters = found
        channel = tuple(sorted((drain, source)))
        if drain != channel[0]:
            parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
            parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
        key = (model, channel, gate, bulk, round(parameters["l"], 4))
        group = groups.setdefault(key, dict.fromkeys(("w", "nf", *JUNCTIONS), 0.0))
        group["w"] += parameters["w"]
        group["nf"] += parameters.get("nf", 1.0)
        for name in JUNCTIONS:
            group[name] += parameters[name]
    if None not in kept:
        raise NetlistError("the netlist holds no .subckt")
    if not groups:
        raise NetlistError("the netlist holds no transistor")

    merged = []
    for number, (key, group) in enumerate(groups.items()):
        model, (drain, source), gate, bulk, length = key
        merged.append(
            f"XF{number} {drain} {gate} {source} {bulk} {model} w={group['w']:.6g} l={length:.6g} "
            f"nf={group['nf']:.0f} ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")
    place = kept.index(None)
    return "\n".join(kept[:place] + merged + kept[place + 1:]) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        text = source.read_text()
        result = merge(text)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    target.write_text(result)


if __name__ == "__main__":
    main()
