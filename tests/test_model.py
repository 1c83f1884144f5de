# ----------------------------------------------------------------------------
# test_model.py  Model stages and block fits on known answers
# ----------------------------------------------------------------------------
import json
import math

import numpy as np
import pytest

from kudam import blocks as fits
from kudam import figures, model


def simple(**changes):
    """A chain whose gains can be worked by hand: no balun impedance, hard switching."""
    values = dict(
        z_th=0j, z_t=complex(50.0, 0.0), y_quad=complex(0.01, 0.0), side_current=1e-3,
        lo_gate_per_volt=100.0, r_x={"hg": 300.0, "hl": 150.0}, run_out={"hg": 1.0, "hl": 1.0},
        x_fall={"hg": 1e3, "hl": 1e3}, x_level={"hg": 0.8, "hl": 0.9}, a_buf={"hg": 0.8, "hl": 0.8}, buf_clip=math.inf,
        a_bb={"hg": 2.0, "hl": 2.0}, bb_clip={"hg": math.inf, "hl": math.inf},
        g_m={"hg": 5e-3, "hl": 5e-3}, pair_clip={"hg": math.inf, "hl": math.inf},
        side_current_tx={"hg": 2e-3, "hl": 2e-3})
    values.update(changes)
    return model.Blocks(**values)


# --- stages -------------------------------------------------------------------

def test_source_peak_of_zero_dbm():
    assert model.source_peak(0.0) == pytest.approx(math.sqrt(0.4))


def test_rapp_is_one_db_down_at_its_clip():
    clip = 0.3
    linear = clip * 10 ** (1 / 20)
    assert model.rapp(linear / 2.0, 2.0, clip) == pytest.approx(clip, rel=1e-9)
    assert model.rapp(1e-4, 2.0, clip) == pytest.approx(2e-4, rel=1e-6)
    assert model.rapp(1e-4, 2.0, math.inf) == pytest.approx(2e-4)


def test_hard_switching_gives_two_over_pi():
    converted, ratio = model.commutation(simple(), 0.0)
    assert converted == pytest.approx(2.0 / math.pi, rel=1e-3)
    assert ratio == pytest.approx(1.0 / math.sqrt(2.0), rel=1e-3)


def test_weak_lo_converts_less():
    strong, _ = model.commutation(simple(), 0.0)
    weak, ratio = model.commutation(simple(lo_gate_per_volt=0.05), 0.0)
    assert weak < 0.6 * strong
    assert ratio > 0.9


def test_quad_is_linear_under_its_current_and_clips_over_it():
    blocks = simple()
    assert model.quad_limit(blocks, 0.5e-3) == pytest.approx(0.5e-3, rel=1e-6)
    assert model.quad_limit(blocks, 3e-3) < 0.85 * 3e-3


def test_x_never_falls_below_vss():
    blocks = simple(run_out={"hg": 0.1e-3, "hl": 0.1e-3}, x_fall={"hg": 1e5, "hl": 1e5})
    # a square wave of 0.8 V peak has a fundamental of 4/pi of it, the most that X can give
    assert model.pair_a_load(blocks, "hg", 5e-3) <= 4.0 / math.pi * 0.8 * 1.0001


def test_pair_a_load_slope_and_sign():
    blocks = simple(run_out={"hg": 1e-3, "hl": 1e-3})
    assert model.pair_a_load(blocks, "hg", 1e-6) == pytest.approx(300.0 * 1e-6, rel=1e-3)
    assert model.pair_a_load(blocks, "hl", 1e-6) == pytest.approx(150.0 * 1e-6, rel=1e-3)
    assert model.pair_a_load(blocks, "hg", 1e-6) > 0


def test_receive_gain_by_hand():
    blocks = simple()
    v_s = model.source_peak(-30.0)
    i_if = 2.0 / math.pi * 0.01 / math.sqrt(2.0) * v_s
    output = 0.8 * 300.0 * i_if
    expected = 10.0 * math.log10((output ** 2 / 50.0) / (v_s ** 2 / 400.0))
    assert model.rx_gain_db(blocks, "hg") == pytest.approx(expected, abs=0.02)
    assert model.rx_gain_db(blocks, "hg") - model.rx_gain_db(blocks, "hl") == pytest.approx(20 * math.log10(2), abs=0.02)


def test_balun_impedance_divides_the_current():
    open_circuit = model.rx_gain_db(simple(), "hg")
    loaded = model.rx_gain_db(simple(z_th=complex(1.0 / (0.01 / math.sqrt(2.0)), 0.0)), "hg")
    assert open_circuit - loaded == pytest.approx(6.02, abs=0.05)


def test_transmit_gain_by_hand():
    blocks = simple()
    expected = 10.0 * math.log10(4.0 * (2.0 / math.pi * 5e-3 * 2.0 * 50.0) ** 2)
    assert model.tx_gain_db(blocks, "hg") == pytest.approx(expected, abs=1e-6)


def test_transmit_isolation_by_hand():
    blocks = simple()
    v_rf = 50.0 * 4.0 / math.pi * 0.01 * 2e-3 / 2.0
    expected = -10.0 * math.log10(v_rf ** 2 / 100.0 / 1e-3)
    assert model.tx_lo_isolation_db(blocks, 0.01) == pytest.approx(expected, abs=1e-6)
    assert model.tx_lo_isolation_db(blocks, 0.02) == pytest.approx(expected - 6.02, abs=0.01)


def test_receive_isolation_falls_6_db_an_octave_of_offset():
    blocks = simple(z_th=complex(100.0, 0.0))
    assert model.rx_lo_isolation_db(blocks, 1e-3) - model.rx_lo_isolation_db(blocks, 2e-3) == pytest.approx(6.02, abs=0.01)


def test_fine_sweep_takes_the_benches_compression_rule():
    powers = np.arange(-30.0, 0.01, 1.0)

    def outputs(gain):
        return [gain(power) + power for power in powers]

    assert figures.input_1db_dbm(powers, outputs(lambda p: -max(p + 10.0, 0.0) * 0.5), most_points=None) == \
        (pytest.approx(-8.0), True, -1)
    assert figures.input_1db_dbm(powers, outputs(lambda p: max(p + 20.0, 0.0) * 0.25), most_points=None) == \
        (pytest.approx(-16.0), True, 1)
    assert figures.input_1db_dbm(powers, outputs(lambda p: 0.0), most_points=None) == (0.0, False, 0)
    with pytest.raises(ValueError):
        figures.input_1db_dbm(powers, outputs(lambda p: 0.0))


def test_parameters_survive_json():
    blocks = simple(z_th=complex(160.0, 41.0))
    again = model.from_json(json.loads(json.dumps(model.to_json(blocks))))
    assert again == blocks


def test_parameters_missing_a_field_fail():
    values = model.to_json(simple())
    del values["g_m"]
    with pytest.raises(ValueError):
        model.from_json(values)


# --- block fits ---------------------------------------------------------------

def test_run_out_of_a_square_law_diode():
    current, resistance = 0.4e-3, 200.0
    overdrive = 2.0 * current * resistance
    drawn = np.arange(-0.5e-3, 1.0e-3, 5e-6)
    level = np.where(drawn < current, 0.8 + overdrive * (np.sqrt(np.clip(1 - drawn / current, 0, None)) - 1),
                     0.8 - overdrive - (drawn - current) * 2000.0)
    knee, fall = fits.run_out(drawn, level)
    assert knee == pytest.approx(current, rel=0.03)
    assert fall > 1000.0


def test_run_out_not_reached():
    drawn = np.linspace(-1e-3, 1e-3, 81)
    assert fits.run_out(drawn, 0.8 - 200.0 * drawn) == (None, None)


def test_clip_level_of_a_limiter():
    inputs = np.linspace(0.05, 1.0, 20)
    outputs = np.array([model.rapp(value, 2.0, 1.2) for value in inputs])
    assert fits.clip_level(inputs, outputs) == pytest.approx(1.2, rel=0.02)
    assert fits.clip_level(inputs, 2.0 * inputs) is None


def test_clip_level_refuses_an_expansion():
    inputs = np.linspace(0.05, 1.0, 20)
    with pytest.raises(ValueError):
        fits.clip_level(inputs, inputs * (1 + inputs))


def test_run_out_of_a_small_current_on_a_coarse_sweep():
    drawn = np.arange(-0.5e-3, 1.0e-3, 25e-6)
    level = np.where(drawn < 0.2e-3, 0.7 + 0.16 * (np.sqrt(np.clip(1 - drawn / 0.2e-3, 0, None)) - 1),
                     0.54 - (drawn - 0.2e-3) * 2000.0)
    knee, fall = fits.run_out(drawn, level)
    assert knee == pytest.approx(0.2e-3, rel=0.15)
    assert fall == pytest.approx(2000.0, rel=0.3)
