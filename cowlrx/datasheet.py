# ---------------------------------------------------------------------------
# datasheet.py    generated figure tables of the datasheet
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from cowlrx import margins
from cowlrx.margins import MarginError, number, rst_table

ROOT = margins.ROOT
RUN = ROOT / "build" / "signoff" / "cowlrx"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

# where each bench's figures come from
SOURCES = {"lane":            "lane",
           "model":           "model",
           "logic":           "logic",
           "flow":            "flow",
           "frontend":        "schematic",
           "slicer":          "schematic",
           "slicer_dac":      "schematic",
           "demux_timing":    "schematic",
           "rc_cal":          "schematic",
           "slicer_mismatch": "schematic",
           "clock_mismatch":  "schematic",
           "lane_mismatch":   "lane",
           "lane_xtalk":      "lane"}

# energy split of the lane, in the order of the signal path
BLOCKS = (("term",    "Termination, far-end driver's current"),
          ("ctle",    "CTLE"),
          ("gain",    "Gain stage"),
          ("slicer",  "Slicers"),
          ("dac",     "Threshold and trim DACs"),
          ("clk",     "Clock buffer"),
          ("div",     "Divider"),
          ("demux",   "Demultiplexers"))
SUM_TOLERANCE = 0.01


# ---------------------------------------------------------------------------
# Rows at every corner
# ---------------------------------------------------------------------------

def source(row):
    bench = row["figure"].split(".")[0]
    if bench not in SOURCES:
        raise MarginError(f"row {row['name']}: bench {bench} has no source kind")
    return SOURCES[bench]


def places(row, *runs):
    """Every place that any run holds the row at, corners first in their order."""
    found = set()
    for values in runs:
        found |= set(values.get(row["name"], {}))
    return sorted(found, key=lambda place: (CORNERS.index(place.split()[0])
                                            if place.split()[0] in CORNERS else len(CORNERS),
                                            place))


def corner_lines(spec_rows, single, double):
    """One line a row and place: the figure and margin at 1x and 2x wire loads."""
    lines = []
    for row in spec_rows:
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        held = places(row, single, double)
        if not held:
            lines.append([name, row.get("unit", ""), margins.limit_text(row), "-",
                          "no figure", "no figure", "no figure", "no figure", source(row)])
            continue
        for place in held:
            one = single.get(row["name"], {}).get(place)
            two = double.get(row["name"], {}).get(place)
            lines.append([name, row.get("unit", ""), margins.limit_text(row), place,
                          number(one), number(margins.margin(row, one)),
                          number(two), number(margins.margin(row, two)), source(row)])
    return lines


# ---------------------------------------------------------------------------
# Energy by block
# ---------------------------------------------------------------------------

def energy_lines(figures):
    """Power and energy per bit of each block, its share, and the totals with and without termination."""
    try:
        total = figures["energy_pj_per_bit"]
        without = figures["energy_no_term_pj_per_bit"]
        parts = [(label, figures[f"power_{key}_mw"], figures[f"energy_{key}_pj_per_bit"])
                 for key, label in BLOCKS]
    except KeyError as missing:
        raise MarginError(f"the lane run printed no {missing.args[0]}") from None
    if total <= 0:
        raise MarginError(f"energy per bit {total} is not positive")
    summed = sum(energy for _, _, energy in parts)
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise MarginError(f"blocks sum to {summed:.4g} pJ/bit, not the total {total:.4g}")
    term_power, term_energy = parts[0][1], parts[0][2]
    if abs(total - term_energy - without) > SUM_TOLERANCE * total:
        raise MarginError(f"energy without termination {without:.4g} is not the total "
                          f"less the termination's {term_energy:.4g}")
    power = sum(watts for _, watts, _ in parts)
    lines = [[label, f"{watts:.3f}", f"{energy * 1e3:.1f}", f"{energy / total * 100:.1f}"]
             for label, watts, energy in parts]
    lines.append(["Total", f"{power:.3f}", f"{total * 1e3:.1f}", "100.0"])
    lines.append(["Total without the termination", f"{power - term_power:.3f}",
                  f"{without * 1e3:.1f}", f"{without / total * 100:.1f}"])
    return lines


def lane_figures(run, corner="tt"):
    return margins.bench_figures(run, "lane", corner)


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

# model bench figures of the payload rule and of the estimates, by corner
PAYLOAD = (("rd_limit_symbols",         "Running-disparity limit for 5 mV of wander, symbols", 1),
           ("prbs7_wander_mv",          "Wander of PRBS7 itself, mV",                          2),
           ("highpass_corner_khz",      "Gain stage high-pass corner, kHz",                    0),
           ("eye_budgeted_rd_limit_mv", "Budgeted eye at the limit, mV",                       1))
ESTIMATES = (("frontend_noise_mv_rms",  "Front-end noise at the slicer inputs, mV rms",        2),
             ("slicer_noise_mv_rms",    "Slicer noise, input-referred, mV rms",                2),
             ("noise_mv_rms",           "Noise in the voltage budget, mV rms",                 2),
             ("random_jitter_ps_rms",   "Random jitter assumed, ps rms",                       1),
             ("deterministic_jitter_ps", "Deterministic jitter assumed, ps",                   1),
             ("voltage_budget_mv",      "Voltage budget, mV",                                  1),
             ("timing_budget_ps",       "Timing budget, ps",                                   1),
             ("ber_log10_max",          "Error rate estimate of the worst eye, log10",         0))

GENERATED = [".. Generated by python -m cowlrx.datasheet (make datasheet) from the runs",
             "   named in the datasheet. Edit the generator, not this file.", ""]


def model_figures(run, corners=CORNERS):
    return {corner: margins.bench_figures(run, "model", corner) for corner in corners}


def corner_table(figures, wanted):
    """One line a figure, one column a corner; a figure missing at any corner fails."""
    lines = []
    for key, label, places in wanted:
        line = [label]
        for corner, printed in figures.items():
            if key not in printed:
                raise MarginError(f"the model bench printed no {key} at {corner}")
            line.append(f"{printed[key]:.{places}f}")
        lines.append(line)
    return lines


def table_file(caption, header, lines):
    return "\n".join([*GENERATED, f".. table:: {caption}", "",
                       _indent(rst_table(header, lines)), ""])


def stamp_file(stamps):
    return "\n".join([*GENERATED,
                      "The figures at 1x wire loads are from " + stamps["1x"] + ".",
                      "The figures at 2x are from " + stamps["2x"] + ".", ""])


def documents(lines, energy, payload, estimates, stamps):
    """Each generated file of doc/tables by name."""
    rows_header = ["Row", "Unit", "Limit", "Corner", "1x", "Margin 1x", "2x", "Margin 2x",
                   "Source"]
    return {
        "runs.rst": stamp_file(stamps),
        "rows.rst": table_file("Table 5. Every row at every corner", rows_header, lines),
        "payload.rst": table_file("Table 7. Payload limit by corner (model)",
                                  ["Figure", *CORNERS], payload),
        "energy.rst": table_file("Table 8. Energy by block at tt (lane)",
                                 ["Block", "Power, mW", "fJ/bit", "Share, %"], energy),
        "estimates.rst": table_file("Table 10. Noise, jitter and error-rate estimates "
                                    "(model)", ["Figure", *CORNERS], estimates),
    }


def _indent(text):
    return "\n".join("   " + line if line else "" for line in text.splitlines())


def main(argv=None):
    parser = argparse.ArgumentParser(description="figure tables of the datasheet")
    parser.add_argument("--run", default=str(RUN))
    parser.add_argument("--out", default=str(ROOT / "doc" / "tables"))
    parser.add_argument("--stamp", help="names the run where it has no commit.txt of make's")
    args = parser.parse_args(argv)
    try:
        single = margins.read_values(Path(args.run) / "spec" / "values.csv")
        double, double_stamp = margins.merged_values(margins.RUNS["2x"],
                                                     margins.RERUNS["2x"])
        stamps = {"1x": args.stamp or margins.stamp(args.run), "2x": double_stamp}
        lines = corner_lines(margins.rows(), single, double)
        energy = energy_lines(lane_figures(args.run))
        model = model_figures(args.run)
        texts = documents(lines, energy, corner_table(model, PAYLOAD),
                          corner_table(model, ESTIMATES), stamps)
    except MarginError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / name).write_text(text)
    print(f"datasheet: {len(lines)} row lines and {len(texts)} files in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
