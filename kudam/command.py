# ----------------------------------------------------------------------------
# command.py  Shared steps of the command benches
# ----------------------------------------------------------------------------
import os
import re
import subprocess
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
