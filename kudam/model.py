# ----------------------------------------------------------------------------
# model.py  Gain, compression and LO feedthrough of the mixer
# ----------------------------------------------------------------------------
"""Receive and transmit chains of the mixer, stage by stage.

Currents and voltages are peak amplitudes. A differential current i at Y or X
flows into the P node and out of the N node, and a differential voltage is
P minus N. The parameters come from block benches at one corner.
"""
import math
from dataclasses import dataclass

import numpy as np

from .tones import dbm, open_peak_volts

SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
RAPP_SMOOTHNESS = 2.0
PHASES = np.linspace(0.0, 2.0 * math.pi, 1024, endpoint=False)
RANGES = ("hg", "hl")


@dataclass(frozen=True)
class Blocks:
    """Block parameters at one corner.

    z_th, z_t          RF balun seen from Y (differential), and RF volts per unit Y current,
                       with the RF port in 50 ohm
    y_quad             quad input admittance at Y, differential, static at its gate bias
    side_current       quad current per side in receive (half the centre-tap current)
    lo_gate_per_volt   LO amplitude at each quad gate per volt of open-circuit LO source
    r_x, run_out       X load per side (ohm) and the current drawn from X at which pair a
                       runs out (A), each {"hg": , "hl": }
    x_fall             X load per side after pair a has run out (ohm), {"hg": , "hl": }
    x_level            X's DC level (V), the most that X can fall, {"hg": , "hl": }
    a_buf, buf_clip    IF buffer gain per side into its load, {"hg": , "hl": }, and its output
                       amplitude per side at 1 dB
    a_bb, g_m          BB balun differential gain from the 50 ohm source, and pair current per
                       side per differential gate volt, small-signal, each {"hg": , "hl": }
    side_current_tx    pair current per side in transmit, {"hg": , "hl": }
    x_grid             levels at which X was held for the pair table (V, rising)
    bb_steps_dbm       available baseband power of each step of the pair table
    pair_swing         pair signal current (A, drawn from X) with X held, {"hg": , "hl": }, each
                       [level][side P, N][step][sample over one baseband period]
    quad_supply        current that the quad supplies to X over the pair's bias at each held
                       level, LO running, {"hg": , "hl": }
    quad_converted     that current of the hg range as the quad commutates it into the balun,
                       read from the RF tone at the LO, at each held level
    x_load             admittance on each X node at the baseband in transmit beyond its value
                       at 100 kHz, the IF buffer's coupling capacitors mostly

    The transmit fields, from a_bb on, may be None in blocks read for receive only.
    """
    z_th: complex
    z_t: complex
    y_quad: complex
    side_current: float
    lo_gate_per_volt: float
    r_x: dict
    run_out: dict
    x_fall: dict
    x_level: dict
    a_buf: dict
    buf_clip: float
    a_bb: dict = None
    g_m: dict = None
    side_current_tx: dict = None
    x_grid: list = None
    bb_steps_dbm: list = None
    pair_swing: dict = None
    quad_supply: dict = None
    quad_converted: list = None
    x_load: complex = None


# --- sources and harmonics ---------------------------------------------------

def source_peak(power_dbm):
    """Open-circuit peak volts of a 50 ohm source of this available power."""
    return open_peak_volts(power_dbm, SOURCE_OHMS)


def fundamental(samples):
    """Cosine amplitude of the first harmonic of one period sampled on PHASES."""
    return 2.0 * float(np.mean(samples * np.cos(PHASES)))


def rapp(amplitude, gain, clip):
    """Soft limiter whose output is 1 dB under gain * amplitude where it reaches clip."""
    p = RAPP_SMOOTHNESS
    saturation = clip / _rapp_share_at_1db()
    linear = gain * amplitude
    return linear / (1.0 + (linear / saturation) ** (2 * p)) ** (1.0 / (2 * p))


def _rapp_share_at_1db():
    p = RAPP_SMOOTHNESS
    drop = 10.0 ** (1.0 / 20.0)
    return (drop ** (2 * p) - 1.0) ** (1.0 / (2 * p)) / drop


# --- quad ---------------------------------------------------------------------

def quad_overdrive(blocks):
    """Overdrive V0 of each switch with the side current shared by both, from g = 2 I / V0."""
    g_side = 2.0 * blocks.y_quad.real
    return 2.0 * blocks.side_current / g_side


def lo_amplitude(blocks, lo_dbm):
    return blocks.lo_gate_per_volt * source_peak(lo_dbm)


def steering(v_d, v0):
    """Share of a side's small-signal current steered across a square-law switch pair,
    and the pair's conductance against its static value, at differential gate voltage v_d."""
    full = math.sqrt(2.0) * v0
    inside = np.abs(v_d) < full
    squeeze = np.sqrt(np.clip(4.0 * v0 ** 2 - v_d ** 2, 1e-30, None))
    share = np.where(inside, v_d / squeeze, np.sign(v_d))
    conductance = np.where(inside, squeeze / (2.0 * v0), 1.0 / math.sqrt(2.0))
    return share, conductance


def commutation(blocks, lo_dbm):
    """IF current per unit RF current (2/pi for hard switching) and the switching
    conductance of the quad against its static value, over one LO period."""
    v_d = 2.0 * lo_amplitude(blocks, lo_dbm) * np.cos(PHASES)
    share, conductance = steering(v_d, quad_overdrive(blocks))
    return fundamental(share) / 2.0, float(np.mean(conductance))


def quad_admittance(blocks, conductance_ratio):
    return complex(blocks.y_quad.real * conductance_ratio, blocks.y_quad.imag)


# --- receive ------------------------------------------------------------------

def quad_steering(v_d, blocks, conductance):
    """RF current of a side over one period of the differential voltage v_d across Y.
    At twice the RF the centre tap is nearer a ground than a tail, so the conducting
    switch of each side is taken as a square-law device from a common level, and the
    tap source holds only the mean of the two currents at twice the side current I_s.
    That level falls as the swing grows, and the slope g falls with it, until one side
    cuts off."""
    swing = np.asarray(v_d, dtype=float)
    overdrive = blocks.side_current / conductance
    k = conductance ** 2 / blocks.side_current

    def sides(level):
        return (k * np.clip(level + swing / 2.0, 0.0, None) ** 2,
                k * np.clip(level - swing / 2.0, 0.0, None) ** 2)

    low, high = -overdrive - float(np.max(np.abs(swing))), overdrive
    for _ in range(60):
        level = 0.5 * (low + high)
        plus, minus = sides(level)
        if np.mean(plus + minus) > 2.0 * blocks.side_current:
            high = level
        else:
            low = level
    plus, minus = sides(0.5 * (low + high))
    return (plus - minus) / 2.0


def rf_current(blocks, rf_dbm, y_switching):
    """Channel current into the quad: the balun's Thevenin source at Y (V = z_t / 50 per
    source volt, by reciprocity) into the quad's switching admittance, whose conductance
    falls as the differential pair at Y steers its current. The Y swing is found by
    bisection on its fundamental."""
    v_open = abs(blocks.z_t / SOURCE_OHMS * source_peak(rf_dbm))
    conductance = y_switching.real
    if conductance <= 0:
        raise ValueError("the quad's switching conductance is not positive")

    def current(amplitude):
        return fundamental(quad_steering(amplitude * np.cos(PHASES), blocks, conductance))

    low, high = 0.0, v_open
    for _ in range(60):
        amplitude = 0.5 * (low + high)
        admittance = complex(current(amplitude) / amplitude, y_switching.imag)
        if amplitude * abs(1.0 + blocks.z_th * admittance) > v_open:
            high = amplitude
        else:
            low = amplitude
    return current(0.5 * (low + high))


def pair_a_load(blocks, range_name, i_if):
    """X swing of the diode load: square law about its operating point, so that the
    slope is r_x and the diode turns off when the current drawn reaches its run-out.
    Past it X falls on x_fall, but never below VSS."""
    r_x, run_out = blocks.r_x[range_name], blocks.run_out[range_name]
    overdrive = 2.0 * run_out * r_x
    drawn = -i_if * np.cos(PHASES)
    on = drawn < run_out
    rise = overdrive * (np.sqrt(np.clip(1.0 - drawn / run_out, 0.0, None)) - 1.0)
    fall = -overdrive - (drawn - run_out) * blocks.x_fall[range_name]
    return fundamental(np.maximum(np.where(on, rise, fall), -blocks.x_level[range_name]))


def if_output(blocks, range_name, v_x):
    return rapp(v_x, blocks.a_buf[range_name], blocks.buf_clip)


def rx_gain_db(blocks, range_name, rf_dbm=-30.0, lo_dbm=0.0):
    """IF power in the two 50 ohm loads over the RF power available."""
    converted, ratio = commutation(blocks, lo_dbm)
    i_rf = rf_current(blocks, rf_dbm, quad_admittance(blocks, ratio))
    i_if = converted * i_rf
    v_out = if_output(blocks, range_name, pair_a_load(blocks, range_name, i_if))
    return dbm(v_out, LOAD_OHMS) + 3.0103 - rf_dbm


# --- transmit -----------------------------------------------------------------

def held_x_root(drawn, supplied, x_grid):
    """Level of X at which the pair's signal current equals what the quad supplies over
    the pair's bias, for each sample. drawn is [level, sample], supplied is [level] or
    [level, sample], both on the held levels x_grid (rising). A root past either end of
    the grid is taken at that end. Returns the level and the current there, each [sample]."""
    x_grid = np.asarray(x_grid, dtype=float)
    drawn = np.asarray(drawn, dtype=float)
    supplied = np.asarray(supplied, dtype=float)
    if supplied.ndim == 1:
        supplied = supplied[:, None]
    if drawn.ndim != 2 or drawn.shape[0] != len(x_grid) or supplied.shape[0] != len(x_grid):
        raise ValueError("the pair and quad tables do not match the held levels of X")
    if len(x_grid) < 2 or np.any(np.diff(x_grid) <= 0):
        raise ValueError("the held levels of X must rise, at least two of them")
    excess = drawn - supplied
    above = excess >= 0.0
    # the pair draws more than the quad supplies above the root, less below it
    upper = np.clip(np.argmax(above, axis=0), 1, len(x_grid) - 1)
    upper = np.where(above.any(axis=0), upper, len(x_grid) - 1)
    lower = upper - 1
    columns = np.arange(drawn.shape[1])
    low, high = excess[lower, columns], excess[upper, columns]
    share = np.clip(np.where(high != low, -low / np.where(high != low, high - low, 1.0), 0.0), 0.0, 1.0)
    level = x_grid[lower] + share * (x_grid[upper] - x_grid[lower])
    current = drawn[lower, columns] + share * (drawn[upper, columns] - drawn[lower, columns])
    return level, current


def x_load_current(levels, admittance):
    """Current at the baseband drawn by a linear load on X of this admittance, from X's
    samples over one period. Only the fundamental is kept, because the harmonics would
    need the load's admittance at their own frequencies."""
    levels = np.asarray(levels, dtype=float)
    phases = 2.0 * math.pi * np.arange(len(levels)) / len(levels)
    swing = 2.0 * np.mean(levels * np.exp(-1j * phases))
    return np.real(admittance * swing * np.exp(1j * phases))


def x_swing(drawn, supplied, x_grid, admittance, rounds=60):
    """X over one period with the load on X beside the quad, by damped fixed-point rounds
    from the solution without it."""
    level, _ = held_x_root(drawn, supplied, x_grid)
    if admittance == 0:
        return level
    for _ in range(rounds):
        loaded = np.asarray(supplied, dtype=float)[:, None] - x_load_current(level, admittance)[None, :]
        update, _ = held_x_root(drawn, loaded, x_grid)
        if np.max(np.abs(update - level)) < 1e-6:
            return update
        level = 0.5 * (level + update)
    raise ValueError("the swing of X with its load did not settle")


def tx_steps(blocks, range_name):
    """Sideband output amplitude (V at the RF port) and the lowest and highest level of
    either X node at each baseband step of the pair table. Each side's X is solved
    sample by sample, and what the quad commutates is read at that X, so a quad that
    commutates less as X falls compresses the output too."""
    table = np.asarray(blocks.pair_swing[range_name], dtype=float)
    supplied = np.asarray(blocks.quad_supply[range_name], dtype=float)
    converted = np.asarray(blocks.quad_converted, dtype=float)
    if converted.shape != supplied.shape:
        raise ValueError("the quad's commutated current does not match the held levels of X")
    outputs, lows, highs = [], [], []
    for step in range(table.shape[2]):
        x_plus = x_swing(table[:, 0, step, :], supplied, blocks.x_grid, blocks.x_load)
        x_minus = x_swing(table[:, 1, step, :], supplied, blocks.x_grid, blocks.x_load)
        differential = (np.interp(x_plus, blocks.x_grid, converted) - np.interp(x_minus, blocks.x_grid, converted)) / 2.0
        outputs.append(abs(blocks.z_t) * 2.0 / math.pi * fundamental_of(differential))
        lows.append(min(x_plus.min(), x_minus.min()))
        highs.append(max(x_plus.max(), x_minus.max()))
    return np.array(outputs), np.array(lows), np.array(highs)


def fundamental_of(samples):
    """Peak amplitude of the first harmonic of one period of evenly spread samples."""
    phases = 2.0 * math.pi * np.arange(len(samples)) / len(samples)
    return abs(2.0 * np.mean(np.asarray(samples) * np.exp(-1j * phases)))


def tx_output_dbm(blocks, range_name, bb_dbm, outputs=None):
    """Upper-sideband power in the 50 ohm RF load. The pair's current at each baseband
    step is solved against the swing of X over one period and commutated at 2/pi by the
    quad into the balun's transimpedance. Between steps the gain is interpolated in dB,
    and under the lowest step it is that step's gain. outputs may hold tx_steps' first
    result, to spare the solve on a sweep."""
    steps = np.asarray(blocks.bb_steps_dbm, dtype=float)
    if bb_dbm > steps[-1] + 1e-9:
        raise ValueError(f"{bb_dbm:.2f} dBm lies above the highest baseband step, {steps[-1]:.2f} dBm")
    if outputs is None:
        outputs = tx_steps(blocks, range_name)[0]
    gains = np.array([dbm(value, LOAD_OHMS) for value in outputs]) - steps
    return float(np.interp(bb_dbm, steps, gains)) + bb_dbm


def tx_gain_db(blocks, range_name, bb_dbm=-20.0, outputs=None):
    return tx_output_dbm(blocks, range_name, bb_dbm, outputs) - bb_dbm


def ip1db_error_db(modelled, measured):
    """Distance in dB of the model's 1 dB point from the transistors', each given as
    (point, reached). A transistor point that was not reached is a lower bound, so only a
    model point under it counts, by how far it lies under."""
    (model_point, _), (point, reached) = modelled, measured
    if not reached:
        return max(point - model_point, 0.0)
    return abs(model_point - point)


# --- LO feedthrough -----------------------------------------------------------

def rx_lo_isolation_db(blocks, offset_volts, lo_dbm=0.0):
    """A threshold offset between the two switches of one side shifts Y by the offset
    while that switch conducts: a square wave at the LO of (2/pi) offset fundamental,
    behind the quad's switching impedance, into the balun."""
    _, ratio = commutation(blocks, lo_dbm)
    z_quad = 1.0 / quad_admittance(blocks, ratio)
    v_open = 2.0 / math.pi * offset_volts
    v_rf = abs(blocks.z_t * v_open / (blocks.z_th + z_quad))
    return lo_dbm - dbm(v_rf, LOAD_OHMS)


def tx_lo_isolation_db(blocks, offset_share, range_name="hg", lo_dbm=0.0):
    """A current offset between the pair's sides is commutated to the LO: (4/pi) of the
    differential DC current into the balun's transimpedance."""
    i_offset = offset_share * blocks.side_current_tx[range_name] / 2.0
    v_rf = abs(blocks.z_t) * 4.0 / math.pi * i_offset
    return lo_dbm - dbm(v_rf, LOAD_OHMS)


# --- parameters on file -------------------------------------------------------

def to_json(blocks):
    """Blocks as plain JSON values: complex numbers as [real, imag], an unreached clip as null."""
    def plain(value):
        if isinstance(value, complex):
            return [value.real, value.imag]
        if isinstance(value, dict):
            return {key: plain(item) for key, item in value.items()}
        if isinstance(value, (list, tuple, np.ndarray)):
            return np.asarray(value, dtype=float).tolist()
        return None if value == math.inf else value
    return {name: plain(getattr(blocks, name)) for name in Blocks.__dataclass_fields__}


TABLES = ("x_grid", "bb_steps_dbm", "pair_swing", "quad_supply", "quad_converted")


def from_json(values):
    def number(value):
        return math.inf if value is None else float(value)

    def table(value):
        array = np.asarray(value, dtype=float)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise ValueError("a model table is empty or holds a value that is not finite")
        return array.tolist()

    fields = {}
    for name in Blocks.__dataclass_fields__:
        if name not in values:
            raise ValueError(f"the model parameters lack {name}")
        value = values[name]
        if name in ("z_th", "z_t", "y_quad", "x_load"):
            fields[name] = complex(*value)
        elif name in TABLES:
            fields[name] = {key: table(item) for key, item in value.items()} if isinstance(value, dict) else table(value)
        elif isinstance(value, dict):
            fields[name] = {key: number(item) for key, item in value.items()}
        else:
            fields[name] = number(value)
    return Blocks(**fields)
