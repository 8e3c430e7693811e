# ---------------------------------------------------------------------------
# crossed.py    block benches at the crossed corners
# ---------------------------------------------------------------------------

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from cowlrx import margins

ROOT = margins.ROOT
CONFIG = "signoff/cowlrx.toml"
OUT = Path("build") / "crossed"
BENCHES = ("frontend", "slicer", "slicer_dac", "demux_timing")
COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")


@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    about: str
    settings: dict


@dataclass(frozen=True)
class Verdict:
    row: str
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    status: str

    @property
    def met(self):
        return self.status.startswith("met")


class CrossedError(RuntimeError):
    pass


# signoff sim refuses a parameter that the deck itself does not name, even
# where a cell uses it. The DAC and demux decks name neither rscale nor
# cscale, so those runs keep their corner's values.
def passives(rscale, cscale):
    both = (f"rscale={rscale}", f"cscale={cscale}")
    return {"frontend": both, "slicer": both, "slicer_dac": (), "demux_timing": ()}


def supply_and_temp(temp, vdd):
    return {bench: (f"temp={temp}", f"vdd={vdd}") for bench in BENCHES}


# The specification's ranges allow these, and no corner of the table holds them.
CROSSINGS = (
    Crossing("ss_cold_fast_rc", "ss_cold", "slow transistors, -40 C, 0.665 V, fast passives",
             passives("0.85", "0.90")),
    Crossing("ss_hot_fast_rc", "ss_hot", "slow transistors, 105 C, 0.665 V, fast passives",
             passives("0.85", "0.90")),
    Crossing("ff_hot_low_vdd", "ff_cold", "fast transistors, 105 C, 0.665 V, fast passives",
             supply_and_temp("105", "0.665")),
    Crossing("ff_cold_slow_rc", "ff_cold", "fast transistors, -40 C, 0.735 V, slow passives",
             passives("1.15", "1.10")),
)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def command(crossing, bench, out=OUT):
    line = ["signoff", "sim", CONFIG, bench, "--corner", crossing.corner, "-j", "1"]
    for setting in crossing.settings[bench]:
        line += ["--at", setting]
    return line + ["--out", str(Path(out) / crossing.name / bench)]


def run(crossing, bench, out):
    """One bench at one crossing, its output kept beside the run folder."""
    (out / crossing.name).mkdir(parents=True, exist_ok=True)
    with open(out / crossing.name / f"{bench}.log", "w") as log:
        done = subprocess.run(command(crossing, bench, out), cwd=ROOT,
                              stdout=log, stderr=subprocess.STDOUT)
    return done.returncode


# ---------------------------------------------------------------------------
# The tool's verdicts
# ---------------------------------------------------------------------------

def table_lines(path):
    """The row lines of a table.md that signoff sim wrote, by column."""
    path = Path(path)
    if not path.is_file():
        raise CrossedError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    header = "| " + " | ".join(COLUMNS) + " |"
    if len(lines) < 3 or lines[0] != header or lines[1] != "|" + "---|" * len(COLUMNS):
        raise CrossedError(f"{path} does not start with the table's header")
    found = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if not (line.startswith("|") and line.endswith("|")) or len(cells) != len(COLUMNS):
            raise CrossedError(f"{path}: unparsed line {line!r}")
        found.append(dict(zip(COLUMNS, cells)))
    return found


def verdicts(folder):
    """Each row's worst value and status as signoff sim left them in a run folder.

    table.md names a row by its description and values.csv by its name, both
    in the configuration's order, and a row that was not measured stands in
    table.md alone. The measured rows are paired in order, and each pair must
    agree on the worst value and where it was found."""
    spec = Path(folder) / "spec"
    try:
        values = margins.read_values(spec / "values.csv")
    except margins.MarginError as error:
        raise CrossedError(str(error)) from None
    lines = table_lines(spec / "table.md")
    measured = [line for line in lines if line["Worst"]]
    if not lines or len(values) != len(measured):
        raise CrossedError(f"{spec}: {len(measured)} measured rows in table.md, "
                           f"{len(values)} in values.csv")

    found, pairs = [], iter(values.items())
    for line in lines:
        if not line["Worst"]:
            if line["Status"].startswith("met"):
                raise CrossedError(f"{spec}: {line['Row']!r} is met without a value")
            found.append(Verdict("", line["Row"], line["Limit"], "", line["Unit"], "",
                                 line["Status"]))
            continue
        row, by_place = next(pairs)
        try:
            worst = float(line["Worst"])
        except ValueError:
            raise CrossedError(f"{spec}: unparsed worst value {line['Worst']!r} of {row}") from None
        value = by_place.get(line["Where"])
        if value is None or not math.isclose(value, worst, rel_tol=1e-4, abs_tol=1e-12):
            raise CrossedError(f"{spec}: {row} in values.csv does not match "
                               f"{line['Worst']} at {line['Where']} in table.md")
        found.append(Verdict(row, line["Row"], line["Limit"], line["Worst"], line["Unit"],
                             line["Where"], line["Status"]))
    return found


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                          capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def summary(crossings, benches, found, codes, out=OUT):
    """Every row at every crossing as the tool judged it, each row it did not
    pass, and the runs."""
    names = [crossing.name for crossing in crossings]
    runs = [(crossing, bench, verdict) for bench in benches for crossing in crossings
            for verdict in found.get((crossing.name, bench), [])]
    # A row that was not measured is named by its description alone.
    known = {verdict.about: verdict.row for _, _, verdict in runs if verdict.row}
    cells, limits, missed = {}, {}, []
    for crossing, bench, verdict in runs:
        row = verdict.row or known.get(verdict.about, verdict.about)
        text = f"{verdict.worst} {verdict.unit}".strip() if verdict.worst else "-"
        limits[row] = f"{verdict.limit} {verdict.unit}".strip()
        if not verdict.met:
            text += f" ({verdict.status})"
            missed.append(f"| {crossing.name} | {bench} | {row} | {limits[row]} | "
                          f"{text} | {verdict.where or '-'} |")
        cells[row, crossing.name] = text

    lines = [f"Crossed corners on commit {commit()}", "",
             "| Row | Limit | " + " | ".join(names) + " |",
             "|" + "---|" * (len(names) + 2)]
    for row, limit in limits.items():
        lines.append(f"| {row} | {limit} | "
                     + " | ".join(cells.get((row, name), "no run") for name in names) + " |")

    lines += ["", "Rows not passed", "",
              "| Crossing | Bench | Row | Limit | Worst | Where |", "|" + "---|" * 6]
    lines += missed

    lines.append("")
    for crossing in crossings:
        lines.append(f"{crossing.name}: {crossing.about}")
        for bench in benches:
            status = codes[crossing.name, bench]
            lines.append(f"    {' '.join(command(crossing, bench, out))}    (exit {status})")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at the crossed corners")
    parser.add_argument("--jobs", type=int, default=1, help="signoff sim runs at a time")
    parser.add_argument("--only", nargs="*", default=None, help="crossings by name")
    parser.add_argument("--benches", nargs="*", default=list(BENCHES), choices=BENCHES)
    args = parser.parse_args(argv)

    chosen = [crossing for crossing in CROSSINGS
              if args.only is None or crossing.name in args.only]
    if not chosen:
        print(f"no crossing named {' '.join(args.only)}", file=sys.stderr)
        return 2
    out = ROOT / OUT
    tasks = [(crossing, bench) for crossing in chosen for bench in args.benches]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        returned = list(pool.map(lambda task: run(*task, out), tasks))

    codes, found, failed = {}, {}, []
    for (crossing, bench), status in zip(tasks, returned):
        codes[crossing.name, bench] = status
        try:
            found[crossing.name, bench] = verdicts(out / crossing.name / bench)
        except CrossedError as error:
            failed.append(f"{crossing.name} {bench}: {error}")
            continue
        met = all(verdict.met for verdict in found[crossing.name, bench])
        # A run that failed with every row met has failed on something else.
        if status > 1 or (status == 1 and met):
            failed.append(f"{crossing.name} {bench}: signoff sim exited with {status}, "
                          f"see {OUT / crossing.name / bench}.log")

    text = summary(chosen, args.benches, found, codes)
    (out / "summary.md").write_text(text)
    print(text, end="")
    if failed:
        print("\n".join(["", "Runs that could not be read:"] + failed), file=sys.stderr)
        return 2
    return 0 if all(verdict.met for rows in found.values() for verdict in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
