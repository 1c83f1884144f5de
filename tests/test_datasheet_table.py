# ----------------------------------------------------------------------------
# test_datasheet_table.py  Results table from a small sign-off run
# ----------------------------------------------------------------------------
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "datasheet"
CONFIGS = ["tests/cases/datasheet/small.toml", "tests/cases/datasheet/block.toml"]
RUN = "CI run of commit 0000000"

spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "scripts" / "datasheet_table.py")
datasheet_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_table)


def rows_by_label(results, configs=CONFIGS):
    rows, text = datasheet_table.build(results, configs, RUN)
    return {row["label"].split(" (`")[0]: row for row in rows}, text


@pytest.fixture
def run(tmp_path):
    """A copy of the small run that a test may damage."""
    shutil.copytree(CASE / "run", tmp_path / "run")
    return tmp_path / "run"


# --- figures -----------------------------------------------------------------

def test_typical_and_worst_of_a_minimum():
    rows, _ = rows_by_label(CASE / "run")
    gain = rows["Down-conversion gain, high-gain range"]
    assert (gain["limit"], gain["typical"], gain["worst"], gain["where"]) == ("at least 2 dB", "4.60 dB", "3.10 dB", "ss_cold")


def test_worst_of_a_window_is_the_reports_not_the_lowest():
    # 7.2 dB lies 0.3 dB under its maximum, 4.9 dB 0.4 dB over its minimum
    rows, _ = rows_by_label(CASE / "run")
    step = rows["Receive gain step"]
    assert (step["limit"], step["worst"], step["where"]) == ("4.5 to 7.5 dB", "7.20 dB", "ss_cold")


def test_mismatch_row_has_its_worst_sample_and_no_typical():
    rows, _ = rows_by_label(CASE / "run")
    isolation = rows["LO-to-RF isolation, 2 samples"]
    assert (isolation["typical"], isolation["worst"], isolation["where"]) == ("", "48.25 dB", "tt, sample 2")


def test_typical_only_row():
    rows, _ = rows_by_label(CASE / "run")
    power = rows["Supply power, worst setting"]
    assert (power["typical"], power["worst"], power["where"], power["limit"]) == ("10.50 mW", "", "tt only", "at most 12 mW")


def test_statuses():
    rows, _ = rows_by_label(CASE / "run")
    assert rows["Down-conversion gain, high-gain range"]["status"] == "met"
    assert rows["Noise figure estimate"]["status"] == "missed, stretch, gates nothing"
    assert rows["Model against transistors, receive gain"]["status"] == "pending"
    assert rows["Model against transistors, receive gain"]["worst"] == ""


def test_own_row_without_a_label_takes_its_about_and_unit():
    rows, _ = rows_by_label(CASE / "run")
    startup = rows["Settled after the supply ramp"]
    assert (startup["typical"], startup["worst"]) == ("700 ns", "913 ns")


def test_sources_of_a_mixed_and_a_drawn_run():
    rows, text = rows_by_label(CASE / "run")
    assert rows["Down-conversion gain, high-gain range"]["source"] == "core extracted"
    assert rows["IF buffer gain, buffer alone"]["source"] == "IF buffer extracted"
    assert "the core are simulated from their extracted layouts and the bias network from their schematics" in text
    assert RUN in text and "scripts/datasheet_table.py" in text


# --- model figures -----------------------------------------------------------

def test_model_figures_are_the_models_with_the_lowest_in_both_orders():
    rows, _ = rows_by_label(CASE / "run")
    receive = rows["Down-conversion gain, high-gain range"]
    model_receive = rows["Down-conversion gain, high-gain range, model"]
    model_transmit = rows["Up-conversion gain, model"]
    assert receive["source"] != "model"
    assert (model_receive["source"], model_receive["status"]) == ("model", "model figure, not judged")
    assert (model_receive["typical"], model_receive["worst"], model_receive["where"]) == ("4.20 dB", "3.40 dB", "ss_cold")
    assert (model_transmit["worst"], model_transmit["where"]) == ("1.10 dB", "tt")
    assert model_receive["limit"] == "at least 2 dB"


def test_model_figure_without_a_row_has_no_limit():
    rows, _ = rows_by_label(CASE / "run")
    compression = rows["Input 1 dB point, transmit, model"]
    assert (compression["limit"], compression["worst"], compression["source"]) == ("", "-9.50 dBm", "model")


def test_model_expansion_and_bound_are_named(run):
    append(run / "small" / "spec" / "model" / "tt" / "command.log",
           "rx_ip1db_hg_dbm = -14.7\nrx_ip1db_hg_reached = 1.0\nrx_ip1db_hg_direction = 1.0\n"
           "rx_ip1db_hl_dbm = 5.0\nrx_ip1db_hl_reached = 0.0\nrx_ip1db_hl_direction = 0.0\n")
    rows, _ = rows_by_label(run)
    assert "Input 1 dB point, receive, high-gain range, an expansion at tt, model" in rows
    assert "Input 1 dB point, receive, high-linearity range, a bound where not reached, model" in rows


def test_model_row_of_another_bench_is_the_models():
    rows, _ = rows_by_label(CASE / "run")
    compression = rows["Model against transistors, receive 1 dB point, high-linearity range"]
    assert (compression["typical"], compression["worst"], compression["where"]) == ("0.41 dB", "0.57 dB", "ss_cold")
    assert compression["source"] == "model, against core extracted"
    assert rows["Down-conversion gain, high-gain range"]["source"] == "core extracted"


@pytest.mark.parametrize("figure, expected", [
    ("model.rx_gain_error_db", True),
    ("rx_compression.model_ip1db_error_db", True),
    ("rx_compression.ip1db_dbm", False),
    ("model_rx.gain_db", False),
])
def test_model_figures_by_bench_and_name(figure, expected):
    assert datasheet_table.is_model_figure(figure) is expected


def test_run_without_the_model_bench(run):
    shutil.rmtree(run / "small" / "spec" / "model")
    rows, _ = rows_by_label(run)
    assert not any(row["source"] == "model" for row in rows.values())
    assert len(rows) == 9


# --- documents ---------------------------------------------------------------

def test_tables_replace_only_the_text_between_markers(tmp_path):
    rows, text = datasheet_table.build(CASE / "run", CONFIGS, RUN)
    for name, begin, end, writer in (("page.rst", datasheet_table.RST_BEGIN, datasheet_table.RST_END, datasheet_table.rst),
                                      ("page.md", datasheet_table.MD_BEGIN, datasheet_table.MD_END, datasheet_table.markdown)):
        page = tmp_path / name
        shutil.copy(CASE / name, page)
        datasheet_table.replace_between(page, begin, end, writer(rows, text))
        written = page.read_text()
        assert "stale table" not in written
        assert written.startswith((CASE / name).read_text().split(begin)[0])
        assert written.endswith("\n\nText after the table.\n")
        assert "3.10 dB" in written and RUN in written


def test_page_without_markers_fails(tmp_path):
    page = tmp_path / "page.rst"
    page.write_text("no markers here\n")
    with pytest.raises(datasheet_table.ReportError, match="markers"):
        datasheet_table.replace_between(page, datasheet_table.RST_BEGIN, datasheet_table.RST_END, "table")


# --- unreadable runs ---------------------------------------------------------

@pytest.mark.parametrize("damage, message", [
    (lambda run: (run / "small" / "report.json").unlink(), "report.json"),
    (lambda run: (run / "small" / "report.json").write_text("{ cut short"), "not JSON"),
    (lambda run: (run / "small" / "report.json").write_text('{"verdict": "PASS"}'), "no spec check"),
    (lambda run: (run / "small" / "spec" / "values.csv").unlink(), "values.csv"),
    (lambda run: (run / "small" / "spec" / "values.csv").write_text("name,value\n"), "header"),
    (lambda run: append(run / "small" / "spec" / "values.csv", "rx_gain,ff_hot,n/a,dB,schematic\n"), "holds 'n/a'"),
    (lambda run: append(run / "small" / "spec" / "values.csv", "rx_gain,ff_hot,4.0\n"), "fields"),
    (lambda run: append(run / "small" / "spec" / "values.csv", "tx_gain,tt,1.0,dB,schematic\n"), "lacks: tx_gain"),
    (lambda run: append(run / "small" / "spec" / "model" / "tt" / "command.log", "tx_gain_hg_db = nan_dB\n"), "not a figure"),
    (lambda run: (run / "small" / "spec" / "model" / "tt" / "command.log").write_text("crashed\n"), "no figure"),
    (lambda run: append(run / "small" / "spec" / "model" / "tt" / "command.log", "mystery_db = 1.0\n"), "no label"),
    (lambda run: (run / "small" / "report.json").write_text(
        (CASE / "run" / "small" / "report.json").read_text().replace('"spec.rx_gain": 3.1', '"spec.rx_gain": 2.9')),
     "none of its values"),
    (lambda run: (run / "small" / "report.json").write_text(
        (CASE / "run" / "small" / "report.json").read_text().replace("stretch row rx_noise_figure", "row")),
     "rx_noise_figure"),
])
def test_unreadable_run_fails(run, damage, message):
    damage(run)
    with pytest.raises(datasheet_table.ReportError, match=message):
        datasheet_table.build(run, CONFIGS, RUN)


def append(path, line):
    with path.open("a") as handle:
        handle.write(line)
