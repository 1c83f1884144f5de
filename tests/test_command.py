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
