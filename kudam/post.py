# ----------------------------------------------------------------------------
# post.py  Shared steps of the benches' post-scripts
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import figures, tones, waves

LO_HZ = 2.43e9
RF_HZ = 2.44e9
IF_HZ = 10e6
SETTLE = 450e-9
WINDOW = 200e-9


def folder():
    place = os.environ.get("SIGNOFF_DIR")
    if not place or not Path(place).is_dir():
        sys.exit("post: SIGNOFF_DIR does not name the run's folder")
    return Path(place)


def wave(name, vectors, minimum_rows=2):
    try:
        return waves.read(folder() / name, vectors, minimum_rows)
    except waves.WaveError as error:
        sys.exit(f"post: {error}")


def supply_volts():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit("post: SIGNOFF_VDD is not set to a number")


def report(name, value):
    if not math.isfinite(value):
        sys.exit(f"post: {name} is not a finite number ({value})")
    print(f"{name} = {value:.4f}")


# --- gains -------------------------------------------------------------------

def rx_gain_db(wave, rf_dbm, start=SETTLE, plus="v(ifp_load)", minus="v(ifn_load)"):
    """IF power in the two 50 ohm loads over the RF power available."""
    output = figures.differential_dbm(wave, plus, minus, IF_HZ, start, WINDOW)
    return figures.gain_db(output, rf_dbm)


def pin_dbm(wave, node, frequency, start=SETTLE):
    """Power of one tone at an IF pin into its own 50 ohm load."""
    try:
        return figures.single_dbm(wave, node, frequency, start, WINDOW)
    except waves.WaveError as error:
        sys.exit(f"post: {node} at {frequency:.6g} Hz: {error}")


def tx_gain_db(wave, bb_dbm, start, node="v(rf)"):
    """Upper-sideband power in the 50 ohm RF source over the baseband power available."""
    output = figures.single_dbm(wave, node, RF_HZ, start, WINDOW)
    return figures.gain_db(output, bb_dbm)


def decibels(ratio):
    return 20.0 * math.log10(ratio)


def at_frequency(wave, vector, frequency):
    """A swept response read at one frequency, interpolated on a log scale."""
    scale = wave["frequency"]
    if not scale[0] <= frequency <= scale[-1]:
        sys.exit(f"post: {frequency:.3g} Hz lies outside the sweep")
    return float(np.interp(math.log10(frequency), np.log10(scale), wave[vector]))


def tone_peak(wave, node, frequency, start, length):
    return tones.amplitude(wave["time"], wave[node], frequency, start, length)


def differential_peak(wave, frequency, start, length, plus="v(ifp_load)", minus="v(ifn_load)"):
    return tones.amplitude(wave["time"], wave[plus] - wave[minus], frequency, start, length)
