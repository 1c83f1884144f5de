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
    a_bb, bb_clip      BB balun differential gain from the 50 ohm source, and its output at
                       1 dB, each {"hg": , "hl": }
    g_m, pair_clip     pair current per side per differential gate volt, and its current at
                       1 dB, each {"hg": , "hl": }
    side_current_tx    pair current per side in transmit, {"hg": , "hl": }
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
    a_bb: dict
    bb_clip: dict
    g_m: dict
    pair_clip: dict
    side_current_tx: dict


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

def rf_current(blocks, rf_dbm, y_switching):
    """Channel current into the quad: the balun's Thevenin source at Y (V = z_t / 50 per
    source volt, by reciprocity) into the quad's switching admittance."""
    v_open = blocks.z_t / SOURCE_OHMS * source_peak(rf_dbm)
    v_y = v_open / (1.0 + blocks.z_th * y_switching)
    return abs(y_switching.real * v_y)


def quad_limit(blocks, i_rf):
    """A side's channel current can't fall below zero, so the RF current clips at I_s."""
    side = np.maximum(blocks.side_current + i_rf * np.cos(PHASES), 0.0)
    return fundamental(side - blocks.side_current)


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
    i_if = converted * quad_limit(blocks, i_rf)
    v_out = if_output(blocks, range_name, pair_a_load(blocks, range_name, i_if))
    return dbm(v_out, LOAD_OHMS) + 3.0103 - rf_dbm


# --- transmit -----------------------------------------------------------------

def bb_gate(blocks, range_name, bb_dbm):
    return rapp(source_peak(bb_dbm), blocks.a_bb[range_name], blocks.bb_clip[range_name])


def pair_current(blocks, range_name, v_gate):
    return rapp(v_gate, blocks.g_m[range_name], blocks.pair_clip[range_name])


def tx_output_dbm(blocks, range_name, bb_dbm):
    """Upper-sideband power in the 50 ohm RF load: the pair's current, commutated at 2/pi
    by the triode quad, through the balun's transimpedance."""
    v_gate = bb_gate(blocks, range_name, bb_dbm)
    i_sideband = 2.0 / math.pi * pair_current(blocks, range_name, v_gate)
    return dbm(abs(blocks.z_t) * i_sideband, LOAD_OHMS)


def tx_gain_db(blocks, range_name, bb_dbm=-20.0):
    return tx_output_dbm(blocks, range_name, bb_dbm) - bb_dbm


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
        return None if value == math.inf else value
    return {name: plain(getattr(blocks, name)) for name in Blocks.__dataclass_fields__}


def from_json(values):
    def number(value):
        return math.inf if value is None else float(value)
    fields = {}
    for name in Blocks.__dataclass_fields__:
        if name not in values:
            raise ValueError(f"the model parameters lack {name}")
        value = values[name]
        if name in ("z_th", "z_t", "y_quad"):
            fields[name] = complex(*value)
        elif isinstance(value, dict):
            fields[name] = {key: number(item) for key, item in value.items()}
        else:
            fields[name] = number(value)
    return Blocks(**fields)
