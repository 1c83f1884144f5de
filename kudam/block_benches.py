# ----------------------------------------------------------------------------
# block_benches.py  Block decks of the model and their readings
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import blocks as fits
from . import command, figures, model, post, voltages, waves

BENCHES = Path("benches")
IF_PERIODS = 20
IF_RAMP_END = 2e-6

# every value that model_blocks prints, x_load for transmit, the rest for receive
BLOCK_VALUES = (
    "side_current_rx", "x_level_hg", "x_level_hl",
    "z_x_hg_re", "z_x_hl_re", "a_buf_hg_mag", "a_buf_hl_mag", "a_lo",
    "y_q_re", "y_q_im", "z_th_re", "z_th_im", "z_t_re", "z_t_im", "x_load_re", "x_load_im")


class BenchError(Exception):
    """A block deck that can't be written or simulated, or a result that can't be read."""


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Decks:
    """Decks of benches/ written against the netlists that signoff simulates, and run in
    the bench's folder."""
    header: Path
    netlist: Path
    cells: frozenset
    folder: Path

    @classmethod
    def from_environment(cls):
        try:
            header = command.given_file("SIGNOFF_HEADER")
            netlist = command.given_file("SIGNOFF_NETLIST")
            cells = command.netlist_cells(netlist)
        except command.CommandError as error:
            raise BenchError(str(error)) from None
        return cls(header, netlist, frozenset(cells), post.folder())

    def write(self, name, replace=None, label=None):
        """benches/NAME.sp with each pattern of replace matched on exactly one line and
        rewritten, as LABEL.cir."""
        try:
            title, _, body = voltages.expand(BENCHES / f"{name}.sp", set(self.cells)).partition("\n")
        except voltages.NetlistError as error:
            raise BenchError(str(error)) from None
        for pattern, text in (replace or {}).items():
            body, count = re.subn(pattern, text, body, flags=re.MULTILINE)
            if count != 1:
                raise BenchError(f"{name}.sp: expected one line matching {pattern!r}, found {count}")
        deck = self.folder / f"{label or name}.cir"
        deck.write_text(f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}\n")
        return deck

    def run(self, name, replace=None, label=None):
        """The log of a deck written and simulated in one single-thread ngspice process."""
        try:
            return command.run_ngspice(self.write(name, replace, label))
        except command.CommandError as error:
            raise BenchError(str(error)) from None

    def table(self, name, vectors):
        try:
            return waves.read(self.folder / name, vectors)
        except waves.WaveError as error:
            raise BenchError(str(error)) from None


# ----------------------------------------------------------------------------
# readings
# ----------------------------------------------------------------------------
def printed(text, names):
    """{name: value} of lines "name = value" in a log, each printed exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"{name} printed {len(values)} times, expected once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise BenchError(f"{name} = {values[0]!r} is not a number") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"{name} is not finite")
    return found


def clipped(inputs, outputs, stage):
    try:
        return fits.clip_level(inputs, outputs)
    except ValueError as error:
        raise BenchError(f"{stage}: {error} in its ramp, an expansion the model has no term for") from None


# ----------------------------------------------------------------------------
# receive blocks
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Receive:
    """The receive fields of model.Blocks, every value of model_blocks, and the IF
    buffer's 1 dB output (None where its ramp never reached it) and largest output,
    both differential volts."""
    fields: dict
    values: dict
    buffer_clip: float
    buffer_largest: float


def read_receive(decks):
    """The receive chain's blocks from model_blocks, model_sweep and model_ramp."""
    values = printed(decks.run("model_blocks"), BLOCK_VALUES)

    decks.run("model_sweep")
    sweep = decks.table("model_sweep.txt", ["v-sweep", "v(xphg)", "v(xphl)"])
    knees, falls = {}, {}
    for name in model.RANGES:
        knees[name], falls[name] = fits.run_out(sweep["v-sweep"], sweep[f"v(xp{name})"])
        if knees[name] is None or falls[name] is None:
            raise BenchError(f"pair a does not run out inside the sweep in the {name} range")

    ramp_values = {r"^\.param x_level=\S+ x_source=\S+$":
                   f".param x_level={values['x_level_hl']:.4f} x_source={values['z_x_hl_re']:.2f}"}
    decks.run("model_ramp", ramp_values)
    ramp = decks.table("model_ramp.txt", ["x_diff", "if_diff"])
    if ramp["time"][-1] < 0.999 * IF_RAMP_END:
        raise BenchError("the IF buffer's ramp did not reach its end")
    # the first period holds the start from the operating point
    x_in = fits.per_period(ramp, "x_diff", 0.0, IF_PERIODS, post.IF_HZ)[1:]
    if_out = fits.per_period(ramp, "if_diff", 0.0, IF_PERIODS, post.IF_HZ)[1:]

    # a clip level that the ramp never reached leaves the buffer linear in the model
    clip = clipped(x_in, if_out, "IF buffer")
    fields = dict(
        z_th=complex(values["z_th_re"], values["z_th_im"]),
        z_t=complex(values["z_t_re"], values["z_t_im"]),
        y_quad=complex(values["y_q_re"], values["y_q_im"]),
        side_current=values["side_current_rx"],
        lo_gate_per_volt=values["a_lo"],
        r_x={name: values[f"z_x_{name}_re"] for name in model.RANGES},
        run_out=knees,
        x_fall=falls,
        x_level={name: values[f"x_level_{name}"] for name in model.RANGES},
        a_buf={name: values[f"a_buf_{name}_mag"] for name in model.RANGES},
        buf_clip=math.inf if clip is None else clip / 2.0)
    return Receive(fields, values, clip, float(if_out.max()))


def buffer_text(receive):
    if receive.buffer_clip is None:
        return (f"IF buffer kept its gain within 1 dB up to an output of {receive.buffer_largest:.3g} "
                "V differential, so it is linear in the model")
    return f"IF buffer is 1 dB down at {receive.buffer_clip:.3g} V differential"


# ----------------------------------------------------------------------------
# model against transistors
# ----------------------------------------------------------------------------
def model_ip1db(gain, points, measured, what):
    """The model's 1 dB point read at the transistors' own powers by the benches' rule, and
    its error against theirs, measured being (point, reached). Returns (point, reached,
    error) and the lines that say so."""
    point, reached, _ = figures.input_1db_dbm(points, [gain(power) + power for power in points])
    lines = []
    if not measured[1]:
        lines.append(f"{what}: the transistors did not compress 1 dB up to {measured[0]:+.1f} dBm, "
                     "so the error is read against that bound")
    lines.append(f"{what}: at the transistors' powers the model's 1 dB point is {point:+.2f} dBm"
                 + ("" if reached else ", a bound"))
    return (point, reached, model.ip1db_error_db((point, reached), measured)), lines
