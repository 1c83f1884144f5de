# ----------------------------------------------------------------------------
# test_measure.py  Measurement code on signals with known answers
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from kudam import figures, post, tones, waves

CASES = Path(__file__).parent / "cases"
STEP = 5e-12
STOP = post.SETTLE + post.WINDOW


def write_table(path, times, columns):
    names = " ".join(["time", *columns])
    rows = np.column_stack([times, *columns.values()])
    np.savetxt(path, rows, header=names, comments="", fmt="%.12e")
    return path


def if_wave(folder, peak_plus, peak_minus, phase=0.0, extra=None, name="rx.txt"):
    times = np.arange(0.0, STOP + STEP / 2, STEP)
    angle = 2 * math.pi * post.IF_HZ * times + phase
    plus = peak_plus * np.sin(angle)
    minus = -peak_minus * np.sin(angle)
    if extra is not None:
        plus, minus = plus + extra(times), minus + extra(times)
    path = write_table(folder / name, times, {"v(ifp_load)": plus, "v(ifn_load)": minus})
    return waves.read(path, ["v(ifp_load)", "v(ifn_load)"])


def peak_for_gain(gain_db, rf_dbm=-30.0):
    """Peak voltage on each pin for a balanced output of this power gain."""
    watts = 1e-3 * 10 ** ((rf_dbm + gain_db) / 10)
    return math.sqrt(2 * 100 * watts) / 2


# --- conversion gain ---------------------------------------------------------

@pytest.mark.parametrize("gain", [-6.0, 2.0, 5.5])
def test_known_gain_reads_within_005_db(tmp_path, gain):
    wave = if_wave(tmp_path, peak_for_gain(gain), peak_for_gain(gain))
    assert post.rx_gain_db(wave, rf_dbm=-30) == pytest.approx(gain, abs=0.05)


def test_factor_of_two_is_seen(tmp_path):
    wave = if_wave(tmp_path, 2 * peak_for_gain(2.0), 2 * peak_for_gain(2.0))
    assert post.rx_gain_db(wave, rf_dbm=-30) == pytest.approx(2.0 + 20 * math.log10(2), abs=0.05)


def test_swapped_lo_phase_keeps_the_gain(tmp_path):
    straight = if_wave(tmp_path, peak_for_gain(4.0), peak_for_gain(4.0), name="a.txt")
    swapped = if_wave(tmp_path, peak_for_gain(4.0), peak_for_gain(4.0), phase=math.pi, name="b.txt")
    assert post.rx_gain_db(swapped, -30) == pytest.approx(post.rx_gain_db(straight, -30), abs=0.01)


def test_wrong_sign_on_one_pin_collapses_the_gain(tmp_path):
    peak = peak_for_gain(4.0)
    wave = if_wave(tmp_path, peak, -peak)
    assert post.rx_gain_db(wave, -30) < -40


def test_one_dead_pin_loses_6_db(tmp_path):
    wave = if_wave(tmp_path, 2 * peak_for_gain(4.0), 0.0)
    assert post.rx_gain_db(wave, -30) == pytest.approx(4.0, abs=0.05)
    half = if_wave(tmp_path, peak_for_gain(4.0), 0.0, name="half.txt")
    assert post.rx_gain_db(half, -30) == pytest.approx(4.0 - 6.02, abs=0.05)


def test_decaying_step_after_the_settle_is_harmless(tmp_path):
    times = np.arange(0.0, STOP + STEP / 2, STEP)
    ripple = 0.1e-3 * np.sin(2 * math.pi * 5e6 * times)
    residue = 6e-3 * np.exp(-times / 45e-9)
    wave = waves.read(write_table(tmp_path / "supply.txt", times, {"v(d)": ripple + residue}))
    late = tones.amplitude(wave["time"], wave["v(d)"], 5e6, post.SETTLE, post.WINDOW)
    early = tones.amplitude(wave["time"], wave["v(d)"], 5e6, 0.0, post.WINDOW)
    assert late == pytest.approx(0.1e-3, rel=0.05)
    assert early > 2 * 0.1e-3


def test_upper_sideband_power(tmp_path):
    times = np.arange(0.0, 250e-9 + 1e-12 / 2, 1e-12)
    watts = 1e-3 * 10 ** ((-20 + 1.5) / 10)
    peak = math.sqrt(2 * 50 * watts)
    rf = peak * np.sin(2 * math.pi * post.RF_HZ * times) + 3 * peak * np.sin(2 * math.pi * (post.LO_HZ - post.IF_HZ) * times)
    wave = waves.read(write_table(tmp_path / "tx.txt", times, {"v(rf)": rf}))
    assert post.tx_gain_db(wave, bb_dbm=-20, start=50e-9) == pytest.approx(1.5, abs=0.05)


def pin_wave(folder, plus_peak, minus_peak, step=10e-12):
    """IF pins with a 4.86 GHz tone of the given peaks, the wanted IF and a 4.87 GHz tone beside it."""
    times = np.arange(0.0, STOP + step / 2, step)
    wanted = 0.018 * np.sin(2 * math.pi * post.IF_HZ * times)
    beside = 0.03 * np.sin(2 * math.pi * (post.LO_HZ + post.RF_HZ) * times)
    double = np.sin(2 * math.pi * 2 * post.LO_HZ * times + 0.4)
    columns = {"v(ifp_load)": wanted + beside + plus_peak * double, "v(ifn_load)": -wanted + beside + minus_peak * double}
    return waves.read(write_table(folder / "pins.txt", times, columns))


def test_twice_lo_on_each_pin(tmp_path):
    # 24 mV peak into 50 ohm is -22.40 dBm, twice that on the other pin 6.02 dB more
    wave = pin_wave(tmp_path, 0.024, 0.048)
    assert post.pin_dbm(wave, "v(ifp_load)", 2 * post.LO_HZ) == pytest.approx(-22.40, abs=0.05)
    assert post.pin_dbm(wave, "v(ifn_load)", 2 * post.LO_HZ) == pytest.approx(-22.40 + 6.02, abs=0.05)
    assert post.pin_dbm(wave, "v(ifp_load)", post.IF_HZ) == pytest.approx(-24.89, abs=0.05)


def test_no_twice_lo_reads_nothing(tmp_path):
    wave = pin_wave(tmp_path, 0.0, 0.0)
    assert post.pin_dbm(wave, "v(ifp_load)", 2 * post.LO_HZ) < -80


def test_twice_lo_outside_the_run_fails(tmp_path):
    wave = pin_wave(tmp_path, 0.024, 0.024)
    with pytest.raises(SystemExit):
        post.pin_dbm(wave, "v(ifp_load)", 2 * post.LO_HZ, start=post.SETTLE + 10e-9)


def test_incoherent_window_is_refused(tmp_path):
    wave = if_wave(tmp_path, 0.01, 0.01)
    with pytest.raises(waves.WaveError, match="not coherent"):
        tones.amplitude(wave["time"], wave["v(ifp_load)"], 10e6, 250e-9, 150e-9)


def test_window_outside_the_run_is_refused(tmp_path):
    wave = if_wave(tmp_path, 0.01, 0.01)
    with pytest.raises(waves.WaveError, match="not the window"):
        tones.amplitude(wave["time"], wave["v(ifp_load)"], 10e6, STOP - 100e-9, 200e-9)


def test_source_levels():
    assert tones.open_peak_volts(-30) == pytest.approx(0.02, rel=1e-3)
    assert tones.open_peak_volts(0) == pytest.approx(0.6325, rel=1e-3)
    assert tones.available_dbm(tones.open_peak_volts(-20)) == pytest.approx(-20, abs=1e-9)


# --- balun balance ---------------------------------------------------------------

def balun_wave(folder, plus_peak, minus_peak):
    """Balun outputs in antiphase on a common level, with a 20 MHz common-mode tone on both."""
    times = np.arange(0.0, STOP + STEP / 2, STEP)
    angle = 2 * math.pi * post.IF_HZ * times
    even = 0.02 * np.sin(2 * angle)
    columns = {"v(bbp)": 1.3 + plus_peak * np.sin(angle) + even, "v(bbn)": 1.3 - minus_peak * np.sin(angle) + even}
    return waves.read(write_table(folder / "balun.txt", times, columns))


def test_balun_ratio_of_a_known_imbalance(tmp_path):
    wave = balun_wave(tmp_path, 0.1, 0.13)
    ratio = figures.amplitude_ratio(wave, "v(bbn)", "v(bbp)", post.IF_HZ, post.SETTLE, post.WINDOW)
    assert ratio == pytest.approx(1.3, abs=0.005)
    assert figures.imbalance(ratio) == pytest.approx(1.3, abs=0.005)


@pytest.mark.parametrize("plus, minus", [(0.1, 0.2), (0.2, 0.1)])
def test_balun_imbalance_in_both_orders(tmp_path, plus, minus):
    wave = balun_wave(tmp_path, plus, minus)
    ratio = figures.amplitude_ratio(wave, "v(bbn)", "v(bbp)", post.IF_HZ, post.SETTLE, post.WINDOW)
    assert ratio == pytest.approx(minus / plus, rel=0.005)
    assert figures.imbalance(ratio) == pytest.approx(2.0, rel=0.005)


def test_dead_balun_output_fails(tmp_path):
    wave = balun_wave(tmp_path, 0.0, 0.1)
    wave["v(bbp)"] = np.full_like(wave["v(bbp)"], 1.3)
    with pytest.raises(waves.WaveError, match="nothing to compare"):
        figures.amplitude_ratio(wave, "v(bbn)", "v(bbp)", post.IF_HZ, post.SETTLE, post.WINDOW)


@pytest.mark.parametrize("ratio", [0.0, -1.2, float("nan"), float("inf")])
def test_garbled_ratio_fails(ratio):
    with pytest.raises(waves.WaveError):
        figures.imbalance(ratio)


# --- compression, worst, rejection ---------------------------------------------

def compressing(inputs, point):
    """Output powers of a stage of 0 dB gain whose gain falls 1 dB at point."""
    inputs = np.asarray(inputs, dtype=float)
    return inputs - 10 ** ((inputs - point) / 10)


def expanding(inputs, point):
    """Output powers of a stage of 0 dB gain whose gain rises 1 dB at point."""
    inputs = np.asarray(inputs, dtype=float)
    return inputs + 10 ** ((inputs - point) / 10)


POINTS = [-20, -12, -8, -6, -4, -2]


def test_compressing_curve():
    point, reached, direction = figures.input_1db_dbm(POINTS, compressing(POINTS, -5.0))
    assert reached and direction == -1
    assert point == pytest.approx(-5.0, abs=0.3)


def test_expanding_curve_is_a_1db_point_too():
    point, reached, direction = figures.input_1db_dbm(POINTS, expanding(POINTS, -10.0))
    assert reached and direction == +1
    assert point == pytest.approx(-10.0, abs=0.5)
    assert point < -8.0


def test_expansion_then_compression_reads_the_expansion():
    gains = np.array([0.0, 0.4, 1.6, 0.2, -2.0, -4.0])
    point, reached, direction = figures.input_1db_dbm(POINTS, np.array(POINTS) + gains)
    assert reached and direction == +1
    assert point == pytest.approx(-12 + 4 * (1.0 - 0.4) / (1.6 - 0.4), abs=1e-9)


def test_compression_then_expansion_reads_the_compression():
    gains = np.array([0.0, -0.5, -1.5, 0.5, 2.0, 3.0])
    point, reached, direction = figures.input_1db_dbm(POINTS, np.array(POINTS) + gains)
    assert reached and direction == -1
    assert point == pytest.approx(-12 + 4 * (-1.0 + 0.5) / (-1.5 + 0.5), abs=1e-9)


def test_curve_that_never_moves_is_a_lower_bound():
    point, reached, direction = figures.input_1db_dbm(POINTS, np.array(POINTS) + 5.0)
    assert not reached and direction == 0 and point == -2


def test_gain_moves_are_against_the_lowest_input():
    moves = figures.gain_moves_db([-20, -8], [-14.0, -3.0])
    assert list(moves) == pytest.approx([0.0, -1.0])


def test_figure_read_between_points():
    assert figures.at_input([-8, -6], [-40.0, -30.0], -7.0) == pytest.approx(-35.0)
    with pytest.raises(ValueError):
        figures.at_input([-8, -6], [-40.0, -30.0], -1.0)


def test_third_harmonic_level(tmp_path):
    times = np.arange(0.0, STOP + STEP / 2, STEP)
    angle = 2 * math.pi * post.IF_HZ * times
    plus = 0.1 * np.sin(angle) + 0.001 * np.sin(3 * angle)
    wave = waves.read(write_table(tmp_path / "h.txt", times, {"v(ifp_load)": plus, "v(ifn_load)": -plus}),
                      ["v(ifp_load)", "v(ifn_load)"])
    fundamental = post.differential_peak(wave, post.IF_HZ, post.SETTLE, post.WINDOW)
    third = post.differential_peak(wave, 3 * post.IF_HZ, post.SETTLE, post.WINDOW)
    assert post.decibels(third / fundamental) == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("bad", [[-20], [-20, -12, -8, -6, -4, -2, 0], [-8, -12]])
def test_compression_refuses_bad_points(bad):
    with pytest.raises(ValueError):
        figures.input_1db_dbm(bad, [0.0] * len(bad))


@pytest.mark.parametrize("values, expected", [({"rx": 38.0, "tx": 45.0}, ("rx", 38.0)),
                                              ({"rx": 45.0, "tx": 38.0}, ("tx", 38.0))])
def test_worst_lowest_in_both_orders(values, expected):
    assert figures.worst(values) == expected


@pytest.mark.parametrize("values, expected", [({"rx_hg": 9.0, "tx_hg": 6.0}, ("rx_hg", 9.0)),
                                              ({"rx_hg": 6.0, "tx_hg": 9.0}, ("tx_hg", 9.0))])
def test_worst_highest_in_both_orders(values, expected):
    assert figures.worst(values, lowest=False) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        figures.worst({})


def test_rejection():
    assert figures.rejection_db(0.01, 0.316e-3) == pytest.approx(30.0, abs=0.01)
    with pytest.raises(waves.WaveError):
        figures.rejection_db(0.01, 0.0)


# --- peaking and settling ----------------------------------------------------------

def test_peaking_of_a_known_resonance():
    frequencies = np.logspace(6, math.log10(20e9), 400)
    natural, damping = 3e9, 0.25
    s = 2j * math.pi * frequencies / (2 * math.pi * natural)
    response = np.abs(1.0 / (s ** 2 + 2 * damping * s + 1))
    expected = -20 * math.log10(2 * damping * math.sqrt(1 - damping ** 2))
    assert figures.peaking_db(frequencies, response) == pytest.approx(expected, abs=0.1)


def test_flat_response_has_no_peaking():
    frequencies = np.logspace(6, math.log10(20e9), 100)
    assert figures.peaking_db(frequencies, np.ones_like(frequencies)) == pytest.approx(0.0, abs=1e-9)


def test_short_sweep_is_refused():
    frequencies = np.logspace(6, 9, 50)
    with pytest.raises(waves.WaveError):
        figures.peaking_db(frequencies, np.ones_like(frequencies))


def test_settle_time_of_an_exponential():
    times = np.linspace(0, 1500e-9, 15001)
    wave = 0.8 * (1 - np.exp(-times / 100e-9))
    time, settled = figures.settle_time(times, wave, 0.8, 0.01)
    assert settled
    assert time == pytest.approx(100e-9 * math.log(80), rel=0.01)


def test_settle_time_of_a_falling_edge():
    times = np.linspace(0, 1500e-9, 15001)
    wave = 0.8 * np.exp(-times / 100e-9)
    time, settled = figures.settle_time(times, wave, 0.0, 0.01)
    assert settled and time == pytest.approx(100e-9 * math.log(80), rel=0.01)


def test_never_settling_node_is_a_lower_bound():
    times = np.linspace(0, 1500e-9, 1501)
    time, settled = figures.settle_time(times, np.zeros_like(times), 0.8, 0.01)
    assert not settled and time == times[-1]


# --- bad waveform files ---------------------------------------------------------------

@pytest.mark.parametrize("case, message", [("empty.txt", "empty"), ("truncated.txt", "columns"),
                                           ("garbled.txt", "not numeric"), ("no_header.txt", "vector names"),
                                           ("not_finite.txt", "not finite"), ("header_only.txt", "rows of data")])
def test_bad_files_fail(case, message):
    with pytest.raises(waves.WaveError, match=message):
        waves.read(CASES / case, ["v(ifp_load)", "v(ifn_load)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="no such waveform file"):
        waves.read(tmp_path / "absent.txt")


def test_missing_vector_fails(tmp_path):
    wave_path = write_table(tmp_path / "w.txt", np.arange(3.0), {"v(a)": np.zeros(3)})
    with pytest.raises(waves.WaveError, match="no vector"):
        waves.read(wave_path, ["v(b)"])


def test_post_refuses_a_missing_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        post.wave("rx.txt", ["v(ifp_load)"])


def test_post_refuses_a_missing_file(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="no such waveform file"):
        post.wave("rx.txt", ["v(ifp_load)"])


def test_post_refuses_a_nan_figure(capsys):
    with pytest.raises(SystemExit):
        post.report("gain_db", math.nan)


def test_differential_peak_and_its_sign(tmp_path):
    peak = peak_for_gain(0.0)
    straight = if_wave(tmp_path, peak, peak, name="straight.txt")
    crossed = if_wave(tmp_path, peak, -peak, name="crossed.txt")
    assert post.differential_peak(straight, post.IF_HZ, post.SETTLE, post.WINDOW) == pytest.approx(2 * peak, rel=1e-3)
    assert post.differential_peak(crossed, post.IF_HZ, post.SETTLE, post.WINDOW) < 1e-3 * peak


# --- mode-change time -----------------------------------------------------------

SEQUENCE_STEP = 10e-12
EDGE = 300e-9
PERIOD = 100e-9
FINAL = (900e-9, 200e-9)


def gated_tone(envelope, frequency=post.RF_HZ, stop=1100e-9):
    times = np.arange(100e-9, stop + SEQUENCE_STEP / 2, SEQUENCE_STEP)
    return times, envelope(times) * np.sin(2 * math.pi * frequency * times + 0.3)


def settle_ns(times, values, frequency=post.RF_HZ, step=SEQUENCE_STEP):
    time = figures.tone_settle_time(times, values, frequency, EDGE, *FINAL, PERIOD, step=step)
    return 1e9 * time


def test_tone_switched_on_settles_at_89_percent_of_a_window():
    # a window is within 1 dB once 10^(-1/20) of it holds the tone
    times, values = gated_tone(lambda t: 0.02 * (t >= 420e-9))
    assert settle_ns(times, values) == pytest.approx(120 + 89.13, abs=1.1)


def test_tone_falling_to_half_settles_at_88_percent_of_a_window():
    # the reverse edge: the window reads 1 + q of the final tone for a share q still at twice it
    times, values = gated_tone(lambda t: np.where(t < 500e-9, 0.04, 0.02))
    assert settle_ns(times, values) == pytest.approx(200 + 87.80, abs=1.1)


def test_a_late_dropout_sets_the_time():
    # 20 ns without the tone: windows that overlap it by more than 10.87 ns read over 1 dB low
    times, values = gated_tone(lambda t: 0.02 * ((t >= 320e-9) & ~((t >= 700e-9) & (t < 720e-9))))
    assert settle_ns(times, values) == pytest.approx(400 + 9.13 + 100, abs=1.1)


def test_undisturbed_tone_settles_in_one_slide():
    times, values = gated_tone(lambda t: np.full_like(t, 0.02))
    assert settle_ns(times, values) == pytest.approx(1.0, abs=0.01)


def test_intermediate_frequency_tone_after_the_edge():
    times, values = gated_tone(lambda t: 0.02 * (t >= 600e-9), frequency=post.IF_HZ)
    time = settle_ns(times, values, frequency=post.IF_HZ)
    assert 300 + 50 < time < 300 + 100


def test_tone_still_growing_has_not_settled():
    times, values = gated_tone(lambda t: 0.02 * t / 1100e-9)
    with pytest.raises(waves.WaveError, match="has not settled"):
        settle_ns(times, values)


def test_tone_that_drops_in_the_final_window_has_not_settled():
    times, values = gated_tone(lambda t: np.where(t < 1040e-9, 0.02, 0.015))
    with pytest.raises(waves.WaveError, match="not settled|final window"):
        settle_ns(times, values)


def test_missing_tone_fails():
    times, values = gated_tone(lambda t: np.zeros_like(t))
    with pytest.raises(waves.WaveError, match="nothing to settle to"):
        settle_ns(times, values)


def test_final_window_outside_the_run_fails():
    times, values = gated_tone(lambda t: np.full_like(t, 0.02), stop=1000e-9)
    with pytest.raises(waves.WaveError, match="not the window"):
        settle_ns(times, values)


def test_mode_edges_found_in_both_directions():
    times = np.linspace(0, 10, 1001)
    mode = np.where((times > 2.005) & (times < 6.005), 1.8, 0.0)
    assert figures.edge_times(times, mode, 0.9, rising=True) == [pytest.approx(2.005, abs=0.01)]
    assert figures.edge_times(times, mode, 0.9, rising=False) == [pytest.approx(6.005, abs=0.01)]


def line_after(times, delay, rising=True, glitch=None):
    """A line at 0 or 1.8 V that changes 'delay' after an edge at 2, with an optional glitch window."""
    low, high = (0.0, 1.8) if rising else (1.8, 0.0)
    values = np.where(times > 2.0 + delay, high, low)
    if glitch is not None:
        values = np.where((times > glitch[0]) & (times < glitch[1]), high, values)
    return values


@pytest.mark.parametrize("rising", [True, False])
def test_line_delay_of_a_known_edge(rising):
    times = np.linspace(0, 10, 10001)
    values = line_after(times, 0.173, rising)
    assert figures.line_delay(times, values, 0.9, 2.0, 6.0, rising) == pytest.approx(0.173, abs=2e-3)


def test_glitch_before_the_last_crossing_counts_in_the_delay():
    times = np.linspace(0, 10, 10001)
    values = line_after(times, 1.0, glitch=(2.1, 2.2))
    assert figures.line_delay(times, values, 0.9, 2.0, 6.0, True) == pytest.approx(1.0, abs=2e-3)


def test_line_that_never_follows_the_edge_fails():
    times = np.linspace(0, 10, 10001)
    with pytest.raises(waves.WaveError, match="does not rise"):
        figures.line_delay(times, np.zeros_like(times), 0.9, 2.0, 6.0, True)


def test_line_that_returns_before_the_next_edge_fails():
    times = np.linspace(0, 10, 10001)
    values = np.where((times > 2.1) & (times < 3.0), 1.8, 0.0)
    with pytest.raises(waves.WaveError, match="crosses back"):
        figures.line_delay(times, values, 0.9, 2.0, 6.0, True)


def test_line_delay_outside_the_run_fails():
    times = np.linspace(0, 10, 10001)
    with pytest.raises(waves.WaveError, match="not"):
        figures.line_delay(times, line_after(times, 0.1), 0.9, 2.0, 12.0, True)
