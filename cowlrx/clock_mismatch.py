# ---------------------------------------------------------------------------
# clock_mismatch.py    clock buffer phase skew over mismatch seeds
# ---------------------------------------------------------------------------

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from cowlrx import jobs, measure, mismatch, spice
from cowlrx.blocks import CLOCK_PERIOD, CLOCK_RAMP, UI

ROOT = spice.ROOT
SEEDS = mismatch.SEEDS
MISMATCH_CELLS = ("clock_buffer",)
BENCH_CELLS = ["gain_stage", "slicer", "clock_buffer", "divider"]
NOMINAL = "nominal"

# stimulus and loads, as benches/clock_buffer.sp with the slicers as transistors
FIRST_EDGE = 0.1e-9
RESET_RELEASE = 0.2e-9
MEASURE_FROM = 0.35e-9
PERIODS = 4
# Skews moved by under 0.015 ps from a run at 0.5 ps, at half the run time.
MAX_STEP = 1e-12
SLICERS_PER_PHASE = 3
INPUT_MV = 50                    # held at every slicer, so each one decides alike
# clocked gate fins on each 2 GHz phase, at 0.058 fF a fin from an .ac run at tt
FIN_FF = 0.06
CAPTURE_FINS = 4                 # a phase is the clock of one capture, the partner of another
RETIME_FINS = 8                  # four retiming stages on clk2g0 and clk2g180
LOGIC_FF = 2


# ---------------------------------------------------------------------------
# Skew from waveforms
# ---------------------------------------------------------------------------

def edge_skews(time, early, late, level, ui, start, rising=True):
    """Each edge of late less the matching edge of early, less ui, from start on, s.

    A positive skew means late comes late. Every edge of early must be
    matched by exactly one edge of late within half a UI of ui after it.
    """
    time = np.asarray(time, dtype=float)
    first = measure.crossings(time, np.asarray(early, dtype=float), level, rising)
    second = measure.crossings(time, np.asarray(late, dtype=float), level, rising)
    first = first[(first >= start) & (first <= time[-1] - 1.5 * ui)]
    if len(first) == 0:
        kind = "rising" if rising else "falling"
        raise measure.MeasurementError(f"no {kind} edge of the early phase to measure")
    skews = []
    for instant in first:
        partner = second[np.abs(second - instant - ui) < ui / 2]
        if len(partner) != 1:
            raise measure.MeasurementError(
                f"{len(partner)} edges of the late phase after {instant * 1e12:.1f} ps")
        skews.append(partner[0] - instant - ui)
    return np.array(skews)


def phase_skew(time, clk0b, clk180b, vdd, ui=UI, start=MEASURE_FROM):
    """Mean skew of clk180b against clk0b on rising and on falling edges, ps."""
    rise = edge_skews(time, clk0b, clk180b, vdd / 2, ui, start, rising=True)
    fall = edge_skews(time, clk0b, clk180b, vdd / 2, ui, start, rising=False)
    return float(np.mean(rise)) * 1e12, float(np.mean(fall)) * 1e12


def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("no finite value to take the rms of")
    return float(np.sqrt(np.mean(values ** 2)))


def skew_figures(rise_ps, fall_ps):
    """Worst and rms skew over the seeds, for each edge and both."""
    if len(rise_ps) != len(fall_ps):
        raise measure.MeasurementError(f"{len(rise_ps)} rising and {len(fall_ps)} falling skews")
    return {
        "clock_skew_rise_worst_ps": mismatch.worst_magnitude(rise_ps),
        "clock_skew_fall_worst_ps": mismatch.worst_magnitude(fall_ps),
        "clock_skew_rise_rms_ps": rms(rise_ps),
        "clock_skew_fall_rms_ps": rms(fall_ps),
        "clock_skew_worst_ps": mismatch.worst_magnitude(np.concatenate([rise_ps, fall_ps])),
        "clock_skew_rms_ps": max(rms(rise_ps), rms(fall_ps)),
    }


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def copy_names():
    return [str(seed) for seed in range(SEEDS)] + [NOMINAL]


def cell_name(name):
    return "clock_buffer" if name == NOMINAL else f"clock_buffer_s{name}"


def clock_sources():
    """Ideal 8 GHz phases with the lane's edges, each copy behind its own 50 ohm.

    Both phases start high, so that the slicers evaluate at the operating
    point and every later precharge is one of the run's own, as in the
    slicer mismatch bench.
    """
    delay = FIRST_EDGE - CLOCK_RAMP / 2
    width = UI - CLOCK_RAMP
    timing = (f"{CLOCK_RAMP * 1e12:.3f}p {CLOCK_RAMP * 1e12:.3f}p {width * 1e12:.3f}p "
              f"{CLOCK_PERIOD * 1e12:.3f}p")
    return [f"Vsrc0    src0    0  pulse({{vdd}} 0 {(delay + UI) * 1e12:.3f}p {timing})",
            f"Vsrc180  src180  0  pulse({{vdd}} 0 {(delay + 2 * UI) * 1e12:.3f}p {timing})"]


PHASES = ("p0", "p90", "p180", "p270", "p45", "p135", "p225", "p315")


def phase_load_ff(phase):
    """Demux clock load on one 2 GHz phase of the divider, fF."""
    if phase not in PHASES:
        raise ValueError(f"no 2 GHz phase named {phase!r}")
    fins = SLICERS_PER_PHASE * CAPTURE_FINS
    if phase in ("p0", "p180"):
        fins += 2 * SLICERS_PER_PHASE * RETIME_FINS
    return fins * FIN_FF


def copy_lines(index, name, source_ohm, source_f):
    """One buffer with the divider, six slicers and the divider's loads.

    The six slicers share one pair of inputs behind the gain stage's
    measured output network, as in the slice.
    """
    tag = f"_{index}"
    lines = [f"Rip{tag}  sp  inp{tag}  {source_ohm:.1f}", f"Rin{tag}  sn  inn{tag}  {source_ohm:.1f}",
             f"Cip{tag}  inp{tag}  0  {source_f:.4e}", f"Cin{tag}  inn{tag}  0  {source_f:.4e}",
             f"Rs0{tag}  src0  clk0{tag}  50", f"Rs180{tag}  src180  clk180{tag}  50",
             f"Xbuf{tag}  clk0{tag} clk180{tag} clk0b{tag} clk180b{tag} vddb 0  {cell_name(name)}",
             f"Xdiv{tag}  clk0b{tag} clk180b{tag} rst_n {' '.join(p + tag for p in PHASES)} "
             f"c2{tag} c1{tag} vdd 0  divider",
             *[f"Cl{phase}{tag}  {phase}{tag}  0  {phase_load_ff(phase):g}f" for phase in PHASES],
             f"Cl2{tag}   c2{tag}   0  {LOGIC_FF:g}f",
             f"Cl1{tag}   c1{tag}   0  {LOGIC_FF:g}f"]
    for slicer in range(2 * SLICERS_PER_PHASE):
        clock = f"clk0b{tag}" if slicer < SLICERS_PER_PHASE else f"clk180b{tag}"
        node = f"{tag}_{slicer}"
        lines += [f"Xsl{node}  inp{tag} inn{tag} cm cm {clock} q{node} qb{node} vdd 0  slicer",
                  f"Cq{node}   q{node}   0  {mismatch.OUTPUT_FF}f",
                  f"Cqb{node}  qb{node}  0  {mismatch.OUTPUT_FF}f"]
    return lines


def probe_names(count):
    return [f"{phase}_{index}" for index in range(count) for phase in ("clk0b", "clk180b")]


class Bench(mismatch.Bench):
    """Seed copies of the clock buffer, each with the loads it has in the slice."""

    def __init__(self, folder, corner="tt"):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.setup = spice.Setup.from_environment(self.folder, corner, cells=BENCH_CELLS)
        self.vdd = self.setup.vdd
        self.figures = {}
        netlist = self.setup.netlist.read_text()
        for seed in range(SEEDS):
            text, self.devices = mismatch.annotate(netlist, seed, MISMATCH_CELLS)
            self.seed_file(seed).write_text(text)

    def skews(self):
        """Rising and falling skew of each copy, ps, the nominal copy last."""
        names = copy_names()
        half = INPUT_MV * 1e-3 / 2
        lines = ["Vdd   vdd   0  {vdd}", "Vddb  vddb  0  {vdd}",
                 f"Vcm   cm    0  {self.cm:.6f}",
                 f"Vsp   sp    0  {self.cm + half:.6f}", f"Vsn   sn    0  {self.cm - half:.6f}",
                 f"Vrst  rst_n 0  pwl(0 0 {RESET_RELEASE * 1e12:g}p 0 "
                 f"{RESET_RELEASE * 1e12 + 10:g}p {{vdd}})", *clock_sources()]
        for index, name in enumerate(names):
            lines += copy_lines(index, name, self.source_ohm, self.source_f)
        stop = FIRST_EDGE + PERIODS * CLOCK_PERIOD
        vectors = " ".join(f"v({probe})" for probe in probe_names(len(names)))
        # KLU took a fifth off the run time of seventeen copies
        lines += [".options klu", f".tran 0.1p {stop * 1e12:.0f}p 0 {MAX_STEP * 1e12:g}p",
                  ".control", "run",
                  f"meas tran ibuf avg i(vddb) from={MEASURE_FROM * 1e12:g}p "
                  f"to={(MEASURE_FROM + 2 * CLOCK_PERIOD) * 1e12:g}p",
                  'echo "ibuf = $&ibuf"',
                  f"linearize {vectors}", f"wrdata skew.txt {vectors}", ".endc"]
        log = self.run("skew", "\n".join(lines), "clock buffer skew over seeds", range(SEEDS))
        found = spice.required_figures(log)
        if "ibuf" not in found:
            raise measure.MeasurementError("no buffer supply current")
        self.figures["clock_buffer_power_uw"] = -found["ibuf"][0] * self.vdd * 1e6 / len(names)
        waves = measure.read_wrdata(self.folder / "skew" / "skew.txt", probe_names(len(names)))
        return [phase_skew(waves["time"], waves[f"clk0b_{index}"], waves[f"clk180b_{index}"],
                           self.vdd) for index in range(len(names))]


def run_corner(bench):
    bench.check_delvtrand()
    bench.common_mode()
    skews = bench.skews()
    rise = np.array([pair[0] for pair in skews[:SEEDS]])
    fall = np.array([pair[1] for pair in skews[:SEEDS]])
    figures = bench.figures
    figures.update(skew_figures(rise, fall))
    figures["clock_skew_nominal_ps"] = skews[-1][0]
    figures["clock_skew_nominal_fall_ps"] = skews[-1][1]
    for seed in range(SEEDS):
        figures[f"seed{seed}_skew_rise_ps"] = rise[seed]
        figures[f"seed{seed}_skew_fall_ps"] = fall[seed]
    figures["devices_per_seed"] = bench.devices
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="clock buffer skew over mismatch seeds")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or
                  ROOT / "build" / "clock_mismatch" / args.corner)
    try:
        bench = Bench(folder, args.corner)
        figures = run_corner(bench)
    except (mismatch.BenchError, spice.SimulationError, measure.MeasurementError) as error:
        print(f"clock mismatch failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_seconds"] = jobs.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    (Path(folder) / "figures.json").write_text(json.dumps(figures, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
