# ----------------------------------------------------------------------------
# test_noise_share.py  Noise shares from a small raw file
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parent.parent / "benches" / "noise_share.py"

spec = importlib.util.spec_from_file_location("noise_share", SCRIPT)
noise_share = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_share)


def test_powers_sum_generator_totals_only():
    names, points = noise_share.read_ascii_raw(CASES / "noise_share_spectrum.txt")
    assert len(points) == 2
    row = dict(zip(names, points[1]))
    devices = noise_share.device_powers(row)

    # pair b counts its total once, not its drain generator again; the resistor's
    # body and head add up, and its thermal part is not counted twice
    assert devices["xdut.xcore.xbp"] == pytest.approx(16e-18)
    assert devices["xdut.xcore.xrbp"] == pytest.approx(8e-18)
    assert devices["bench rrf"] == pytest.approx(1e-18)
    assert sum(devices.values()) == pytest.approx(row["onoise_spectrum"] ** 2)


def test_groups():
    grouped = noise_share.group_powers({"xdut.xcore.xbp": 2.0, "xdut.xcore.xrbp": 1.0,
                                        "xdut.xcore.xap": 4.0, "bench rrf": 0.5, "xdut.xbias.xpct": 0.25})
    assert grouped["pair b"] == 2.0
    assert grouped["pair b gate network"] == 1.0
    assert grouped["pair a"] == 4.0
    assert grouped["bench source and loads"] == 0.5
    assert grouped["others"] == 0.25


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "truncated.txt"])
def test_not_a_raw_file_fails(name):
    with pytest.raises(ValueError):
        noise_share.read_ascii_raw(CASES / name)


def test_short_point_fails(tmp_path):
    text = (CASES / "noise_share_spectrum.txt").read_text().splitlines()
    (tmp_path / "short.raw").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(ValueError):
        noise_share.read_ascii_raw(tmp_path / "short.raw")
