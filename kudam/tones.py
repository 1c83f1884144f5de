# ----------------------------------------------------------------------------
# tones.py  Coherent tone amplitudes and powers
# ----------------------------------------------------------------------------
import math

import numpy as np
from scipy.interpolate import CubicSpline

from .waves import WaveError, span

BOLTZMANN = 1.380649e-23


def resample(times, values, start, length, step):
    """Samples on a uniform grid of the window [start, start + length)."""
    span(times, start, start + length)
    count = int(round(length / step))
    grid = start + step * np.arange(count)
    inside = (times >= start - 4 * step) & (times <= start + length + 4 * step)
    return CubicSpline(times[inside], values[inside])(grid)


def phasor(times, values, frequency, start, length, step=2e-12):
    """Complex amplitude (peak) of one tone, over a window that holds whole periods of it."""
    cycles = frequency * length
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise WaveError(f"{frequency:.6g} Hz is not coherent in a {length:.6g} s window ({cycles:.6g} periods)")
    samples = resample(times, values, start, length, step)
    grid = step * np.arange(len(samples))
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def amplitude(times, values, frequency, start, length, step=2e-12):
    return abs(phasor(times, values, frequency, start, length, step))


def dbm(peak_volts, resistance):
    """Power of a sine of this peak voltage across a resistance, in dBm."""
    power = peak_volts ** 2 / (2.0 * resistance)
    return 10.0 * math.log10(power / 1e-3) if power > 0 else -math.inf


def available_dbm(open_peak_volts, source_resistance=50.0):
    """Available power of a source of this open-circuit peak voltage."""
    return dbm(open_peak_volts, 4.0 * source_resistance)


def open_peak_volts(power_dbm, source_resistance=50.0):
    """Open-circuit peak voltage of a source of this available power."""
    return math.sqrt(8.0 * source_resistance * 1e-3 * 10.0 ** (power_dbm / 10.0))
