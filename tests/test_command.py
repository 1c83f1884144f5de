# ----------------------------------------------------------------------------
# test_command.py  Shared steps of the command benches
# ----------------------------------------------------------------------------
import pytest

from kudam import command
from kudam.command import CommandError


@pytest.mark.parametrize("word, value", [("2181n", 2.181e-6), ("1.5us", 1.5e-6), ("10p", 1e-11),
                                         ("2e-6", 2e-6), ("3meg", 3e6), ("4", 4.0)])
def test_spice_numbers(word, value):
    assert command.spice_number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["", "n", "2181x", "1.2.3n", "{stop}"])
def test_garbled_spice_numbers_fail(word):
    with pytest.raises(CommandError):
        command.spice_number(word)


def test_run_that_reached_its_stop():
    command.check_run_end("some line\nrun_end 2.181e-06\n", 2.181e-6)


@pytest.mark.parametrize("text", ["", "run_end 1.0e-06\n", "run_end x\n", "run_end 2.2e-06\nrun_end 2.2e-06\n"])
def test_short_or_missing_run_fails(text):
    with pytest.raises(CommandError):
        command.check_run_end(text, 2.181e-6)


# --- stimulus decks --------------------------------------------------------------------

def stimulus_case(folder, monkeypatch, control):
    """A stimulus that includes a top cell, whose inner cell the simulated netlist replaces."""
    (folder / "cell.spice").write_text(".subckt cell a b\nr1 a b 1k\n.ends cell\n")
    (folder / "top.spice").write_text(".include cell.spice\n.subckt top a\nx1 a 0 cell\n.ends top\n")
    (folder / "deck.sp").write_text(f"* deck\n.include top.spice\nx1 n top\n.control\n{control}.endc\n.end\n")
    (folder / "netlist.spice").write_text(".subckt cell a b\nxn a a b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends cell\n")
    (folder / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "netlist.spice"))
    return folder / "deck.sp"


def test_stimulus_of_the_simulated_netlist(tmp_path, monkeypatch):
    deck = stimulus_case(tmp_path, monkeypatch, "op\ntran 1n 200n\nwrdata out.txt v(n)\n")
    stimulus = command.read_stimulus(deck)
    assert [device.name for device in stimulus.devices] == ["x1.x1.xn"]
    assert stimulus.pairs == [("0", "n")]
    assert (stimulus.tran, stimulus.stop) == (1, pytest.approx(200e-9))
    written = stimulus.deck(tmp_path / "run.cir", ["alterparam x=1", *stimulus.steps]).read_text()
    assert written.startswith("* deck\n.include ")
    assert ".subckt cell" not in written and "alterparam x=1\nop\ntran 1n 200n\n" in written


@pytest.mark.parametrize("control", ["op\n", "tran 1n 200n\ntran 1n 300n\n", "tran 1n\n"])
def test_stimulus_without_one_whole_tran_fails(tmp_path, monkeypatch, control):
    deck = stimulus_case(tmp_path, monkeypatch, control)
    with pytest.raises(CommandError, match="exactly one tran"):
        command.read_stimulus(deck)


def test_stimulus_without_its_netlist_fails(tmp_path, monkeypatch):
    deck = stimulus_case(tmp_path, monkeypatch, "tran 1n 200n\n")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(CommandError, match="SIGNOFF_NETLIST"):
        command.read_stimulus(deck)
