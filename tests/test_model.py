# ----------------------------------------------------------------------------
# test_model.py  Model stages and block fits on known answers
# ----------------------------------------------------------------------------
import json
import math

import numpy as np
import pytest

from kudam import blocks as fits
from kudam import figures, model


LEVELS = [0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6]
X_REST = 1.2
STEPS_DBM = [-30.0, -20.0, -10.0]
SAMPLES = 32
PHASES = 2.0 * math.pi * np.arange(SAMPLES) / SAMPLES


def pair_table(amplitudes, minus_share=1.0, shape=lambda level, current: current):
    """Pair signal current [level][side][step][sample], a sine of each amplitude on P and
    its opposite, scaled by minus_share, on N; shape bends it with the level of X."""
    return [[[[shape(level, sign * amplitude * math.sin(phase)) for phase in PHASES]
              for amplitude in amplitudes]
             for sign in (1.0, -minus_share)]
            for level in LEVELS]


def linear_quad(ohms):
    """Current that a quad of this baseband resistance supplies to X about X_REST."""
    return [(X_REST - level) / ohms for level in LEVELS]


def simple(**changes):
    """A chain whose gains can be worked by hand: no balun impedance, hard switching, a
    transmit pair of 5 mA per volt of source and a 400 ohm quad."""
    volts = [model.source_peak(power) for power in STEPS_DBM]
    swing = pair_table([5e-3 * value for value in volts])
    values = dict(
        z_th=0j, z_t=complex(50.0, 0.0), y_quad=complex(0.01, 0.0), side_current=1e-3,
        lo_gate_per_volt=100.0, r_x={"hg": 300.0, "hl": 150.0}, run_out={"hg": 1.0, "hl": 1.0},
        x_fall={"hg": 1e3, "hl": 1e3}, x_level={"hg": 0.8, "hl": 0.9}, a_buf={"hg": 0.8, "hl": 0.8}, buf_clip=math.inf,
        a_bb={"hg": 2.0, "hl": 2.0}, g_m={"hg": 5e-3, "hl": 5e-3}, side_current_tx={"hg": 2e-3, "hl": 2e-3},
        x_grid=LEVELS, bb_steps_dbm=STEPS_DBM, pair_swing={"hg": swing, "hl": swing},
        quad_supply={"hg": linear_quad(400.0), "hl": linear_quad(400.0)}, quad_converted=linear_quad(400.0),
        x_load=0j)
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


def test_quad_is_linear_small_and_compresses_under_twice_its_current():
    blocks = simple(z_th=complex(100.0, 0.0))
    y = complex(0.01, 0.0)
    small = model.rf_current(blocks, -40.0, y)
    v_open = 50.0 / 50.0 * model.source_peak(-40.0)
    assert small == pytest.approx(0.01 * v_open / 2.0, rel=1e-3)
    # narrow pulses of mean I_s on each side at a large drive, whose fundamental tends to 2 I_s
    large = model.rf_current(blocks, 20.0, y)
    assert 4.0 / math.pi * 1e-3 < large < 2e-3
    assert model.rf_current(blocks, 0.0, y) < large


def test_quad_steering_keeps_the_mean_current_of_the_tap():
    blocks = simple()
    assert model.quad_steering(np.array([1e-6, -1e-6]), blocks, 0.01) == pytest.approx([1e-8, -1e-8], rel=1e-6)
    # both sides on: the common level falls to sqrt(V0^2 - A^2 / 8), with V0 = I_s / g = 0.1 V
    # and k = g^2 / I_s = 0.1 A/V^2, so the current is k * level * v
    swing = 0.1 * np.cos(model.PHASES)
    level = math.sqrt(0.1 ** 2 - 0.1 ** 2 / 8.0)
    current = model.quad_steering(swing, blocks, 0.01)
    assert current == pytest.approx(0.1 * level * swing, rel=1e-6)
    assert model.fundamental(current) < 0.01 * 0.1
    assert model.quad_steering(-swing, blocks, 0.01) == pytest.approx(-current, rel=1e-9)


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
    # 5 mA per source volt on each side, commutated at 2/pi into 50 ohm
    expected = 10.0 * math.log10(4.0 * (2.0 / math.pi * 5e-3 * 50.0) ** 2)
    assert model.tx_gain_db(simple(), "hg", -30.0) == pytest.approx(expected, abs=1e-3)
    assert model.tx_gain_db(simple(), "hg", -40.0) == pytest.approx(expected, abs=1e-3)


def test_x_swings_through_the_quad_by_ohms_law():
    drawn = np.array(pair_table([0.5e-3]))[:, 0, 0, :]
    level, current = model.held_x_root(drawn, linear_quad(400.0), LEVELS)
    assert level == pytest.approx(X_REST - 400.0 * 0.5e-3 * np.sin(PHASES), abs=1e-9)
    assert current == pytest.approx(0.5e-3 * np.sin(PHASES), abs=1e-12)


def test_x_past_the_held_levels_stops_at_the_last():
    drawn = np.array(pair_table([3e-3]))[:, 0, 0, :]
    level, _ = model.held_x_root(drawn, linear_quad(400.0), LEVELS)
    assert level.min() == pytest.approx(LEVELS[0])
    assert level.max() == pytest.approx(LEVELS[-1])


def test_held_tables_that_do_not_match_fail():
    drawn = np.array(pair_table([0.5e-3]))[:, 0, 0, :]
    with pytest.raises(ValueError):
        model.held_x_root(drawn[:-1], linear_quad(400.0), LEVELS)
    with pytest.raises(ValueError):
        model.held_x_root(drawn, linear_quad(400.0), LEVELS[::-1])
    with pytest.raises(ValueError):
        model.tx_steps(simple(quad_converted=linear_quad(400.0)[:-1]), "hg")


def test_quad_that_commutates_half_below_a_level_compresses():
    # under 1.0 V the quad passes half of the current that it takes from X
    half = [current * (0.5 if level < 1.0 else 1.0) for level, current in zip(LEVELS, linear_quad(400.0))]
    blocks = simple(quad_converted=half)
    gains = [model.tx_gain_db(blocks, "hg", power) for power in STEPS_DBM]
    assert gains[0] == pytest.approx(model.tx_gain_db(simple(), "hg", -30.0), abs=1e-3)

    # at -10 dBm X falls 0.4 V below its rest, so the part under 1.0 V is worked by hand
    volts = model.source_peak(-10.0)
    x_plus = X_REST - 400.0 * 5e-3 * volts * np.sin(PHASES)
    x_minus = X_REST + 400.0 * 5e-3 * volts * np.sin(PHASES)
    converted = lambda x: np.interp(x, LEVELS, half)
    by_hand = model.fundamental_of((converted(x_plus) - converted(x_minus)) / 2.0)
    assert by_hand < 0.9 * 5e-3 * volts
    expected = 20.0 * math.log10(by_hand / (5e-3 * volts))
    assert gains[2] - gains[0] == pytest.approx(expected, abs=0.01)


def test_pair_that_leaves_saturation_compresses_on_its_own_side():
    # the pair's current falls to nothing as X falls to 0.2 V
    def saturating(level, current):
        return current if current < 0 or level >= 1.0 else current * (level - 0.2) / 0.8
    blocks = simple(pair_swing={"hg": pair_table([5e-3 * model.source_peak(p) for p in STEPS_DBM],
                                                 shape=saturating), "hl": simple().pair_swing["hl"]})
    assert model.tx_gain_db(blocks, "hg", -30.0) == pytest.approx(model.tx_gain_db(blocks, "hl", -30.0), abs=0.01)
    assert model.tx_gain_db(blocks, "hg", -10.0) < model.tx_gain_db(blocks, "hl", -10.0) - 0.5


def test_unbalanced_drive_is_the_mean_of_its_sides():
    volts = [model.source_peak(power) for power in STEPS_DBM]
    unbalanced = pair_table([5e-3 * value for value in volts], minus_share=0.5)
    blocks = simple(pair_swing={"hg": unbalanced, "hl": unbalanced})
    expected = 20.0 * math.log10(0.75)
    assert model.tx_gain_db(blocks, "hg", -30.0) - model.tx_gain_db(simple(), "hg", -30.0) == \
        pytest.approx(expected, abs=0.01)


def test_capacitance_on_x_takes_its_share_of_the_current():
    # 400 ohm against 20 pF at 10 MHz: the quad keeps 1 / |1 + j w R C| of the pair's current
    admittance = 2j * math.pi * 10e6 * 20e-12
    loaded = simple(x_load=admittance)
    expected = -20.0 * math.log10(abs(1.0 + 400.0 * admittance))
    assert model.tx_gain_db(loaded, "hg", -30.0) - model.tx_gain_db(simple(), "hg", -30.0) == \
        pytest.approx(expected, abs=0.02)


def test_transmit_power_over_the_table_fails():
    with pytest.raises(ValueError):
        model.tx_output_dbm(simple(), "hg", -9.0)


def test_ip1db_error_both_ways_and_against_a_bound():
    assert model.ip1db_error_db((-19.0, True), (-21.0, True)) == pytest.approx(2.0)
    assert model.ip1db_error_db((-21.0, True), (-19.0, True)) == pytest.approx(2.0)
    assert model.ip1db_error_db((-4.0, True), (-6.0, False)) == 0.0
    assert model.ip1db_error_db((-9.0, True), (-6.0, False)) == pytest.approx(3.0)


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


def test_garbled_table_fails():
    values = model.to_json(simple())
    values["quad_converted"][2] = float("nan")
    with pytest.raises(ValueError):
        model.from_json(values)
    values = model.to_json(simple())
    values["x_grid"] = []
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


def test_crossing_and_projection():
    levels = np.linspace(1.6, 0.2, 15)
    current = (1.3 - levels) / 400.0
    assert fits.crossing(levels, current) == pytest.approx(1.3)
    with pytest.raises(ValueError):
        fits.crossing(levels, np.abs(current) + 1e-3)
    tones_at_lo = -2j * current
    assert fits.signed_projection(tones_at_lo, current) == pytest.approx(2.0 * current)
    assert fits.signed_projection(-tones_at_lo, current) == pytest.approx(2.0 * current)


def test_grid_must_lie_inside_the_sweep():
    levels = np.linspace(1.6, 0.2, 15)
    assert fits.on_grid(levels, 2.0 * levels, [0.4, 1.0]) == pytest.approx([0.8, 2.0])
    with pytest.raises(ValueError):
        fits.on_grid(levels, levels, [0.1, 1.0])


def test_window_means_of_a_ramp():
    times = np.linspace(0.0, 1e-6, 1001)
    wave = {"time": times, "ramp": times * 1e6}
    middles, means = fits.window_means(wave, "ramp", 0.0, 1e-6, 0.1e-6)
    assert len(means) == 10
    assert means == pytest.approx(middles * 1e6, rel=1e-6)
