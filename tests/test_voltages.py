# ----------------------------------------------------------------------------
# test_voltages.py  Device voltages from netlists and known waveforms
# ----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

from kudam import voltages
from kudam.voltages import NetlistError, Transistor

CASES = Path(__file__).parent / "cases"


def run_reduction(folder, pairs, sources, extra=()):
    """Runs the bench's reduction lines on a deck of PWL sources and returns ngspice's output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    lines = ["* known waveforms", *sources,
             ".control", *voltages.save_lines(pairs), "tran 10p 3n 0 10p",
             *voltages.reduction_lines(pairs), *extra, ".endc", ".end"]
    deck = folder / "known.cir"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    return result.stdout + result.stderr


# a rises to 1.9 V and falls back, b falls from 1.0 to -0.6 V, c stays at 0.5 V
SOURCES = ["va a 0 pwl(0 0.2 1n 1.9 2n 0.2)",
           "vb b 0 pwl(0 1.0 1.5n 1.0 2.5n -0.6)",
           "vc c 0 0.5",
           "ra a 0 1k", "rb b 0 1k", "rc c 0 1k"]


# --- reduction in ngspice --------------------------------------------------------

def test_known_waveforms_give_known_extremes(tmp_path):
    pairs = [("a", "b"), ("a", "c"), ("b", "c"), ("0", "b")]
    extremes = voltages.read_extremes(run_reduction(tmp_path, pairs, SOURCES), pairs)
    assert extremes[("a", "b")] == pytest.approx((0.9, -0.8), abs=2e-3)
    assert extremes[("a", "c")] == pytest.approx((1.4, -0.3), abs=2e-3)
    assert extremes[("b", "c")] == pytest.approx((0.5, -1.1), abs=2e-3)
    assert extremes[("0", "b")] == pytest.approx((0.6, -1.0), abs=2e-3)


def test_known_device_voltage_and_its_terminals(tmp_path):
    device = Transistor("x1", "sky130_fd_pr__nfet_01v8", ("c", "b", "c", "0"))
    pairs = voltages.terminal_pairs([device])
    extremes = voltages.read_extremes(run_reduction(tmp_path, pairs, SOURCES), pairs)
    volts, terminals = voltages.device_maxima([device], extremes)["x1"]
    # drain and source at 0.5 V over a gate at -0.6 V
    assert volts == pytest.approx(1.1, abs=2e-3)
    assert terminals == "d-g"


def test_window_reads_only_its_own_span(tmp_path):
    pairs = [("a", "b"), ("a", "c")]
    window = voltages.reduction_lines(pairs, window=(2e-9, 3e-9), mark="segment_pair")
    output = run_reduction(tmp_path, pairs, SOURCES, window)
    whole = voltages.read_extremes(output, pairs)
    inside = voltages.read_extremes(output, pairs, mark="segment_pair")
    # a has fallen back to 0.2 V by 2 ns, b falls from 0.2 to -0.6 V by 2.5 ns
    assert whole[("a", "b")] == pytest.approx((0.9, -0.8), abs=2e-3)
    assert inside[("a", "b")] == pytest.approx((0.8, 0.0), abs=2e-3)
    assert inside[("a", "c")] == pytest.approx((-0.3, -0.3), abs=2e-3)


def test_window_outside_the_run_fails(tmp_path):
    pairs = [("a", "b")]
    window = voltages.reduction_lines(pairs, window=(5e-9, 6e-9), mark="segment_pair")
    output = run_reduction(tmp_path, pairs, SOURCES, window)
    with pytest.raises(NetlistError, match="too few"):
        voltages.read_extremes(output, pairs, mark="segment_pair")


@pytest.mark.parametrize("window, mark", [((3e-9, 2e-9), "segment"), ((-1e-9, 1e-9), "segment"),
                                          ((0.0, 1e-9), "two words")])
def test_unusable_window_or_mark_fails(window, mark):
    with pytest.raises(NetlistError):
        voltages.reduction_lines([("a", "b")], window=window, mark=mark)


def test_missing_node_fails(tmp_path):
    pairs = [("a", "b"), ("a", "nothere")]
    output = run_reduction(tmp_path, pairs, SOURCES)
    with pytest.raises(NetlistError, match="not read"):
        voltages.read_extremes(output, pairs)


# --- picking the worst --------------------------------------------------------------

LOW = Transistor("xlow", "nfet", ("a", "b", "0", "0"))
HIGH = Transistor("xhigh", "pfet", ("b", "a", "c", "c"))
EXTREMES = {("a", "b"): (0.4, -0.2), ("0", "a"): (0.1, -1.2), ("0", "b"): (0.0, -0.3),
            ("a", "c"): (0.3, -2.1), ("b", "c"): (0.2, -0.5)}


@pytest.mark.parametrize("order", [[LOW, HIGH], [HIGH, LOW]])
def test_worst_device_in_both_orders(order):
    maxima = voltages.device_maxima(order, EXTREMES)
    assert maxima["xlow"] == (pytest.approx(1.2), "d-s")
    assert voltages.worst_device(maxima) == ("xhigh", pytest.approx(2.1), "s-g")


def test_pair_named_higher_terminal_first():
    device = Transistor("x1", "nfet", ("a", "b", "0", "0"))
    rising = voltages.device_maxima([device], {**EXTREMES, ("a", "b"): (1.5, -0.2)})
    falling = voltages.device_maxima([device], {**EXTREMES, ("a", "b"): (0.2, -1.5)})
    assert rising["x1"] == (pytest.approx(1.5), "d-g")
    assert falling["x1"] == (pytest.approx(1.5), "g-d")


def test_worst_of_nothing_fails():
    with pytest.raises(NetlistError):
        voltages.worst_device({})


@pytest.mark.parametrize("line", ["terminal_pair 0 1.2", "terminal_pair 0 1.2 x", "terminal_pair 5 1 0",
                                  "terminal_pair 0 nan 0", "terminal_pair 0 0.1 0.4"])
def test_garbled_pair_lines_fail(line):
    with pytest.raises(NetlistError):
        voltages.read_extremes(line, [("a", "b")])


def test_pair_printed_twice_fails():
    with pytest.raises(NetlistError):
        voltages.read_extremes("terminal_pair 0 1 0\nterminal_pair 0 1 0", [("a", "b")])


# --- netlists --------------------------------------------------------------------------

def test_transistors_of_a_hierarchy():
    lines = voltages.logical_lines((CASES / "device_netlist.spice").read_text())
    devices = {device.name: device.nets for device in voltages.transistors(lines)}
    assert devices == {
        "xtop.x1.xn": ("xtop.mid", "input", "0", "0"),
        "xtop.x1.xp": ("xtop.mid", "input", "supply", "supply"),
        "xtop.x2.xn": ("output", "xtop.mid", "0", "0"),
        "xtop.x2.xp": ("output", "xtop.mid", "supply", "supply"),
    }
    assert len(voltages.terminal_pairs(voltages.transistors(lines))) == 8


def test_mos_lines_and_diodes_of_an_extracted_netlist():
    text = (".subckt cell a b vss\n"
            "m1 a b vss vss nch w=1 l=0.15\n"
            "x2 vss a sky130_fd_pr__diode_pw2nd_05v5 area=1\n"
            "c3 a_1_2# vss 0.5f\n"
            "x4 a_1_2# a b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            ".ends\n"
            "xdut p q 0 cell\n")
    devices = {device.name: device.nets for device in voltages.transistors(voltages.logical_lines(text))}
    assert devices == {"xdut.m1": ("p", "q", "0", "0"), "xdut.x4": ("xdut.a_1_2#", "p", "q", "0")}


@pytest.mark.parametrize("text, message", [
    ("x1 a b c d sky130_fd_pr__esd_thing\n", "not a subcircuit"),
    (".subckt two a b\nxn a b a b sky130_fd_pr__nfet_01v8\n.ends\nx1 p q r two\n", "has 2 ports"),
    (".subckt two a b\nxn a b a sky130_fd_pr__nfet_01v8\n.ends\nx1 p q two\n", "3 nets"),
    (".subckt open a b\nxn a b a b sky130_fd_pr__nfet_01v8\n", "no .ends"),
    ("r1 a b 1k\n", "no transistor"),
])
def test_unreadable_netlists_fail(text, message):
    with pytest.raises(NetlistError, match=message):
        voltages.transistors(voltages.logical_lines(text))


def test_included_cells_give_way_to_the_netlist(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt cell a b\nr1 a b 1k\n.ends cell\n")
    (tmp_path / "top.spice").write_text(".include cell.spice\n.subckt top a\nx1 a 0 cell\n.ends top\n")
    (tmp_path / "deck.sp").write_text("* deck\n.include top.spice\nx1 n top\n")
    text = voltages.expand(tmp_path / "deck.sp", {"cell"})
    assert ".subckt top" in text and ".subckt cell" not in text
    assert ".subckt cell" in voltages.expand(tmp_path / "deck.sp", set())


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n.include gone.spice\n")
    with pytest.raises(NetlistError, match="no such file"):
        voltages.expand(tmp_path / "deck.sp", set())


# --- junctions ------------------------------------------------------------------------

def junction_case(folder):
    """Devices of the junction case and the extremes that ngspice reads from its waveforms."""
    lines = voltages.logical_lines((CASES / "junction_devices.spice").read_text())
    devices = voltages.transistors(lines)
    pairs = voltages.terminal_pairs(devices)
    sources = (CASES / "junction_waves.spice").read_text().splitlines()
    return devices, voltages.read_extremes(run_reduction(folder, pairs, sources), pairs)


def test_known_forward_biases(tmp_path):
    devices, extremes = junction_case(tmp_path)
    forward = voltages.forward_biases(devices, extremes)
    # nfet: body over source, not source over body (0) nor body over drain (0.32 V)
    assert forward["xcase.xnf"] == (pytest.approx(0.42, abs=2e-3), "s")
    # pfet: source over well, not well over drain (0.8 V)
    assert forward["xcase.xpf"] == (pytest.approx(0.25, abs=2e-3), "s")
    assert voltages.junction_label("sky130_fd_pr__nfet_01v8", "s") == "b over s"
    assert voltages.junction_label("sky130_fd_pr__pfet_01v8", "s") == "s over b"


def test_reverse_junction_reads_no_forward_bias(tmp_path):
    devices, extremes = junction_case(tmp_path)
    volts, terminal = voltages.forward_biases(devices, extremes)["xcase.xrev"]
    assert (volts, terminal) == (pytest.approx(-0.5, abs=2e-3), "s")
    assert voltages.forward_text(volts, "sky130_fd_pr__nfet_01v8", terminal).startswith("reverse only")
    assert voltages.forward_biases(devices, extremes)["xcase.xtie"] == (0.0, "-")


@pytest.mark.parametrize("nets, terminal", [(("d1", "g", "s1", "b"), "s"), (("s1", "g", "d1", "b"), "d")])
def test_forward_picks_the_worse_terminal_in_both_orders(nets, terminal):
    device = Transistor("x1", "sky130_fd_pr__nfet_01v8", nets)
    extremes = {("b", "d1"): (0.1, -0.4), ("b", "s1"): (0.6, -0.2), ("b", "g"): (0, 0),
                ("d1", "g"): (0, 0), ("g", "s1"): (0, 0), ("d1", "s1"): (0, 0)}
    assert voltages.forward_biases([device], extremes)["x1"] == (pytest.approx(0.6), terminal)


def test_missing_junction_node_fails(tmp_path):
    device = Transistor("x1", "sky130_fd_pr__pfet_01v8", ("drain_p", "gate", "supply", "nowhere"))
    pairs = voltages.terminal_pairs([device])
    output = run_reduction(tmp_path, pairs, (CASES / "junction_waves.spice").read_text().splitlines())
    with pytest.raises(NetlistError, match="not read"):
        voltages.read_extremes(output, pairs)
    with pytest.raises(NetlistError, match="no extremes"):
        voltages.forward_biases([device], {})


def test_unknown_polarity_fails():
    device = Transistor("m1", "nch", ("a", "b", "c", "d"))
    with pytest.raises(NetlistError, match="polarity"):
        voltages.forward_biases([device], {})


# --- stress of several runs ------------------------------------------------------------

STRESS_DEVICES = [Transistor("xn", "sky130_fd_pr__nfet_01v8", ("d", "g", "0", "0")),
                  Transistor("xp", "sky130_fd_pr__pfet_01v8", ("d", "g", "s", "w"))]


def stress_extremes(high, forward):
    """Extremes in which xn sees high volts from drain to source and xp's source stands
    forward of its well by forward."""
    return {("0", "d"): (0.0, -high), ("0", "g"): (0.0, -1.0), ("d", "g"): (0.5, 0.0),
            ("d", "s"): (0.2, 0.0), ("d", "w"): (0.0, -0.3), ("g", "s"): (0.0, -0.4),
            ("g", "w"): (0.0, -0.5), ("s", "w"): (forward, -0.1)}


@pytest.mark.parametrize("order", [("rx", "tx"), ("tx", "rx")])
def test_stress_report_picks_the_worse_run_in_both_orders(order):
    runs = {"rx": stress_extremes(1.2, 0.1), "tx": stress_extremes(1.9, 0.25)}
    extremes = {run: runs[run] for run in order}
    lines, figures, table = voltages.stress_report(STRESS_DEVICES, extremes, {"rx": "receive", "tx": "transmit"})
    assert figures["max_volts"] == pytest.approx(1.9)
    assert figures["max_volts_rx"] == pytest.approx(1.2)
    assert figures["max_forward_volts"] == pytest.approx(0.25)
    assert figures["max_forward_volts_rx"] == pytest.approx(0.1)
    assert "highest 1.9000 V across d-s of xn, transmit" in lines
    assert any(line.startswith("largest junction bias of xp (s on s, b on w): 0.2500 V forward") for line in lines)
    assert len(table) == 1 + 2 * len(STRESS_DEVICES)


def test_stress_report_reads_reverse_junctions_as_zero():
    extremes = {"rx": stress_extremes(1.0, -0.2)}
    lines, figures, _ = voltages.stress_report(STRESS_DEVICES, extremes, {"rx": "receive"})
    assert figures["max_forward_volts"] == 0.0
    assert "2 of 2 transistors reverse only, receive" in lines


def test_stress_report_with_no_junction_fails():
    device = Transistor("xtie", "sky130_fd_pr__nfet_01v8", ("0", "g", "0", "0"))
    with pytest.raises(NetlistError, match="no junction"):
        voltages.stress_report([device], {"rx": {("0", "g"): (0.0, -1.0)}}, {"rx": "receive"})
