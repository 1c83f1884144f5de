# ----------------------------------------------------------------------------
# waves.py  Reading ngspice waveform tables
# ----------------------------------------------------------------------------
"""ngspice writes its tables with `wrdata` under `set wr_singlescale` and
`set wr_vecnames`: one header line of names, then rows of numbers, the first
column being time (or frequency)."""

import math
from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A waveform table that is missing, empty, cut short or unreadable."""


def read(path, names=None, minimum_rows=2):
    """Return {name: column} of a wrdata table, the first column under its own name."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveError(f"{path}: the waveform file is empty")

    header = lines[0].split()
    if any(_is_number(word) for word in header):
        raise WaveError(f"{path}: the first line holds numbers, not vector names (set wr_vecnames)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise WaveError(f"{path}: line {number} has {len(words)} columns, the header {len(header)} (a cut or garbled table)")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}: line {number} is not numeric: {line[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < minimum_rows:
        raise WaveError(f"{path}: {len(rows)} rows of data, at least {minimum_rows} needed")

    table = np.array(rows)
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise WaveError(f"{path}: the {header[0]} column does not rise monotonically")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    for name in names or []:
        if name.lower() not in columns:
            raise WaveError(f"{path}: no vector {name} (has {', '.join(header)})")
    return columns


def span(times, start, stop):
    """Check that a run covers the window [start, stop]."""
    if times[0] > start + 1e-15 or times[-1] < stop - 1e-15:
        raise WaveError(f"the run covers {times[0]:.4g} to {times[-1]:.4g} s, not the window {start:.4g} to {stop:.4g} s")


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
