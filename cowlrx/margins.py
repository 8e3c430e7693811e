# ---------------------------------------------------------------------------
# margins.py    every row's margin with wire loads at 1x and 2x
# ---------------------------------------------------------------------------

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from cowlrx import plots

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "cowlrx.toml"
PENDING = ROOT / "signoff" / "pending"
RUNS = {"1x": ROOT / "build" / "signoff" / "cowlrx",
        "2x": ROOT / "build" / "signoff" / "cowlrx-wires2x"}
SCAN_CORNERS = ("ss_hot", "ss_cold")
# the lane with mismatch, run by make lane-mismatch, make wires2x and
# make lane-mismatch-untrimmed; a whole run that held the bench serves as well
MISMATCH_LANES = {"1x": ROOT / "build" / "signoff" / "cowlrx.sim.lane_mismatch",
                  "2x": ROOT / "build" / "signoff" / "cowlrx-wires2x.sim.lane_mismatch"}
UNTRIMMED = ROOT / "build" / "signoff" / "cowlrx.sim.lane_mismatch_untrimmed"
SS_COLD = ROOT / "build" / "signoff" / "cowlrx.sim.lane_mismatch_ss_cold"
# Benches rerun after a fix (signoff sim ... --out build/signoff/rerun-1x, with
# -D wire_load=wire_load_2x for rerun-2x) replace the whole run's rows.
RERUNS = {"1x": ROOT / "build" / "signoff" / "rerun-1x",
          "2x": ROOT / "build" / "signoff" / "rerun-2x"}
SLICERS = 6


class MarginError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Rows and run values
# ---------------------------------------------------------------------------

def rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the files it includes, in order."""
    with open(config, "rb") as handle:
        table = tomllib.load(handle)
    found = []
    if "include" in table:
        found += rows(ROOT / table["include"])
    return found + list(table.get("spec", []))


def read_values(path):
    """Values of each row by where it was run, from a run's values.csv."""
    path = Path(path)
    if not path.exists():
        raise MarginError(f"{path} is missing: the run has not been made")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MarginError(f"{path} lacks the columns row, where and value")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MarginError(f"{path}: unparsed value {record['value']!r} "
                                  f"of {record['row']}") from None
            values.setdefault(record["row"], {})[record["where"]] = value
    return values


def worst(row, by_place):
    """Worst place and figure of a row against its limits; the largest where it has none."""
    if not by_place:
        return None, None
    if "min" in row or "max" in row:
        place = min(by_place, key=lambda key: margin(row, by_place[key]))
    else:
        place = max(by_place, key=by_place.get)
    return place, by_place[place]


def margin(row, value):
    """Distance from the limit, positive where met, in the row's unit."""
    if value is None:
        return None
    if "min" in row and "max" in row:
        return min(value - row["min"], row["max"] - value)
    if "min" in row:
        return value - row["min"]
    if "max" in row:
        return row["max"] - value
    return None


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return ", ".join(parts) or "reported"


def table(spec_rows, runs):
    """One line a row: limit, then worst place, figure and margin of each run."""
    lines = []
    for row in spec_rows:
        line = {"name": row["name"], "unit": row.get("unit", ""), "limit": limit_text(row),
                "stretch": bool(row.get("stretch"))}
        for label, values in runs.items():
            place, value = worst(row, values.get(row["name"], {}))
            line[label] = (place, value, margin(row, value))
        lines.append(line)
    return lines


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def pending_rows(path=PENDING):
    """Rows of the specification that the pending list holds."""
    rows_held = set()
    for line in Path(path).read_text().splitlines():
        key = line.split("#")[0].split()
        if key and key[0].count(":") == 2 and key[0].split(":")[1] == "spec":
            rows_held.add(key[0].split(":")[2])
    return rows_held


def number(value):
    return "no figure" if value is None else f"{value:.4g}"


def rst_table(header, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    def format_line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, format_line(header), rule, *map(format_line, body), rule])


def document(lines, stamps, labels=("1x", "2x")):
    body = []
    for line in lines:
        cells = [line["name"] + (" (stretch)" if line["stretch"] else ""), line["unit"],
                 line["limit"]]
        for label in labels:
            place, value, room = line[label]
            cells += [place or "-", number(value), number(room)]
        moved = [line[label][2] for label in labels]
        cells.append(number(moved[1] - moved[0]) if None not in moved else "-")
        body.append(cells)
    header = ["Row", "Unit", "Limit"]
    for label in labels:
        header += [f"Worst at {label}", f"Figure {label}", f"Margin {label}"]
    header.append("Moved")
    missed = [line["name"] for line in lines for label in labels
              if line[label][2] is not None and line[label][2] < 0 and not line["stretch"]]
    text = [
        ".. " + "-" * 75,
        ".. margins.rst    row margins with wire loads at 1x and 2x",
        ".. " + "-" * 75,
        "",
        ".. Generated by python -m cowlrx.margins (make wires2x) from the values.csv",
        "   of the two sign-off runs named below. Edit the generator, not this file.",
        "",
        "=======",
        "Margins",
        "=======",
        "",
        "1 Wire loads at 1x and 2x",
        "=========================",
        "",
        "Every net of the slice carries one wire capacitor, cwire, in the block that",
        "drives it (``make wires`` counts them). The sign-off configuration was run",
        "whole with cwire at 0.15 fF and again at 0.30 fF, and the logic retrained on",
        "the model of each run's own block runs. The runs were:",
        "",
    ]
    for label in labels:
        text.append(f"* {label}: {stamps[label]}")
    text += [
        "",
        "A bench that stopped in a whole run and was rerun after its fix is named",
        "with the rows it gave. Section 9 of the design notes gives each failure",
        "met in these runs and its fix.",
        "",
        "The table below gives each row's worst corner, figure and margin in both",
        "runs. A margin is the distance from the limit in the row's unit, negative",
        "where the row is missed, and Moved is the 2x margin less the 1x margin.",
        "Figures are from the schematic, the model or the transistor lane, as each",
        "row's description in the sign-off table says.",
        "",
        rst_table(header, body),
        "",
    ]
    held = pending_rows()
    listed = sorted(name for name in set(missed) if name in held)
    unlisted = sorted(name for name in set(missed) if name not in held)
    if listed:
        text += ["Rows missed in a run and held in ``signoff/pending`` with their reasons: "
                 + ", ".join(listed) + ".", ""]
    if unlisted:
        text += ["Rows missed in a run and not on the pending list: "
                 + ", ".join(unlisted) + ".", ""]
    if not missed:
        text += ["No binding row is missed in either run.", ""]
    return "\n".join(text)


def bench_figures(folder, bench, corner="tt"):
    """Figures of one bench at one corner in a run folder."""
    path = Path(folder) / "spec" / bench / corner / "figures.json"
    if not path.exists():
        raise MarginError(f"{path} is missing: the run has no {bench} bench at {corner}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MarginError(f"{path}: {error}") from None


def mismatch_figures(folder, corner="tt"):
    """Figures of the lane with mismatch at one corner in a run folder."""
    return bench_figures(folder, "lane_mismatch", corner)


def mismatch_run(label):
    """Folder of the trained lane with mismatch at a wire load: its own run, else the whole one."""
    for folder in (MISMATCH_LANES[label], RUNS[label]):
        if (Path(folder) / "spec" / "lane_mismatch" / "tt" / "figures.json").exists():
            return folder
    raise MarginError(f"the lane with mismatch has not run at {label} wires "
                      f"(make lane-mismatch, make wires2x)")


def mismatch_section(cases, stamps):
    """Per-slicer offsets, trims and margins of the lane with mismatch, three columns a case."""
    first = next(iter(cases.values()))
    header = ["Slicer"]
    body = [[str(slicer)] for slicer in range(SLICERS)]
    try:
        for figures in cases.values():
            for slicer in range(SLICERS):
                trim = 0 if figures.get("trims_zeroed") else figures[f"slicer{slicer}_trim_code"]
                body[slicer] += [f"{figures[f'slicer{slicer}_offset_mv']:.1f}", f"{trim:d}",
                                 f"{figures[f'slicer{slicer}_margin_mv']:.1f}"]
        totals = {label: (int(figures["symbol_errors"]), int(figures["symbols_checked"]),
                          figures["eye_height_min_mv"], figures["slicer_margin_min_mv"])
                  for label, figures in cases.items()}
        seed, sigma = int(first["mismatch_seed"]), first["mismatch_sigma_mv"]
    except KeyError as error:
        raise MarginError(f"the lane with mismatch lacks the figure {error}") from None
    for label in cases:
        header += [f"Offset {label}, mV", f"Trim, {label}", f"Margin {label}, mV"]
    text = [
        "2 Lane with mismatch",
        "====================",
        "",
        f"The lane ran with mismatch seed {seed} on every transistor of the slice",
        f"(delvtrand drawn with {sigma:g} mV sigma), at the corner that each run names,",
        "trained by the logic on the model of that seed's own block runs, which",
        "measure each slicer's offset with its own DAC. At tt it ran again with",
        "every trim at zero and the thresholds as trained. The runs were:",
        "",
    ]
    text += [f"* {label}: {stamps[label]}" for label in cases]
    text += ["", "The totals of each run are given in the following table.", ""]
    text.append(rst_table(
        ["Run", "Symbol errors", "Symbols", "Smallest eye, mV", "Smallest margin, mV"],
        [[label, str(errors), str(count), f"{eye:.1f}", f"{room:.1f}"]
         for label, (errors, count, eye, room) in totals.items()]))
    text += ["", "Each slicer's measured offset, trim code and margin are given below. A",
             "margin is the distance from the slicer's threshold to the nearest of its",
             "own phase's samples on the lane, taken from the block runs' thresholds.", ""]
    text += [rst_table(header, body), ""]
    return "\n".join(text)


def scan_plot(runs, path):
    """Budgeted eye against sampling delay at the slow corners, 1x solid and 2x dashed."""
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for index, corner in enumerate(SCAN_CORNERS):
        for label, style in (("1x", "-"), ("2x", "--")):
            params_path = runs[label] / "spec" / "model" / corner / "params_channel_8db.json"
            if not params_path.exists():
                raise MarginError(f"{params_path} is missing")
            delays, budgeted, _ = plots.budgeted_scan(params_path)
            axes.plot(delays, budgeted, style, color=f"C{index}",
                      label=f"{corner}, wires {label}")
    plots.finish_scan(figure, axes, "Margin scan with wire loads at 1x and 2x (model)", path)


def merged_values(folder, rerun):
    """A whole run's values with the rows of a rerun of some benches put in their place."""
    values = read_values(Path(folder) / "spec" / "values.csv")
    stamps = [stamp(folder)]
    if Path(rerun).exists():
        replaced = read_values(Path(rerun) / "spec" / "values.csv")
        values.update(replaced)
        stamps.append(stamp(rerun) + ", for the rows " + ", ".join(sorted(replaced)))
    return values, "; and ".join(stamps)


def stamp(folder):
    path = Path(folder) / "commit.txt"
    if not path.exists():
        raise MarginError(f"{path} is missing: the run was not made by make")
    return path.read_text().strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description="margins of every row at 1x and 2x wires")
    parser.add_argument("--out", default=str(ROOT / "doc" / "margins.rst"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "margins_wires.png"))
    args = parser.parse_args(argv)
    try:
        runs, stamps = {}, {}
        for label, folder in RUNS.items():
            runs[label], stamps[label] = merged_values(folder, RERUNS[label])
        lines = table(rows(), runs)
        lanes = {"tt, trims trained, wires 1x": (mismatch_run("1x"), "tt"),
                 "tt, trims trained, wires 2x": (mismatch_run("2x"), "tt"),
                 "tt, trims at zero, wires 1x": (UNTRIMMED, "tt"),
                 "ss_cold, trims trained, wires 1x": (SS_COLD, "ss_cold")}
        cases = {label: mismatch_figures(folder, corner)
                 for label, (folder, corner) in lanes.items()}
        mismatch_stamps = {label: stamp(folder) for label, (folder, _) in lanes.items()}
        section = mismatch_section(cases, mismatch_stamps)
        scan_plot(RUNS, args.plot)
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(document(lines, stamps) + "\n" + section)
    for line in lines:
        print(f"{line['name']}: " + ", ".join(
            f"{label} {number(line[label][1])} ({number(line[label][2])})"
            for label in RUNS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
