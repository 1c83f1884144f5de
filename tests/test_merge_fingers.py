# ----------------------------------------------------------------------------
# test_merge_fingers.py  Finger merging of extracted netlists
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parent.parent / "layout" / "merge_fingers.py"

spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def transistors(text):
    """Merged devices by length, each with its terminals and parameters."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XF"):
            parameters = {name: float(value) for name, value in (word.split("=") for word in words[6:])}
            parameters["terminals"] = tuple(words[1:5])
            found[parameters["l"]] = parameters
    return found


def test_parallel_fingers_become_one_device():
    text = merge_fingers.merge((CASES / "fingers.spice").read_text())
    assert sum(line.startswith("XF") for line in text.splitlines()) == 2
    by_length = transistors(text)
    assert by_length[0.25]["terminals"] == ("D", "G", "S", "B")
    assert by_length[0.25]["w"] == pytest.approx(6.0)
    assert by_length[0.25]["nf"] == 3
    assert by_length[0.5]["w"] == pytest.approx(1.0)
    assert by_length[0.5]["nf"] == 1


def test_turned_finger_keeps_its_junctions_on_the_right_net():
    device = transistors(merge_fingers.merge((CASES / "fingers.spice").read_text()))[0.25]
    # D carries 0.5 um2 in every finger, S 0.25 um2
    assert device["ad"] == pytest.approx(1.5)
    assert device["as"] == pytest.approx(0.75)
    assert device["pd"] == pytest.approx(9.0)
    assert device["ps"] == pytest.approx(6.0)


def test_other_lines_are_kept():
    text = merge_fingers.merge((CASES / "fingers.spice").read_text())
    assert "X4 D S B sky130_fd_pr__res_high_po_0p35 l=10" in text
    assert "C0 D B 1e-15" in text and "C1 G S 2e-15" in text
    assert text.index(".subckt") < text.index("XF0") < text.index(".ends")


def test_garbled_parameter_fails():
    text = (CASES / "fingers.spice").read_text().replace("w=2 l=0.25", "w=2u2 l=0.25", 1)
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_missing_junction_fails():
    text = (CASES / "fingers.spice").read_text().replace(" ad=0.1 pd=1", "", 1)
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_empty_input_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge((CASES / "empty.txt").read_text())
