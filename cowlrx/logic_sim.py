# ---------------------------------------------------------------------------
# logic_sim.py    Verilator build and scenario runs of the training logic
# ---------------------------------------------------------------------------

import argparse
import json
import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tb"
BUILD_DIR = ROOT / "build" / "logic"
SOURCES = ["reset_sync.sv", "rx_deser.sv", "boost_cal.sv", "offset_cal.sv", "thr_adapt.sv",
           "prbs7_check.sv", "train_seq.sv", "rx_regs.sv", "rx_logic.sv"]
TOPS = ("rx_logic", "offset_cal")
TEST_MODULE = "test_rx_logic"
BUILD_JOBS = 2
COCOTB_SEED = 1                  # the bench draws from its own seeded generators

SLICERS = 6
THRESHOLD_CODES = 256
TRIM_CODES = 64
SCENARIO_KEYS = ("name", "period", "levels", "symbols_mv", "thr_map_mv", "trim_map_mv",
                 "slicer_offset_mv", "frontend_offset_mv", "noise_rms_mv", "settle_ns",
                 "cal_short", "silent_from_ns", "seed", "max_cycles", "check_cycles")
# rx_logic's scenarios also need the calibration cell's flips, which
# offset_cal, built alone, has no use for
CALIBRATION_KEYS = ("rc_flip_ns",)
OPTIONAL_KEYS = ("restart_at_ns", "rc_flip_stuck", "calibration_only", "loss_offset",
                 "cal_input_mv")
LOSS_OFFSETS = range(-8, 8)


class LogicSimError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Scenarios
# ---------------------------------------------------------------------------

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LogicSimError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise LogicSimError(f"{where}: {value!r} is not finite")
    return float(value)


def _table(value, rows, columns, where):
    if not isinstance(value, list) or len(value) != rows:
        raise LogicSimError(f"{where}: expected {rows} rows")
    table = []
    for row_index, row in enumerate(value):
        if not isinstance(row, list) or len(row) != columns:
            raise LogicSimError(f"{where}[{row_index}]: expected {columns} values")
        table.append([_number(item, f"{where}[{row_index}]") for item in row])
    return table


def check_scenario(scenario, top=None):
    """The scenario with every field checked; any fault raises.

    For top rx_logic the calibration keys are required. Otherwise they may
    be absent, and are checked when present.
    """
    if not isinstance(scenario, dict):
        raise LogicSimError("scenario is not an object")
    required = SCENARIO_KEYS + (CALIBRATION_KEYS if top == "rx_logic" else ())
    missing = sorted(set(required) - set(scenario))
    if missing:
        raise LogicSimError(f"scenario lacks {', '.join(missing)}")
    unknown = sorted(set(scenario) - set(SCENARIO_KEYS) - set(CALIBRATION_KEYS)
                     - set(OPTIONAL_KEYS))
    if unknown:
        raise LogicSimError(f"scenario has unknown keys {', '.join(unknown)}")

    checked = {"name": scenario["name"]}
    if not isinstance(checked["name"], str) or not checked["name"]:
        raise LogicSimError("name must be a non-empty string")

    for key in ("period", "seed", "max_cycles", "check_cycles"):
        value = scenario[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise LogicSimError(f"{key}: {value!r} is not a count")
        checked[key] = value
    if checked["period"] < 1 or checked["max_cycles"] < 1:
        raise LogicSimError("period and max_cycles must be positive")

    period = checked["period"]
    levels = scenario["levels"]
    if not isinstance(levels, list) or len(levels) != period:
        raise LogicSimError(f"levels: expected {period} values")
    if any(isinstance(level, bool) or level not in (0, 1, 2, 3) for level in levels):
        raise LogicSimError("levels must be integers 0 to 3")
    checked["levels"] = list(levels)

    checked["symbols_mv"] = _table(scenario["symbols_mv"], 2, period, "symbols_mv")
    checked["thr_map_mv"] = _table(scenario["thr_map_mv"], SLICERS, THRESHOLD_CODES,
                                   "thr_map_mv")
    checked["trim_map_mv"] = _table(scenario["trim_map_mv"], SLICERS, TRIM_CODES,
                                    "trim_map_mv")
    checked["slicer_offset_mv"] = _table([scenario["slicer_offset_mv"]], 1, SLICERS,
                                         "slicer_offset_mv")[0]

    for key in ("frontend_offset_mv", "noise_rms_mv", "settle_ns"):
        checked[key] = _number(scenario[key], key)
    if checked["noise_rms_mv"] < 0 or checked["settle_ns"] < 0:
        raise LogicSimError("noise_rms_mv and settle_ns must not be negative")

    if not isinstance(scenario["cal_short"], bool):
        raise LogicSimError("cal_short must be true or false")
    checked["cal_short"] = scenario["cal_short"]
    silent = scenario["silent_from_ns"]
    if silent is not None:
        silent = _number(silent, "silent_from_ns")
        if silent < 0:
            raise LogicSimError("silent_from_ns must not be negative")
    checked["silent_from_ns"] = silent

    # What each slicer sees while cal is high, by symbol as symbols_mv, 0
    # where not given
    cal_input = scenario.get("cal_input_mv")
    checked["cal_input_mv"] = (None if cal_input is None
                               else _table(cal_input, SLICERS, period, "cal_input_mv"))

    # A restart through CONTROL this long after reset, if given
    restart = scenario.get("restart_at_ns")
    if restart is not None:
        restart = _number(restart, "restart_at_ns")
        if restart < 0:
            raise LogicSimError("restart_at_ns must not be negative")
    checked["restart_at_ns"] = restart

    # RC calibration: the comparator's flip after each release, straight
    # then swapped, null for a flip that never comes
    checked["rc_flip_ns"] = None
    if "rc_flip_ns" in scenario:
        flips = scenario["rc_flip_ns"]
        if not isinstance(flips, list) or len(flips) != 2:
            raise LogicSimError("rc_flip_ns: expected two values, straight and swapped")
        checked["rc_flip_ns"] = []
        for run, flip in enumerate(flips):
            if flip is not None:
                flip = _number(flip, f"rc_flip_ns[{run}]")
                if flip < 0:
                    raise LogicSimError(f"rc_flip_ns[{run}] must not be negative")
            checked["rc_flip_ns"].append(flip)

    stuck = scenario.get("rc_flip_stuck")
    if stuck is not None and (isinstance(stuck, bool) or stuck not in (0, 1)):
        raise LogicSimError(f"rc_flip_stuck: {stuck!r} is not null, 0 or 1")
    checked["rc_flip_stuck"] = stuck

    only = scenario.get("calibration_only", False)
    if not isinstance(only, bool):
        raise LogicSimError("calibration_only must be true or false")
    checked["calibration_only"] = only

    offset = scenario.get("loss_offset")
    if offset is not None:
        if isinstance(offset, bool) or not isinstance(offset, int) or offset not in LOSS_OFFSETS:
            raise LogicSimError(f"loss_offset: {offset!r} is not an integer from -8 to 7")
        if restart is not None:
            raise LogicSimError("loss_offset brings its own restart, so restart_at_ns "
                                "must be absent")
    checked["loss_offset"] = offset
    return checked


def load_scenario(path, top=None):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LogicSimError(f"cannot read scenario {path}: {error}") from error
    try:
        scenario = json.loads(text)
    except json.JSONDecodeError as error:
        raise LogicSimError(f"scenario {path} is not JSON: {error}") from error
    return check_scenario(scenario, top)


# ---------------------------------------------------------------------------
# Build and run
# ---------------------------------------------------------------------------

def _runner():
    from cocotb_tools import runner

    runner.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS
    return runner.get_runner("verilator")


def executable(build_dir, top):
    return Path(build_dir) / top / top


def build(build_dir=BUILD_DIR):
    """Both simulators, each in its own folder; returns the seconds taken."""
    build_dir = Path(build_dir).resolve()
    started = time.monotonic()
    for top in TOPS:
        folder = build_dir / top
        folder.mkdir(parents=True, exist_ok=True)
        runner = _runner()
        try:
            runner.build(sources=[RTL / name for name in SOURCES], hdl_toplevel=top,
                         build_dir=folder, always=True, timescale=("1ps", "1ps"),
                         log_file=folder / "build.log")
        except (RuntimeError, SystemExit) as error:
            raise LogicSimError(f"Verilator build of {top} failed, see "
                                f"{folder / 'build.log'}") from error
        if not executable(build_dir, top).exists():
            raise LogicSimError(f"Verilator build of {top} left no simulator")
    return time.monotonic() - started


def is_current(build_dir=BUILD_DIR):
    """True when both simulators exist and are newer than every RTL source."""
    newest = max((RTL / name).stat().st_mtime for name in SOURCES)
    return all(executable(build_dir, top).exists()
               and executable(build_dir, top).stat().st_mtime > newest for top in TOPS)


def run(scenario_path, result_path, work_dir, top="rx_logic", build_dir=BUILD_DIR):
    """One scenario on a built simulator; returns the result the bench wrote."""
    if top not in TOPS:
        raise LogicSimError(f"unknown top {top}")
    if not executable(build_dir, top).exists():
        raise LogicSimError(f"no {top} simulator in {build_dir}; run the build first")
    load_scenario(scenario_path, top)

    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    result_path = Path(result_path).resolve()
    result_path.unlink(missing_ok=True)
    results_xml = work_dir / "results.xml"

    # The simulator takes its PYTHONPATH from this process's sys.path.
    for folder in (str(ROOT), str(BENCH)):
        if folder not in sys.path:
            sys.path.insert(0, folder)

    runner = _runner()
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=top, hdl_toplevel_lang="verilog",
                    build_dir=Path(build_dir).resolve() / top, test_dir=work_dir,
                    results_xml=str(results_xml), log_file=work_dir / "sim.log",
                    seed=COCOTB_SEED,
                    plusargs=[f"+scenario={Path(scenario_path).resolve()}",
                              f"+result={result_path}"])
    except (RuntimeError, SystemExit) as error:
        raise LogicSimError(f"simulation failed, see {work_dir / 'sim.log'}") from error

    from cocotb_tools.runner import get_results
    try:
        tests, failures = get_results(results_xml)
    except RuntimeError as error:
        raise LogicSimError(f"no test results in {results_xml}") from error
    if tests != 1 or failures:
        raise LogicSimError(f"bench failed ({failures} of {tests}), see {work_dir / 'sim.log'}")
    if not result_path.exists():
        raise LogicSimError(f"bench wrote no result to {result_path}")
    return json.loads(result_path.read_text())


# ---------------------------------------------------------------------------
# Lint
# ---------------------------------------------------------------------------

def lint():
    """Verilator -Wall on both tops and a Yosys elaboration with no latch."""
    sources = [str(RTL / name) for name in SOURCES]
    for tool in ("verilator", "yosys"):
        if shutil.which(tool) is None:
            raise LogicSimError(f"{tool} is not on PATH")
    for top in TOPS:
        verilator = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", top]
                                   + sources, capture_output=True, text=True)
        if verilator.returncode != 0 or "%Warning" in verilator.stderr:
            raise LogicSimError(f"Verilator lint of {top}:\n{verilator.stderr}")

    script = (f"read_slang --top rx_logic {' '.join(sources)}; proc; check -assert; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$sr")
    yosys = subprocess.run(["yosys", "-q", "-p", script],
                           capture_output=True, text=True)
    if yosys.returncode != 0:
        raise LogicSimError(f"Yosys check failed:\n{yosys.stdout}{yosys.stderr}")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cowlrx.logic_sim")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build")
    build_command.add_argument("--build-dir", default=str(BUILD_DIR))
    commands.add_parser("lint")
    run_command = commands.add_parser("run")
    run_command.add_argument("scenario")
    run_command.add_argument("result")
    run_command.add_argument("--work-dir", required=True)
    run_command.add_argument("--top", default="rx_logic", choices=TOPS)
    run_command.add_argument("--build-dir", default=str(BUILD_DIR))
    args = parser.parse_args(argv)

    try:
        if args.command == "build":
            seconds = build(args.build_dir)
            print(f"build_seconds {seconds:.1f}")
        elif args.command == "lint":
            lint()
            print("lint clean")
        else:
            started = time.monotonic()
            result = run(args.scenario, args.result, args.work_dir, args.top, args.build_dir)
            summary = {key: result[key] for key in ("done", "fail", "fail_step", "fail_code",
                                                    "fail_slicer", "training_cycles", "boost",
                                                    "rc_counts", "rc_sum")}
            print(json.dumps(summary))
            print(f"run_seconds {time.monotonic() - started:.1f}")
    except LogicSimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
