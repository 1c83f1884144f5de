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


def period_samples(wave, vector, start, period, count):
    """count samples of a waveform spread evenly over one period from start."""
    times = start + period * np.arange(count) / count
    if wave["time"][0] > times[0] or wave["time"][-1] < times[-1]:
        raise ValueError(f"{vector} does not cover {start:.4g} to {start + period:.4g} s")
    return np.interp(times, wave["time"], wave[vector])


def window_means(wave, vector, start, stop, length):
    """Means of a waveform over consecutive windows of one length from start to stop, and
    the times at their middles."""
    count = int(round((stop - start) / length))
    if count < 1:
        raise ValueError(f"no window of {length:.4g} s fits between {start:.4g} and {stop:.4g} s")
    middles = start + length * (np.arange(count) + 0.5)
    times, values = wave["time"], wave[vector]
    if times[0] > start + 1e-15 or times[-1] < start + count * length - 1e-15:
        raise ValueError(f"{vector} does not cover {start:.4g} to {start + count * length:.4g} s")
    means = []
    for middle in middles:
        low, high = middle - length / 2, middle + length / 2
        inside = (times > low) & (times < high)
        edges_times = np.concatenate(([low], times[inside], [high]))
        edges_values = np.interp(edges_times, times, values)
        means.append(np.trapezoid(edges_values, edges_times) / length)
    return middles, np.array(means)


def on_grid(levels, values, grid):
    """Values read at the points of a grid by linear interpolation over the levels, which
    must span the grid."""
    levels, values = np.asarray(levels, dtype=float), np.asarray(values, dtype=float)
    order = np.argsort(levels)
    levels, values = levels[order], values[order]
    if levels[0] > grid[0] + 1e-9 or levels[-1] < grid[-1] - 1e-9:
        raise ValueError(f"the levels {levels[0]:.3f} to {levels[-1]:.3f} do not span {grid[0]:.3f} to {grid[-1]:.3f}")
    return np.interp(grid, levels, values)


def phasor(wave, vector, frequency, start, length):
    return tones.phasor(wave["time"], wave[vector], frequency, start, length, 2e-12)


def signed_projection(phasors, reference):
    """Phasors as signed amplitudes along the phase of the largest, signed to agree with a
    reference that changes sign with them."""
    phasors = np.asarray(phasors, dtype=complex)
    largest = phasors[np.argmax(np.abs(phasors))]
    signed = np.real(phasors * np.conj(largest)) / abs(largest)
    if np.dot(signed, np.asarray(reference, dtype=float)) < 0:
        signed = -signed
    return signed


def crossing(levels, values):
    """Level at which values cross zero, interpolated; ValueError where they never do."""
    levels, values = np.asarray(levels, dtype=float), np.asarray(values, dtype=float)
    change = np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]
    if len(change) == 0:
        raise ValueError("the current never crosses zero inside the sweep")
    index = change[0]
    share = values[index] / (values[index] - values[index + 1])
    return float(levels[index] + share * (levels[index + 1] - levels[index]))
