# ---------------------------------------------------------------------------
# crossed.py    block benches at the crossed corners
# ---------------------------------------------------------------------------

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "cowlrx.toml"
OUT = Path("build") / "crossed"
BENCHES = ("frontend", "slicer", "slicer_dac", "demux_timing")
ALWAYS = ("vdd", "temp")


@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    settings: tuple
    about: str


# The specification's ranges allow these, and no corner of the table holds them.
CROSSINGS = (
    Crossing("ss_cold_fast_rc", "ss_cold", (("rscale", 0.85), ("cscale", 0.90)),
             "slow transistors, -40 C, 0.665 V, fast passives"),
    Crossing("ss_hot_fast_rc", "ss_hot", (("rscale", 0.85), ("cscale", 0.90)),
             "slow transistors, 105 C, 0.665 V, fast passives"),
    Crossing("ff_hot_low_vdd", "ff_cold", (("temp", 105), ("vdd", 0.665)),
             "fast transistors, 105 C, 0.665 V, fast passives"),
    Crossing("ff_cold_slow_rc", "ff_cold", (("rscale", 1.15), ("cscale", 1.10)),
             "fast transistors, -40 C, 0.735 V, slow passives"),
)


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    corners: tuple = ()


@dataclass(frozen=True)
class Result:
    crossing: str
    row: str
    value: float | None
    verdict: str


class CrossedError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def load_table(config=CONFIG):
    """A configuration with the rows of its includes added."""
    config = Path(config)
    with open(config, "rb") as handle:
        table = tomllib.load(handle)
    includes = table.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        with open(ROOT / include, "rb") as handle:
            table.setdefault("spec", []).extend(tomllib.load(handle).get("spec", []))
    return table


def load_rows(config=CONFIG, benches=BENCHES):
    """Rows whose figures the given benches print, stretch rows left out."""
    rows = []
    for entry in load_table(config).get("spec", []):
        if entry["figure"].split(".")[0] in benches and not entry.get("stretch", False):
            rows.append(Row(entry["name"], entry["figure"], entry.get("min"),
                            entry.get("max"), entry.get("unit", ""),
                            tuple(entry.get("corners", ()))))
    if not rows:
        raise CrossedError(f"{config} holds no row for {', '.join(benches)}")
    return rows


def deck_text(bench, config=CONFIG):
    """The circuit part of a bench's deck, without its control block."""
    decks = {entry["name"]: entry.get("deck") for entry in load_table(config).get("bench", [])}
    if not decks.get(bench):
        raise CrossedError(f"{config} has no deck for bench {bench}")
    text = (ROOT / decks[bench]).read_text()
    return re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)


def settings_for(text, settings):
    """The settings that a deck names, supply and temperature always.

    signoff sim refuses a parameter that the deck itself does not name, even
    where a cell uses it, so a bench whose cells alone use rscale or cscale
    runs at its corner's value of that parameter."""
    return tuple((name, value) for name, value in settings
                 if name in ALWAYS or re.search(rf"\b{name}\b", text))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def command(corner, settings, bench, out):
    line = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench,
            "--corner", corner, "-j", "1", "--out", str(out)]
    for name, value in settings:
        line += ["--at", f"{name}={value:g}"]
    return line


def read_values(path):
    """Every row's values from a values.csv that signoff sim wrote."""
    path = Path(path)
    if not path.is_file():
        raise CrossedError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                values.setdefault(record["row"], []).append(float(record["value"]))
            except (KeyError, TypeError, ValueError) as error:
                raise CrossedError(f"{path}: unreadable line {record}") from error
    return values


def judge(row, values, corner=None):
    """The worst value of a row over its runs, and whether it meets the row.

    A row that names its corners holds a crossing only if it starts from one
    of them; elsewhere its value is shown but not held."""
    if not values:
        return None, "missing"
    if row.low is not None and row.high is None:
        worst = min(values)
    elif row.high is not None and row.low is None:
        worst = max(values)
    else:
        worst = max(values, key=lambda value: abs(value - (row.low + row.high) / 2))
    if row.corners and corner not in row.corners:
        return worst, "not held"
    meets = ((row.low is None or worst >= row.low) and
             (row.high is None or worst <= row.high))
    return worst, "meets" if meets else "misses"


def run_bench(crossing, bench, out):
    """One bench at one crossing; its values, or none if the run failed."""
    folder = out / crossing.name / bench
    settings = settings_for(deck_text(bench), crossing.settings)
    line = command(crossing.corner, settings, bench, folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    with open(out / crossing.name / f"{bench}.log", "w") as log:
        subprocess.run(line, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    try:
        return read_values(folder / "spec" / "values.csv")
    except CrossedError:
        return {}


def run_all(crossings, rows, jobs, out, benches=BENCHES):
    tasks = [(crossing, bench) for crossing in crossings for bench in benches]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda task: run_bench(*task, out), tasks))
    results = []
    for crossing in crossings:
        values = {}
        for (owner, bench), bench_values in zip(tasks, found):
            if owner is crossing:
                values.update(bench_values)
        results += [Result(crossing.name, row.name, *judge(row, values.get(row.name, []),
                                                           crossing.corner))
                    for row in rows]
    return results


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    return f"at least {row.low:g}" if row.low is not None else f"at most {row.high:g}"


def table_text(rows, results, crossings=CROSSINGS, benches=BENCHES):
    found = {(result.crossing, result.row): result for result in results}
    header = ["Row", "Limit"] + [crossing.name for crossing in crossings]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        cells = [row.name, f"{limit_text(row)} {row.unit}".strip()]
        for crossing in crossings:
            result = found.get((crossing.name, row.name))
            if result is None or result.value is None:
                cells.append("missing")
            elif result.verdict in ("misses", "not held"):
                cells.append(f"{result.value:.4g} ({result.verdict})")
            else:
                cells.append(f"{result.value:.4g}")
        lines.append("| " + " | ".join(cells) + " |")

    lines.append("")
    for crossing in crossings:
        lines.append(f"{crossing.name}: {crossing.about}")
        for bench in benches:
            settings = settings_for(deck_text(bench), crossing.settings)
            folder = OUT / crossing.name / bench
            lines.append("    " + " ".join(command(crossing.corner, settings, bench, folder)))
            left = [name for name, value in crossing.settings if (name, value) not in settings]
            if left:
                lines.append(f"    ({bench} names no {' or '.join(left)}: "
                             f"{crossing.corner}'s value holds)")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at the crossed corners")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time")
    parser.add_argument("--only", nargs="*", default=None, help="crossings by name")
    parser.add_argument("--benches", nargs="*", default=list(BENCHES), choices=BENCHES)
    parser.add_argument("--out", type=Path, default=ROOT / OUT)
    args = parser.parse_args(argv)

    chosen = [crossing for crossing in CROSSINGS
              if args.only is None or crossing.name in args.only]
    if not chosen:
        print(f"no crossing named {' '.join(args.only)}", file=sys.stderr)
        return 2
    rows = load_rows(benches=tuple(args.benches))
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    results = run_all(chosen, rows, max(1, args.jobs), out, args.benches)

    text = table_text(rows, results, chosen, args.benches)
    (out / "table.md").write_text(text)
    print(text, end="")
    verdicts = {result.verdict for result in results}
    if "missing" in verdicts:
        return 2
    return 1 if "misses" in verdicts else 0


if __name__ == "__main__":
    sys.exit(main())
