# ----------------------------------------------------------------------------
# figures.py  Gain, balance, compression, rejection, isolation, peaking, settling
# ----------------------------------------------------------------------------
import math

import numpy as np

from . import tones
from .waves import WaveError

LOAD_OHMS = 50.0


# --- conversion gain --------------------------------------------------------

def differential_dbm(wave, plus, minus, frequency, start, length):
    """Power of one tone of (plus - minus) into two 50 ohm loads in series."""
    times = wave["time"]
    peak = tones.amplitude(times, wave[plus] - wave[minus], frequency, start, length)
    return tones.dbm(peak, 2.0 * LOAD_OHMS)


def single_dbm(wave, node, frequency, start, length):
    """Power of one tone at a node across a 50 ohm load."""
    peak = tones.amplitude(wave["time"], wave[node], frequency, start, length)
    return tones.dbm(peak, LOAD_OHMS)


def gain_db(output_dbm, source_dbm):
    """Power gain against the power available from the source."""
    return output_dbm - source_dbm


# --- balance -------------------------------------------------------------------

def amplitude_ratio(wave, upper, lower, frequency, start, length):
    """Amplitude of one tone at node upper over its amplitude at node lower."""
    times = wave["time"]
    below = tones.amplitude(times, wave[lower], frequency, start, length)
    if below <= 0:
        raise WaveError(f"no {frequency:.6g} Hz tone at {lower}: nothing to compare with")
    return tones.amplitude(times, wave[upper], frequency, start, length) / below


def imbalance(ratio):
    """How far two amplitudes lie apart, as the larger over the smaller."""
    if not ratio > 0 or not math.isfinite(ratio):
        raise WaveError(f"an amplitude ratio of {ratio} is not a positive number")
    return max(ratio, 1.0 / ratio)


# --- compression -------------------------------------------------------------

def input_1db_dbm(inputs_dbm, outputs_dbm, most_points=6):
    """Lowest input at which the gain has moved 1 dB either way from that of the lowest input.

    Returns (power, reached, direction). direction is -1 where the gain fell (compression)
    and +1 where it rose (expansion). Where no point has moved 1 dB, the highest input is
    returned with reached False and direction 0: a lower bound, not a measured point.
    A bench reads at most six points; most_points=None lifts the bound for a model's sweep.
    """
    inputs = np.asarray(inputs_dbm, dtype=float)
    outputs = np.asarray(outputs_dbm, dtype=float)
    if len(inputs) != len(outputs) or len(inputs) < 2 or (most_points and len(inputs) > most_points):
        raise ValueError(f"compression takes two to {most_points or 'any number of'} points, "
                         "each with an input and an output power")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("compression points must rise in input power")
    if not np.all(np.isfinite(outputs)):
        raise ValueError("an output power is not finite")

    found = first_1db_move(gain_moves_db(inputs, outputs))
    if found is None:
        return float(inputs[-1]), False, 0
    index, share, direction = found
    return float(inputs[index - 1] + share * (inputs[index] - inputs[index - 1])), True, direction


def first_1db_move(moves_db):
    """(index, share, direction) of the first point whose move reaches 1 dB either way: the
    1 dB line is crossed that share of the way from the point before. None where none does."""
    for index in range(1, len(moves_db)):
        if abs(moves_db[index]) >= 1.0:
            level = math.copysign(1.0, moves_db[index])
            previous, now = moves_db[index - 1], moves_db[index]
            return index, (level - previous) / (now - previous), int(level)
    return None


def gain_moves_db(inputs_dbm, outputs_dbm):
    """Gain at each point less the gain at the lowest input, in dB."""
    gains = np.asarray(outputs_dbm, dtype=float) - np.asarray(inputs_dbm, dtype=float)
    return gains - gains[0]


def at_input(inputs_dbm, values, point):
    """A figure of each point read at an input between the points, linear in dB."""
    inputs = np.asarray(inputs_dbm, dtype=float)
    if not inputs[0] <= point <= inputs[-1]:
        raise ValueError(f"{point:.2f} dBm lies outside the points {inputs[0]:.2f} to {inputs[-1]:.2f} dBm")
    return float(np.interp(point, inputs, np.asarray(values, dtype=float)))


# --- rejection and isolation -------------------------------------------------

def rejection_db(ripple_peak_volts, output_peak_volts):
    """Supply ripple over what of it reaches the output, in dB."""
    if output_peak_volts <= 0:
        raise WaveError("no ripple at the output at all: the measurement saw nothing")
    return 20.0 * math.log10(ripple_peak_volts / output_peak_volts)


def isolation_db(lo_available_dbm, leaked_dbm):
    return lo_available_dbm - leaked_dbm


def worst(values, lowest=True):
    """The worst of several named figures: (name, value)."""
    if not values:
        raise ValueError("no figures to choose the worst of")
    pick = min if lowest else max
    name = pick(values, key=values.get)
    return name, values[name]


# --- closed-loop peaking -----------------------------------------------------

def peaking_db(frequencies, magnitudes, reference=10e6, low=1e6, high=20e9):
    """Highest response between low and high above the response at the reference."""
    frequencies = np.asarray(frequencies, dtype=float)
    decibels = 20.0 * np.log10(np.abs(np.asarray(magnitudes, dtype=float)))
    if frequencies[0] > low * 1.001 or frequencies[-1] < high * 0.999:
        raise WaveError(f"the sweep covers {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")
    inside = (frequencies >= low * 0.999) & (frequencies <= high * 1.001)
    at_reference = np.interp(math.log10(reference), np.log10(frequencies), decibels)
    return float(decibels[inside].max() - at_reference)


# --- settling ----------------------------------------------------------------

def settle_time(times, values, final, tolerance=0.01):
    """Last time at which a waveform lies outside final +- tolerance.

    Returns (time, settled). A waveform still outside at the end of the run gives the
    end of the run with settled False: a lower bound.
    """
    outside = np.abs(np.asarray(values) - final) > tolerance
    if not outside.any():
        return float(times[0]), True
    last = int(np.nonzero(outside)[0][-1])
    if last == len(times) - 1:
        return float(times[-1]), False
    return float(times[last + 1]), True


# --- mode changes ------------------------------------------------------------

def edge_times(times, values, level, rising):
    """Times at which a waveform crosses a level in one direction, linearly interpolated."""
    values = np.asarray(values, dtype=float)
    above = values > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    crossings = []
    for index in found:
        share = (level - values[index]) / (values[index + 1] - values[index])
        crossings.append(float(times[index] + share * (times[index + 1] - times[index])))
    return crossings


def line_delay(times, values, level, edge, stop, rising):
    """Time from an edge until a logic line has crossed a level for the last time before stop.

    The line must cross in the given direction after the edge and end on that side, so that a
    glitch counts in the delay and a line that never follows the edge fails.
    """
    times = np.asarray(times, dtype=float)
    if not times[0] <= edge < stop <= times[-1] + 1e-15:
        raise WaveError(f"the run covers {times[0]:.4g} to {times[-1]:.4g} s, not {edge:.4g} to {stop:.4g} s")
    inside = [time for time in edge_times(times, values, level, rising) if edge <= time < stop]
    against = [time for time in edge_times(times, values, level, not rising) if edge <= time < stop]
    direction = "rise" if rising else "fall"
    if not inside:
        raise WaveError(f"the line does not {direction} through {level:.3g} V between "
                        f"{1e9 * edge:.1f} and {1e9 * stop:.1f} ns")
    if against and against[-1] > inside[-1]:
        raise WaveError(f"the line does not stay after its {direction}: it crosses back at {1e9 * against[-1]:.1f} ns")
    return inside[-1] - edge


def tone_settle_time(times, values, frequency, edge, final_start, final_length, period,
                     slide=1e-9, tolerance_db=1.0, steady_db=0.25, step=2e-12):
    """Time from an edge until a tone's amplitude stays within tolerance_db of its final value.

    The amplitude is read in windows of one period whose ends step from the edge by slide,
    and the time is taken at the end of the first window from which every later window is
    within tolerance. The final value is the amplitude over [final_start, final_start +
    final_length). A tone that moves by more than steady_db inside the final window, or
    leaves the tolerance there, has not settled in the run, and raises WaveError.
    """
    final = tones.amplitude(times, values, frequency, final_start, final_length, step)
    if final <= 0.0:
        raise WaveError(f"no {frequency:.6g} Hz tone in the final window: nothing to settle to")

    if final_length < period or final_start < edge:
        raise WaveError("the final window must follow the edge and hold at least one period")
    count = int(math.floor((final_start + final_length - edge) / slide + 1e-6))
    ends = edge + slide * np.arange(1, count + 1)
    levels = np.array([tones.amplitude(times, values, frequency, end - period, period, step) for end in ends])
    errors = 20.0 * np.log10(np.maximum(levels, 1e-300) / final)

    inside = ends - period >= final_start - 1e-15
    spread = errors[inside].max() - errors[inside].min()
    if spread > steady_db:
        raise WaveError(f"the tone moves {spread:.2f} dB inside its final window: it has not settled in the run")
    outside = np.nonzero(np.abs(errors) > tolerance_db)[0]
    if len(outside) == 0:
        return float(ends[0] - edge)
    last = int(outside[-1])
    if inside[last]:
        raise WaveError(f"the tone is {errors[last]:+.2f} dB from its final value in a window ending "
                        f"{1e9 * (ends[last] - edge):.1f} ns after the edge, inside its final window")
    return float(ends[last + 1] - edge)
