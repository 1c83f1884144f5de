# ----------------------------------------------------------------------------
# test_plots.py  Datasheet curves from small synthetic inputs
# ----------------------------------------------------------------------------
import importlib.util
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "plots"
NAMES = ("ifbuf_response", "rx_gain_vs_rf_power", "tx_out_vs_bb_power", "gain_vs_lo_power", "lo_feedthrough_vs_offset")

spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


@pytest.fixture
def inputs(tmp_path):
    """A copy of the synthetic records and run that a test may damage."""
    shutil.copytree(CASE, tmp_path / "case")
    (tmp_path / "out").mkdir()
    return tmp_path / "case", tmp_path / "out"


def draw(case, out):
    plots.main(["--results", str(case / "run" / "kudam"), "--records", str(case / "records"),
                "--out", str(out), "--run", "test run"])


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


def test_every_plot_is_small(inputs):
    case, out = inputs
    draw(case, out)
    for name in NAMES:
        path = out / f"{name}.png"
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 60_000


def test_missing_inputs_are_named_and_fail_after_the_rest(inputs, capsys):
    case, out = inputs
    (case / "records" / "gain_vs_lo_power.csv").unlink()
    (case / "records" / "tx_out_vs_bb_power.csv").unlink()
    shutil.rmtree(case / "run" / "kudam" / "spec" / "model")
    with pytest.raises(SystemExit) as failure:
        draw(case, out)
    assert failure.value.code not in (0, None)
    errors = capsys.readouterr().err
    assert "gain_vs_lo_power.csv" in errors
    assert "tx_out_vs_bb_power.csv" in errors and "model" in errors
    assert (out / "ifbuf_response.png").is_file() and (out / "lo_feedthrough_vs_offset.png").is_file()
    assert not (out / "gain_vs_lo_power.png").exists() and not (out / "tx_out_vs_bb_power.png").exists()


def test_missing_typical_loop_response_is_named(inputs, capsys):
    case, out = inputs
    shutil.rmtree(case / "run" / "kudam" / "spec" / "ifbuf_loop")
    with pytest.raises(SystemExit):
        draw(case, out)
    assert "ifbuf_loop.txt" in capsys.readouterr().err


@pytest.mark.parametrize("name, text, message", [
    ("rx_gain_vs_rf_power.csv", "# corner: tt\nrf_dbm,gain_db\n-30,4\n-20,4\n", "columns"),
    ("gain_vs_lo_power.csv", "# corner: tt\nlo_dbm,gain_hg_db,gain_hl_db\n-6,2,-3\n0,four,-1\n", "not numeric"),
    ("lo_feedthrough_vs_offset.csv", "quad_offset_mv,rx_isolation_db,pair_offset_pct,tx_isolation_db\n0.1,70,0.1,60\n", "two rows"),
    ("rx_gain_vs_rf_power.csv", "rf_dbm,gain_hg_db,gain_hl_db\n-30,4.5,-1\n-20,4.4,-1\n", "corner"),
])
def test_garbled_record_fails(inputs, capsys, name, text, message):
    case, out = inputs
    (case / "records" / name).write_text(text)
    with pytest.raises(SystemExit):
        draw(case, out)
    assert message in capsys.readouterr().err


def test_garbled_bench_line_fails(inputs, capsys):
    case, out = inputs
    log = case / "run" / "kudam" / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text() + "transistors: transmit hg -5 dBm out clipped\n")
    with pytest.raises(SystemExit):
        draw(case, out)
    assert "unparsed line" in capsys.readouterr().err


# --- transistor points ---------------------------------------------------------

def test_receive_points_are_the_small_signal_gain_plus_the_move():
    # the model's lines and figures beside them are not points
    powers, gains = plots.receive_points(CASE / "run" / "kudam" / "spec", "tt")
    assert list(powers) == [-20, -8, -2]
    assert gains == pytest.approx([-1.0, -1.25, -2.5])


def test_garbled_receive_point_fails(inputs):
    case, _ = inputs
    log = case / "run" / "kudam" / "spec" / "rx_compression" / "tt" / "command.log"
    log.write_text(log.read_text() + "rx_compression: -4 dBm  gain moved n/a\n")
    with pytest.raises(plots.Unreadable, match="unparsed line"):
        plots.receive_points(case / "run" / "kudam" / "spec", "tt")


def test_receive_points_of_another_corner_are_missing():
    with pytest.raises(plots.Missing, match="ss_cold"):
        plots.receive_points(CASE / "run" / "kudam" / "spec", "ss_cold")


def test_transmit_points_by_range():
    points = plots.transmit_points(CASE / "run" / "kudam" / "spec", "tt")
    assert sorted(points) == ["hg", "hl"]
    assert list(points["hg"][1]) == [-18.5, -9.5]
    assert list(points["hl"][0]) == [-20, -10]


def test_record_comments_and_columns():
    comments, table = plots.record(CASE / "records" / "rx_gain_vs_rf_power.csv", ("rf_dbm", "gain_hg_db", "gain_hl_db"))
    assert comments == {"generator": "synthetic test record", "corner": "tt"}
    assert np.array_equal(table["gain_hl_db"], [-1.0, -1.0, -1.2, -2.3])
