# ----------------------------------------------------------------------------
# test_block_benches.py  Block decks and receive blocks on synthetic results
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from kudam import block_benches, model
from kudam.block_benches import BenchError

VALUES = {
    "side_current_rx": 1.5e-3, "x_level_hg": 1.2, "x_level_hl": 1.1,
    "z_x_hg_re": 200.0, "z_x_hl_re": 110.0, "a_buf_hg_mag": 0.8, "a_buf_hl_mag": 0.7, "a_lo": 0.4,
    "y_q_re": 0.01, "y_q_im": 0.002, "z_th_re": 120.0, "z_th_im": 30.0, "z_t_re": 70.0, "z_t_im": 5.0,
    "x_load_re": 2e-4, "x_load_im": 4e-4}
RUN_OUT = {"hg": 0.4e-3, "hl": 1.4e-3}


def printed_text(values):
    return "".join(f"{name} = {value:.6e}\n" for name, value in values.items())


def diode(drawn, current, resistance, level):
    overdrive = 2.0 * current * resistance
    return np.where(drawn < current, level + overdrive * (np.sqrt(np.clip(1 - drawn / current, 0, None)) - 1),
                    level - overdrive - (drawn - current) * 2000.0)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))


class Synthetic(block_benches.Decks):
    """Block benches answered by known curves in place of ngspice: an IF buffer of gain
    two that limits as a tanh at limit volts (None for a linear one)."""
    limit = None

    def run(self, name, replace=None, label=None):
        self.calls.append((name, replace))
        if name == "model_blocks":
            return printed_text(VALUES)
        if name == "model_sweep":
            drawn = np.arange(-0.5e-3, 2.4e-3, 25e-6)
            write_table(self.folder / "model_sweep.txt", {
                "v-sweep": drawn,
                "v(xphg)": diode(drawn, RUN_OUT["hg"], 200.0, 1.2),
                "v(xphl)": diode(drawn, RUN_OUT["hl"], 110.0, 1.1)})
            return ""
        if name == "model_ramp":
            time = np.arange(0.0, 2e-6 + 1e-12, 0.5e-9)
            x_diff = 0.6 * time / 2e-6 * np.sin(2 * math.pi * 10e6 * time)
            if_diff = 2.0 * x_diff if self.limit is None else self.limit * np.tanh(2.0 * x_diff / self.limit)
            write_table(self.folder / "model_ramp.txt", {"time": time, "x_diff": x_diff, "if_diff": if_diff})
            return ""
        raise AssertionError(f"no synthetic answer for {name}")


@pytest.fixture
def decks(tmp_path):
    found = Synthetic(tmp_path, tmp_path, frozenset(), tmp_path)
    object.__setattr__(found, "calls", [])
    return found


# --- receive blocks -------------------------------------------------------------

def test_receive_blocks_of_known_curves(decks):
    receive = block_benches.read_receive(decks)
    assert [name for name, _ in decks.calls] == ["model_blocks", "model_sweep", "model_ramp"]
    assert list(decks.calls[2][1].values()) == [".param x_level=1.1000 x_source=110.00"]

    fields = receive.fields
    assert fields["z_th"] == complex(120.0, 30.0) and fields["y_quad"] == complex(0.01, 0.002)
    assert fields["r_x"] == {"hg": 200.0, "hl": 110.0}
    for name in model.RANGES:
        assert fields["run_out"][name] == pytest.approx(RUN_OUT[name], rel=0.1)
        assert fields["x_fall"][name] == pytest.approx(2000.0, rel=0.3)
    assert fields["buf_clip"] == math.inf and receive.buffer_clip is None
    assert receive.buffer_largest == pytest.approx(1.2, rel=0.05)
    assert receive.values["x_load_im"] == 4e-4


def test_receive_only_blocks_give_the_receive_gain(decks):
    blocks = model.Blocks(**block_benches.read_receive(decks).fields)
    assert blocks.pair_swing is None and blocks.x_load is None
    small, large = model.rx_gain_db(blocks, "hl", -30.0), model.rx_gain_db(blocks, "hl", 0.0)
    assert math.isfinite(small) and large < small


def test_limiting_buffer_clips_at_half_its_differential_level(decks):
    object.__setattr__(decks, "limit", 0.6)
    receive = block_benches.read_receive(decks)
    assert 0.2 < receive.buffer_clip < 0.6
    assert receive.fields["buf_clip"] == pytest.approx(receive.buffer_clip / 2.0)
    assert "1 dB down" in block_benches.buffer_text(receive)


def test_sweep_that_never_runs_out_fails(decks, monkeypatch):
    monkeypatch.setitem(RUN_OUT, "hl", 5e-3)
    with pytest.raises(BenchError, match="hl range"):
        block_benches.read_receive(decks)


def test_missing_ramp_fails(decks, monkeypatch):
    answer = Synthetic.run

    def no_ramp(self, name, replace=None, label=None):
        return "" if name == "model_ramp" else answer(self, name, replace, label)

    monkeypatch.setattr(Synthetic, "run", no_ramp)
    with pytest.raises(BenchError, match="model_ramp.txt"):
        block_benches.read_receive(decks)


# --- printed values ----------------------------------------------------------------

def test_printed_values():
    assert block_benches.printed("a = 1.5\nb = -2e-3\nnoise\n", ["a", "b"]) == {"a": 1.5, "b": -2e-3}


@pytest.mark.parametrize("text, message", [
    ("a = 1\n", "b printed 0 times"),
    ("a = 1\nb = 2\nb = 3\n", "b printed 2 times"),
    ("a = 1\nb = two\n", "not a number"),
    ("a = 1\nb = nan\n", "not finite"),
])
def test_missing_or_garbled_values_fail(text, message):
    with pytest.raises(BenchError, match=message):
        block_benches.printed(text, ["a", "b"])


# --- decks -----------------------------------------------------------------------

def deck_case(folder, monkeypatch):
    """A bench deck that includes a cell file, whose cell the simulated netlist replaces."""
    (folder / "benches").mkdir()
    (folder / "benches" / "cell.spice").write_text(".subckt cell a b\nr1 a b 1k\n.ends cell\n")
    (folder / "benches" / "one.sp").write_text("* one: a deck\n.include cell.spice\nx1 n 0 cell\n"
                                               ".control\nalterparam level=0\nop\nwrdata one.txt v(n)\n.endc\n.end\n")
    (folder / "netlist.spice").write_text(".subckt cell a b\nr1 a b 2k\n.ends cell\n")
    (folder / "header.spice").write_text("* header\n")
    (folder / "run").mkdir()
    monkeypatch.chdir(folder)
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder / "run"))


def test_deck_with_one_line_rewritten(tmp_path, monkeypatch):
    deck_case(tmp_path, monkeypatch)
    decks = block_benches.Decks.from_environment()
    assert decks.cells == {"cell"} and decks.folder == tmp_path / "run"
    written = decks.write("one", {r"^alterparam level=0$": "alterparam level=3",
                                  r"^wrdata one\.txt": "wrdata one_3.txt"}, "one_3")
    assert written == tmp_path / "run" / "one_3.cir"
    text = written.read_text()
    assert text.startswith(f"* one: a deck\n.include {tmp_path / 'header.spice'}\n.include {tmp_path / 'netlist.spice'}\n")
    assert ".subckt cell" not in text
    assert "alterparam level=3\nop\nwrdata one_3.txt v(n)\n" in text


@pytest.mark.parametrize("pattern", [r"^alterparam level=1$", r"^\S+"])
def test_pattern_that_is_not_on_exactly_one_line_fails(tmp_path, monkeypatch, pattern):
    deck_case(tmp_path, monkeypatch)
    with pytest.raises(BenchError, match="expected one line"):
        block_benches.Decks.from_environment().write("one", {pattern: "x"})


def test_decks_without_their_netlist_fail(tmp_path, monkeypatch):
    deck_case(tmp_path, monkeypatch)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST"):
        block_benches.Decks.from_environment()


def test_missing_deck_and_table_fail(tmp_path, monkeypatch):
    deck_case(tmp_path, monkeypatch)
    decks = block_benches.Decks.from_environment()
    with pytest.raises(BenchError, match="no such file"):
        decks.write("two")
    with pytest.raises(BenchError, match="one.txt"):
        decks.table("one.txt", ["v(n)"])


# --- model against transistors -------------------------------------------------------

POINTS = (-20, -12, -8, -6, -4, -2)


def falling(power):
    """A gain that is flat up to -10 dBm and falls 0.5 dB a dB above it, 1 dB down at -8 dBm."""
    return -0.5 * max(power + 10.0, 0.0)


@pytest.mark.parametrize("measured, error", [((-6.0, True), 2.0), ((-10.0, True), 2.0), ((-2.0, False), 6.0),
                                             ((-12.0, False), 0.0)])
def test_model_point_at_the_transistors_powers(measured, error):
    (point, reached, found), lines = block_benches.model_ip1db(falling, POINTS, measured, "receive hl")
    assert (point, reached) == (pytest.approx(-8.0), True)
    assert found == pytest.approx(error)
    assert lines[-1] == "receive hl: at the transistors' powers the model's 1 dB point is -8.00 dBm"
    assert len(lines) == (1 if measured[1] else 2)


def test_model_that_never_compresses_is_a_bound():
    (point, reached, found), lines = block_benches.model_ip1db(lambda power: 0.0, POINTS, (-6.0, True), "receive hl")
    assert (point, reached, found) == (-2.0, False, pytest.approx(4.0))
    assert lines[-1].endswith(", a bound")
