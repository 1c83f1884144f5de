# ----------------------------------------------------------------------------
# command.py  Shared steps of the command benches
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import voltages


class CommandError(Exception):
    """A command bench's input that is missing, or a simulation that failed."""


def given_file(name):
    """The file that signoff names in an environment variable, such as SIGNOFF_NETLIST."""
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise CommandError(f"${name} names no file")
    return Path(value)


def netlist_cells(netlist):
    """Names of the subcircuits that a netlist defines."""
    try:
        return set(voltages.subcircuits(voltages.logical_lines(Path(netlist).read_text()))[0])
    except voltages.NetlistError as error:
        raise CommandError(str(error)) from None


def run_ngspice(deck):
    """Runs a deck in batch in its own folder, its log beside it, and returns the log's text."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise CommandError(f"ngspice failed on {deck.name} (exit {result.returncode}): "
                           f"{errors[0] if errors else 'see ' + log.name}")
    return text


def spice_number(word):
    """A SPICE number with its scale suffix and an optional unit s, such as 2181n or 1.5us."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?s?", word.lower())
    if not match:
        raise CommandError(f"{word!r} is not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def check_run_end(log_text, stop):
    """Fails unless a log echoes exactly one run_end at the transient's stop time or later."""
    ends = re.findall(r"^run_end\s+(\S+)\s*$", log_text, re.MULTILINE)
    if len(ends) != 1:
        raise CommandError(f"the log holds {len(ends)} run_end lines, not one")
    try:
        reached = float(ends[0])
    except ValueError:
        raise CommandError(f"run_end {ends[0]!r} is not a number") from None
    if reached < 0.999 * stop:
        raise CommandError(f"the transient stopped at {reached:.4g} s, short of {stop:.4g} s")


@dataclass(frozen=True)
class Stimulus:
    """A stimulus deck written out against the netlists that signoff simulates."""
    header: Path
    netlist: Path
    title: str
    body: str
    devices: list
    pairs: list
    steps: list
    tran: int
    stop: float

    def deck(self, path, steps):
        """Writes the stimulus with its control block replaced by steps, and returns the path."""
        control = re.search(r"^\.control\n(.*?)^\.endc\n", self.body, re.MULTILINE | re.DOTALL)
        text = self.body[:control.start(1)] + "\n".join(steps) + "\n" + self.body[control.end(1):]
        path = Path(path)
        path.write_text(f"{self.title}\n.include {self.header}\n.include {self.netlist}\n{text}\n")
        return path


def read_stimulus(path):
    """The stimulus at path with its includes written out, the transistors of the simulated
    netlists and its control block, which must hold exactly one tran line."""
    header = given_file("SIGNOFF_HEADER")
    netlist = given_file("SIGNOFF_NETLIST")
    try:
        netlist_lines = voltages.logical_lines(netlist.read_text())
        cells = set(voltages.subcircuits(netlist_lines)[0])
        title, _, body = voltages.expand(path, cells).partition("\n")
        devices = voltages.transistors(netlist_lines + voltages.logical_lines(body))
        for device in devices:
            voltages.polarity(device.model)
    except voltages.NetlistError as error:
        raise CommandError(str(error)) from None

    control = re.search(r"^\.control\n(.*?)^\.endc\n", body, re.MULTILINE | re.DOTALL)
    steps = control.group(1).rstrip("\n").splitlines() if control else []
    tran = [index for index, line in enumerate(steps) if line.split()[:1] == ["tran"]]
    if len(tran) != 1 or len(steps[tran[0]].split()) < 3:
        raise CommandError(f"{path} needs a control block with exactly one tran line")
    stop = spice_number(steps[tran[0]].split()[2])
    return Stimulus(header, netlist, title, body, devices, voltages.terminal_pairs(devices), steps, tran[0], stop)
