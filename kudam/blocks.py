# ----------------------------------------------------------------------------
# blocks.py  Model parameters read from block bench results
# ----------------------------------------------------------------------------
import numpy as np

from . import figures, tones


def run_out(drawn, x_level):
    """Current drawn from X at which its slope has grown to four times its slope at zero,
    which a square-law diode reaches at 15/16 of its current, and the slope just past it
    (ohm, positive), over 15 % of that current or at least two steps of the sweep. Either
    is None where the sweep does not reach it."""
    drawn, x_level = np.asarray(drawn, dtype=float), np.asarray(x_level, dtype=float)
    slope = np.gradient(x_level, drawn)
    start = int(np.argmin(np.abs(drawn)))
    steep = np.nonzero((np.arange(len(drawn)) > start) & (slope < 4.0 * slope[start]))[0]
    if len(steep) == 0:
        return None, None
    knee = drawn[steep[0]] / (15.0 / 16.0)
    step = float(np.median(np.diff(drawn)))
    past = (drawn > knee) & (drawn < knee + max(0.15 * knee, 2.5 * step))
    if np.count_nonzero(past) < 2:
        return float(knee), None
    return float(knee), float(-np.mean(slope[past]))


def per_period(wave, vector, start, count, frequency):
    """Tone amplitude in each of count periods from start."""
    period = 1.0 / frequency
    return np.array([tones.amplitude(wave["time"], wave[vector], frequency, start + k * period, period, 1e-10)
                     for k in range(count)])


def mean_over(wave, vector, start, stop):
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"{vector} has too few samples between {start:.3g} and {stop:.3g} s")
    return float(np.trapezoid(wave[vector][inside], wave["time"][inside]) / (stop - start))


def clip_level(inputs, outputs):
    """Output amplitude at which a ramp's gain has fallen 1 dB under its mean gain over the
    first two points, interpolated; None where it never falls. A rise of 1 dB first raises
    ValueError, because a soft limiter can't describe an expansion."""
    outputs = np.asarray(outputs, dtype=float)
    gains = outputs / np.asarray(inputs, dtype=float)
    found = figures.first_1db_move(20.0 * np.log10(gains / np.mean(gains[:2])))
    if found is None:
        return None
    index, share, direction = found
    if direction > 0:
        raise ValueError(f"the gain rose by 1 dB between points {index - 1} and {index}")
    return float(outputs[index - 1] + share * (outputs[index] - outputs[index - 1]))
