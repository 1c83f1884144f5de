# ----------------------------------------------------------------------------
# crossings.py  Shortest benches at the corner crossings
# ----------------------------------------------------------------------------
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "kudam.toml"
LIMITS = ROOT / "signoff" / "kudam.limits.toml"
WORK = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"
BEGIN = ".. table written by make crossings"
END = ".. end of the table written by make crossings"

# name, process, supply, temperature, passives
CROSSINGS = (
    ("ff_1v62",   "ff", 1.62,  85, "low",  "ff, 85 C, 1.62 V"),
    ("ss_1v98",   "ss", 1.98, -40, "high", "ss, -40 C, 1.98 V"),
    ("ss_rclow",  "ss", 1.62, -40, "low",  "ss, -40 C, 1.62 V, R and C low"),
    ("ff_rchigh", "ff", 1.98,  85, "high", "ff, 85 C, 1.98 V, R and C high"),
)

# figure, limit text, lowest, highest
FIGURES = (
    ("rx_gain.gain_hg_db",    "at least 2",     2.0,  None),
    ("rx_gain.step_db",       "4.5 to 7.5",     4.5,  7.5),
    ("tx_gain.gain_db",       "at least -4",   -4.0,  None),
    ("tx_gain.gain_hl_db",    "at least -4",   -4.0,  None),
    ("ifbuf_loop.peaking_db", "at most 1",      None, 1.0),
    ("startup.settle_ns",     "at most 1000",   None, 1000.0),
)
BENCHES = sorted({figure.split(".")[0] for figure, *_ in FIGURES})


def configuration(crossing):
    """The sign-off configuration with one corner of its own and no rows or faults."""
    name, process, volts, temp, passives, _ = crossing
    limits = tomllib.loads(LIMITS.read_text())
    kept, skipping = [], False
    for line in CONFIG.read_text().splitlines():
        if line.startswith("include"):
            continue
        if line.startswith("["):
            skipping = line.strip() in ("[[spec]]", "[[fault]]")
        if not skipping:
            kept.append(line)
    head = [
        f'name = "kudam-{name}"',
        f'kind = "{limits["kind"]}"',
        f'kit  = "{limits["kit"]}"',
        "[models]",
        f'no_liberty = "{limits["models"]["no_liberty"]}"',
        "[[corner]]",
        f'name    = "{name}"',
        f'process = "{process}"',
        f"vdd     = {volts}",
        f"temp    = {temp}",
        f'res     = "{passives}"',
        f'cap     = "{passives}"',
    ]
    path = WORK / f"{name}.toml"
    path.write_text("\n".join(head + kept) + "\n")
    return path


def run(crossing, bench):
    """Figures of one bench at one crossing, or the reason that it gave none."""
    path = configuration(crossing)
    done = subprocess.run(["signoff", "sim", str(path.relative_to(ROOT)), bench, "--corner", crossing[0]],
                          cwd=ROOT, capture_output=True, text=True)
    (WORK / f"{crossing[0]}.{bench}.log").write_text(done.stdout + done.stderr)
    found = {}
    for line in done.stdout.splitlines():
        head = f"{bench} {crossing[0]}:"
        if line.startswith(head):
            for word in line[len(head):].split(","):
                match = re.fullmatch(r"\s*(\w+)=(\S+)\s*", word)
                if match:
                    found[f"{bench}.{match.group(1)}"] = float(match.group(2))
    if done.returncode != 0 or not found:
        last = (done.stdout + done.stderr).strip().splitlines()
        return {}, f"{bench} failed: {last[-1] if last else 'no output'}"
    return found, None


def netlists():
    """Which blocks the configuration simulates from their extracted layout."""
    drawn = [cell["name"] for cell in tomllib.loads(CONFIG.read_text()).get("cell", []) if cell.get("layout")]
    if not drawn:
        return "with every block simulated from its schematic"
    return f"with {' and '.join(drawn)} simulated from their extracted layout and the other blocks from schematics"


def verdict(value, lowest, highest):
    if value is None:
        return "no figure"
    inside = (lowest is None or value >= lowest) and (highest is None or value <= highest)
    return f"{value:.2f}" if inside else f"{value:.2f} (missed)"


def table(results, failures, stamp):
    lines = [BEGIN, "", f"The figures below come from ``make crossings`` ({stamp}), {netlists()}.", "",
             ".. list-table::", "   :header-rows: 1",
             "   :widths: 24 19 19 19 19", "", "   * - Figure (limit)"]
    lines += [f"     - {crossing[5]}" for crossing in CROSSINGS]
    for figure, limit, lowest, highest in FIGURES:
        lines.append(f"   * - {figure} ({limit})")
        for crossing in CROSSINGS:
            lines.append(f"     - {verdict(results[crossing[0]].get(figure), lowest, highest)}")
    lines.append("")
    if failures:
        lines.append("The runs below gave no figures:")
        lines.append("")
        lines += [f"- {name}: {reason}" for name, reason in failures]
        lines.append("")
    lines.append(END)
    return "\n".join(lines)


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    jobs = [(crossing, bench) for crossing in CROSSINGS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=int(sys.argv[1]) if len(sys.argv) > 1 else 4) as pool:
        answers = list(pool.map(lambda job: run(*job), jobs))

    results = {crossing[0]: {} for crossing in CROSSINGS}
    failures = []
    for (crossing, bench), (found, failure) in zip(jobs, answers):
        results[crossing[0]].update(found)
        if failure:
            failures.append((crossing[0], failure))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "no commit"
    dirty = " with uncommitted changes" if subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                                          cwd=ROOT, capture_output=True, text=True).stdout.strip() else ""
    stamp = f"commit {commit}{dirty}, {datetime.date.today().isoformat()}"
    text = DOC.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"crossings: {DOC} has no table markers")
    before, rest = text.split(BEGIN, 1)
    after = rest.split(END, 1)[1]
    DOC.write_text(before + table(results, failures, stamp) + after)
    print(table(results, failures, stamp))

    missed = sum(1 for figure, _, lowest, highest in FIGURES for crossing in CROSSINGS
                 if "missed" in verdict(results[crossing[0]].get(figure), lowest, highest))
    if failures or missed:
        print(f"crossings: {len(failures)} runs failed and {missed} figures missed their limits")


if __name__ == "__main__":
    main()
