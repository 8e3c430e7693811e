# ---------------------------------------------------------------------------
# test_logic.py    training logic on synthetic slicer scenarios
# ---------------------------------------------------------------------------

import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cowlrx import logic_bench, logic_reset, logic_sim, prbs, training

sys.path.insert(0, str(logic_sim.BENCH))
from test_rx_logic import SlicerModel, split_codes, word_errors  # noqa: E402

pytestmark = pytest.mark.logic
CASES = Path(__file__).parent / "cases"

LEVELS_MV = np.array([-300.0, -100.0, 100.0, 300.0])
ISI_FRACTION = (0.04, 0.06)                     # previous symbol, per phase group
THRESHOLD_STEP_MV = 3.5
TRIM_STEP_MV = 3.0
SLICER_OFFSET_MV = [12.0, -20.0, 7.0, -15.0, 25.0, -5.0]
NOISE_RMS_MV = 2.0
SETTLE_NS = 30.0
MAX_CYCLES = 12000
CHECK_CYCLES = 200
# 16 reset cycles, then 271, 355, 977 and 33 cycles of the RC calibration,
# offset, centring and lock
SCANS_START_NS = 1652.0
BOOST_CYCLES = 271
OFFSET_CYCLES = 355
CENTRE_CYCLES = 977
SCAN_LONGEST_CYCLES = 2729

STEP_OFFSET, STEP_CENTRE, STEP_LOCK, STEP_SCAN, STEP_BOOST = 1, 2, 3, 4, 6
CODE_LOW_END, CODE_HIGH_END, CODE_NO_RANGE, CODE_TIMEOUT, CODE_AT_RELEASE = 1, 2, 3, 4, 5
NO_SLICER = 7

# the calibration cell's flips at tt, straight and swapped, sum 199 and code 3
RC_FLIP_NS = (100.34, 99.92)


# ---------------------------------------------------------------------------
# Scenarios
# ---------------------------------------------------------------------------

def x7_x3_levels(count):
    """PAM4 levels from the balanced x^7 + x^3 + 1 sequence, two bits a symbol."""
    state = 0x7F
    bits = []
    for _ in range(2 * count):
        new = ((state >> 6) ^ (state >> 2)) & 1
        bits.append(new)
        state = ((state << 1) | new) & 0x7F
    return [prbs.GRAY_TO_LEVEL[(bits[2 * k], bits[2 * k + 1])] for k in range(count)]


def synthetic_scenario(name, levels=None, frontend_offset_mv=0.0, slicer_offset_mv=None,
                       upper_step_mv=THRESHOLD_STEP_MV, stuck_mv=None, cal_short=True,
                       silent_from_ns=None, max_cycles=MAX_CYCLES):
    levels = list(prbs.pam4_levels(prbs.PERIOD)) if levels is None else levels
    volts = LEVELS_MV[np.array(levels)]
    if stuck_mv is None:
        symbols = [volts + fraction * np.roll(volts, 1) for fraction in ISI_FRACTION]
    else:
        symbols = [np.full(len(levels), stuck_mv)] * 2
    codes = np.arange(-128, 128)
    thr_map = [THRESHOLD_STEP_MV * codes] * 6
    for upper in (2, 5):
        thr_map[upper] = upper_step_mv * codes
    return {"name": name, "period": len(levels), "levels": [int(level) for level in levels],
            "symbols_mv": [list(row) for row in symbols],
            "thr_map_mv": [list(row) for row in thr_map],
            "trim_map_mv": [list(TRIM_STEP_MV * np.arange(-32, 32))] * 6,
            "slicer_offset_mv": SLICER_OFFSET_MV if slicer_offset_mv is None
            else slicer_offset_mv,
            "frontend_offset_mv": frontend_offset_mv, "noise_rms_mv": NOISE_RMS_MV,
            "settle_ns": SETTLE_NS, "cal_short": cal_short, "silent_from_ns": silent_from_ns,
            "seed": 11, "max_cycles": max_cycles,
            "check_cycles": CHECK_CYCLES, "rc_flip_ns": list(RC_FLIP_NS)}


SCENARIOS = {
    "nominal": synthetic_scenario("nominal"),
    "offset_plus_75": synthetic_scenario("offset_plus_75", frontend_offset_mv=75.0),
    "offset_minus_75": synthetic_scenario("offset_minus_75", frontend_offset_mv=-75.0),
    "trim_range": synthetic_scenario(
        "trim_range", slicer_offset_mv=[12.0, -20.0, 7.0, -15.0, 130.0, -5.0]),
    "stuck": synthetic_scenario("stuck", stuck_mv=300.0),
    "x7_x3": synthetic_scenario("x7_x3", levels=x7_x3_levels(prbs.PERIOD)),
    "threshold_range": synthetic_scenario("threshold_range", upper_step_mv=1.5),
    "short_open": synthetic_scenario("short_open", cal_short=False),
    "no_signal": synthetic_scenario("no_signal", silent_from_ns=0.0),
    "signal_lost": synthetic_scenario("signal_lost", silent_from_ns=SCANS_START_NS + 300.0),
}


@pytest.fixture(scope="module")
def built():
    if not logic_sim.is_current():
        logic_sim.build()
    return logic_sim.BUILD_DIR


def run_scenario(scenario, tmp_path, top="rx_logic"):
    path = tmp_path / "scenario.json"
    path.write_text(json.dumps(scenario))
    return logic_sim.run(path, tmp_path / "result.json", tmp_path / "work", top=top)


# ---------------------------------------------------------------------------
# Training
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, frontend_offset_mv",
                         [("nominal", 0.0), ("offset_plus_75", 75.0),
                          ("offset_minus_75", -75.0)])
def test_trains(built, tmp_path, name, frontend_offset_mv):
    result = run_scenario(SCENARIOS[name], tmp_path)
    assert result["done"] and not result["fail"]
    assert result["training_ns"] < 20000
    assert result["words_checked"] == CHECK_CYCLES
    assert result["word_errors"] == 0
    assert result["checker_errors"] == [0] * 6
    assert result["complement_checks"] > 0 and result["complement_mismatches"] == 0
    assert (result["boost"], result["rc_counts"], result["rc_sum"]) == (3, [100, 99], 199)

    # Offset and centring run for a fixed count, the scans for at most
    # their longest length.
    started = dict((step, cycles) for cycles, step in result["steps"])
    assert started[STEP_OFFSET] - started[STEP_BOOST] == BOOST_CYCLES
    assert started[STEP_CENTRE] - started[STEP_OFFSET] == OFFSET_CYCLES
    assert started[STEP_LOCK] - started[STEP_CENTRE] == CENTRE_CYCLES
    assert result["training_cycles"] - started[STEP_SCAN] <= SCAN_LONGEST_CYCLES

    # trims cancel the slicer offsets to a step
    for s in range(6):
        residual_mv = TRIM_STEP_MV * result["trim"][s] + SLICER_OFFSET_MV[s]
        assert abs(residual_mv) <= TRIM_STEP_MV

    # eye centres at -200, 0 and +200 mV plus the front-end offset
    for s in range(6):
        centre_mv = (s % 3 - 1) * 200.0 + frontend_offset_mv
        assert abs(THRESHOLD_STEP_MV * result["thr"][s] - centre_mv) <= 3 * THRESHOLD_STEP_MV


def test_trim_range_fails_at_offset(built, tmp_path):
    result = run_scenario(SCENARIOS["trim_range"], tmp_path)
    assert result["fail"] and not result["done"]
    assert (result["fail_step"], result["fail_code"], result["fail_slicer"]) \
        == (STEP_OFFSET, CODE_LOW_END, 4)


def test_stuck_input_fails_at_centring(built, tmp_path):
    result = run_scenario(SCENARIOS["stuck"], tmp_path)
    assert result["fail"] and not result["done"]
    assert (result["fail_step"], result["fail_code"], result["fail_slicer"]) \
        == (STEP_CENTRE, CODE_NO_RANGE, 1)


def test_other_sequence_fails_at_lock(built, tmp_path):
    result = run_scenario(SCENARIOS["x7_x3"], tmp_path)
    assert result["fail"] and not result["done"]
    assert (result["fail_step"], result["fail_code"], result["fail_slicer"]) \
        == (STEP_LOCK, CODE_TIMEOUT, NO_SLICER)


def test_threshold_range_fails_at_scan(built, tmp_path):
    result = run_scenario(SCENARIOS["threshold_range"], tmp_path)
    assert result["fail"] and not result["done"]
    assert (result["fail_step"], result["fail_code"], result["fail_slicer"]) \
        == (STEP_SCAN, CODE_HIGH_END, 2)


# Each stalled step ends in its own time-out, two measurement slots past its
# longest length: 461 cycles for offset, 1093 for centring and 2845 for the
# scans, counted from the step's start.
@pytest.mark.parametrize("name, step, timeout_cycles", [
    ("short_open", STEP_OFFSET, 461),
    ("no_signal", STEP_CENTRE, 1093),
    ("signal_lost", STEP_SCAN, 2845),
])
def test_stalled_step_times_out(built, tmp_path, name, step, timeout_cycles):
    result = run_scenario(SCENARIOS[name], tmp_path)
    assert result["fail"] and not result["done"]
    assert (result["fail_step"], result["fail_code"], result["fail_slicer"]) \
        == (step, CODE_TIMEOUT, NO_SLICER)
    started = next(cycles for cycles, seen in result["steps"] if seen == step)
    assert abs(result["training_cycles"] - started - timeout_cycles) <= 4


# ---------------------------------------------------------------------------
# RC calibration
# ---------------------------------------------------------------------------

def calibration(name, flips, **options):
    return dict(synthetic_scenario(name), rc_flip_ns=flips, calibration_only=True, **options)


# Each count is floor(flip ns). A comparator offset splits the counts and
# leaves the sum, and a flip past 280 counts ends its run in the time-out.
@pytest.mark.parametrize("flips, options, counts, boost", [
    ([100.34, 99.92], {}, [100, 99], 3),
    ([104.3, 95.9], {}, [104, 95], 3),
    ([70.4, 70.6], {}, [70, 70], 7),
    ([100.34, 99.92], {"loss_offset": 2}, [100, 99], 5),
    ([126.88, 126.39], {"loss_offset": 7}, [126, 126], 7),
])
def test_calibration_sets_boost(built, tmp_path, flips, options, counts, boost):
    result = run_scenario(calibration("rc", flips, **options), tmp_path)
    assert not result["fail"] and not result["done"]
    assert (result["rc_counts"], result["rc_sum"], result["boost"]) == (counts, sum(counts), boost)
    assert [step for cycles, step in result["steps"]][-2:] == [STEP_BOOST, STEP_OFFSET]
    if "loss_offset" in options:
        assert result["boost_first"] == result["table_code"] != boost


@pytest.mark.parametrize("flips, stuck, code", [
    ([69.5, 70.5], None, CODE_LOW_END),
    ([140.5, 141.5], None, CODE_HIGH_END),
    ([100.34, 99.92], 0, CODE_TIMEOUT),
    ([100.34, None], None, CODE_TIMEOUT),
    ([100.34, 99.92], 1, CODE_AT_RELEASE),
])
def test_calibration_fails(built, tmp_path, flips, stuck, code):
    result = run_scenario(calibration("rc", flips, rc_flip_stuck=stuck), tmp_path)
    assert result["fail"] and not result["done"]
    assert (result["fail_step"], result["fail_code"], result["fail_slicer"]) \
        == (STEP_BOOST, code, NO_SLICER)
    assert result["boost"] == 3


def test_calibrate_on_the_logic(built, tmp_path):
    result = training.calibrate((100.34, 99.92), tmp_path)
    assert training.trained_boost(result) == 3
    assert (result["rc_counts"], result["rc_sum"]) == ([100, 99], 199)
    stuck = training.run(training.calibration_scenario([100.34, 99.92], "stuck",
                                                       rc_flip_stuck=0), tmp_path)
    with pytest.raises(training.TrainingError, match="step 6, code 4"):
        training.trained_boost(stuck)


# A run's time-out comes 283 cycles after its release, 32 cycles after the
# step starts.
def test_calibration_times_out_after_its_bound(built, tmp_path):
    result = run_scenario(calibration("rc", [280.5, 0.5]), tmp_path)
    assert (result["fail"], result["rc_counts"], result["boost"]) == (False, [280, 0], 0)
    result = run_scenario(calibration("rc", [281.5, 0.5]), tmp_path)
    assert (result["fail_step"], result["fail_code"]) == (STEP_BOOST, CODE_TIMEOUT)
    started = next(cycles for cycles, step in result["steps"] if step == STEP_BOOST)
    assert abs(result["training_cycles"] - started - (32 + 283)) <= 4


# A restart through CONTROL cuts the first scan slot's evaluate pass short
# after one, three or five of its six turns (clear reaches thr_adapt three
# cycles after the write). The retraining must end at the same codes as an
# uninterrupted one, noise-free so that the two compare exactly.
@pytest.mark.parametrize("restart_at_ns", [1690.0, 1692.0, 1694.0])
def test_restart_in_a_pass_retrains(built, tmp_path, restart_at_ns):
    quiet = dict(SCENARIOS["nominal"], noise_rms_mv=0.0)
    for folder in ("plain", "restarted"):
        (tmp_path / folder).mkdir()
    plain = run_scenario(quiet, tmp_path / "plain")
    restarted = run_scenario(dict(quiet, restart_at_ns=restart_at_ns), tmp_path / "restarted")
    assert plain["done"] and restarted["done"]
    assert STEP_OFFSET in [step for cycles, step in restarted["steps"]
                           if cycles > restart_at_ns]
    assert (restarted["thr"], restarted["trim"]) == (plain["thr"], plain["trim"])
    assert restarted["training_cycles"] == plain["training_cycles"]


def test_offset_cal_alone(built, tmp_path):
    result = run_scenario(SCENARIOS["nominal"], tmp_path, top="offset_cal")
    assert result["done"] and not result["fail"]
    expected = [-round(offset / TRIM_STEP_MV) for offset in SLICER_OFFSET_MV]
    assert all(abs(code - want) <= 1 for code, want in zip(result["trim"], expected))


def test_reset_leaves_no_unknown(tmp_path):
    assert logic_reset.unknown_bits(tmp_path) == 0


# CYCLES is read once in the 40 cycles after each release, and its 32 bits
# are unknown at the 16 instants of that read.
def test_reset_counts_unknown_after_release(tmp_path):
    shutil.copytree(logic_sim.RTL, tmp_path / "rtl")
    subprocess.run(["git", "apply", str(CASES / "train_cycles_no_reset.patch")],
                   cwd=tmp_path, check=True)
    assert logic_reset.unknown_bits(tmp_path / "work", tmp_path / "rtl") == 2 * 16 * 32


def ungated_copy(tmp_path, source):
    shutil.copytree(logic_sim.RTL, tmp_path / "rtl")
    top = tmp_path / "rtl" / "rx_logic.sv"
    gated = f"{source} && logic_rst_n;"
    text = top.read_text()
    assert text.count(gated) == 1
    top.write_text(text.replace(gated, f"{source};"))
    return tmp_path / "rtl"


# Ungated, done is unknown through the first reset, at 321 instants held and
# 3 before the first clk1g edge, and low through the second.
def test_reset_counts_ungated_status(tmp_path):
    rtl = ungated_copy(tmp_path, "trained")
    assert logic_reset.unknown_bits(tmp_path / "work", rtl) == 321 + 3


# Ungated, cal stays high through the second reset, which falls during
# offset calibration.
def test_reset_refuses_status_high(tmp_path):
    rtl = ungated_copy(tmp_path, "calibrating")
    with pytest.raises(logic_reset.ResetTestError, match="status outputs high in reset"):
        logic_reset.unknown_bits(tmp_path / "work", rtl)


# Held high and at the typical code in reset only through the gating
@pytest.mark.parametrize("gated, ungated", [
    ("rc_hold || !logic_rst_n;", "rc_hold;"),
    ("logic_rst_n ? boost_code : 3'd3;", "boost_code;"),
])
def test_reset_refuses_calibration_outputs_ungated(tmp_path, gated, ungated):
    shutil.copytree(logic_sim.RTL, tmp_path / "rtl")
    top = tmp_path / "rtl" / "rx_logic.sv"
    text = top.read_text()
    assert text.count(gated) == 1
    top.write_text(text.replace(gated, ungated))
    with pytest.raises(logic_reset.ResetTestError, match="calibration outputs off their reset"):
        logic_reset.unknown_bits(tmp_path / "work", tmp_path / "rtl")


def test_rtl_lint_clean():
    logic_sim.lint()


# A settling count of 43 puts the centring time-out at 1226 cycles, past its
# 1.2 us budget.
def test_budget_checked_at_elaboration(tmp_path):
    sources = [str(logic_sim.RTL / name) for name in logic_sim.SOURCES]
    message = "centring time-out exceeds the centring budget"
    runs = {
        "verilator": ["verilator", "--lint-only", "--top-module", "rx_logic",
                      "-GSETTLE_CYCLES=43"] + sources,
        "iverilog": ["iverilog", "-g2012", "-s", "rx_logic", "-Prx_logic.SETTLE_CYCLES=43",
                     "-o", str(tmp_path / "rx_logic.vvp")] + sources,
        "yosys": ["yosys", "-p",
                  f"read_slang --top rx_logic -G SETTLE_CYCLES=43 {' '.join(sources)}"],
    }
    for tool, command in runs.items():
        run = subprocess.run(command, capture_output=True, text=True)
        assert run.returncode != 0, tool
        assert message in run.stdout + run.stderr, tool


# A 250-cycle replica reset puts the RC step at 1067 cycles, past its 1 us budget.
def test_boost_budget_checked_at_elaboration(tmp_path):
    shutil.copytree(logic_sim.RTL, tmp_path / "rtl")
    top = tmp_path / "rtl" / "rx_logic.sv"
    text = top.read_text()
    assert text.count("RC_RESET_CYCLES = 32;") == 1
    top.write_text(text.replace("RC_RESET_CYCLES = 32;", "RC_RESET_CYCLES = 250;"))
    sources = [str(tmp_path / "rtl" / name) for name in logic_sim.SOURCES]
    run = subprocess.run(["verilator", "--lint-only", "--top-module", "rx_logic"] + sources,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "RC calibration's time-out exceeds its budget" in run.stdout + run.stderr


# thr_adapt refuses an evaluate pass too short to serve every slicer and
# search counts that do not fit its 8-bit code.
@pytest.mark.parametrize("setting, message", [
    ("-GEVALUATE_CYCLES=5", "evaluate pass is shorter than the slicers"),
    ("-GHALVINGS=7", "search counts do not fit the 8-bit code"),
    ("-GFINE_CODES=8", "search counts do not fit the 8-bit code"),
])
def test_search_counts_checked_at_elaboration(setting, message):
    sources = [str(logic_sim.RTL / name) for name in logic_sim.SOURCES]
    run = subprocess.run(["verilator", "--lint-only", "--top-module", "thr_adapt", setting]
                         + sources, capture_output=True, text=True)
    assert run.returncode != 0
    assert message in run.stdout + run.stderr


# ---------------------------------------------------------------------------
# Scenario checks
# ---------------------------------------------------------------------------

def test_scenario_accepted():
    checked = logic_sim.check_scenario(SCENARIOS["nominal"])
    assert checked["period"] == 127
    assert checked["thr_map_mv"][0][0] == pytest.approx(-448.0)


def test_scenario_flips_accepted():
    checked = logic_sim.check_scenario(dict(SCENARIOS["nominal"], rc_flip_ns=[0, None]),
                                       "rx_logic")
    assert checked["rc_flip_ns"] == [0.0, None]
    assert (checked["rc_flip_stuck"], checked["calibration_only"]) == (None, False)
    assert checked["loss_offset"] is None
    assert checked["cal_input_mv"] is None
    checked = logic_sim.check_scenario(dict(SCENARIOS["nominal"], rc_flip_stuck=1,
                                            calibration_only=True, loss_offset=-8),
                                       "rx_logic")
    assert (checked["rc_flip_stuck"], checked["calibration_only"]) == (1, True)
    assert checked["loss_offset"] == -8


@pytest.mark.parametrize("fault", ["missing", "short", "nan", "level", "restart", "extra",
                                   "no_flips", "one_flip", "flip_text", "flip_negative",
                                   "flip_nan", "flip_bool", "flips_dict", "stuck_two",
                                   "stuck_bool", "only_text", "offset_eight", "offset_float",
                                   "offset_and_restart", "cal_input_short", "cal_input_nan"])
def test_bad_scenario_fails(fault):
    scenario = dict(SCENARIOS["nominal"])
    garbled = {
        "one_flip": {"rc_flip_ns": [100.0]},
        "flip_text": {"rc_flip_ns": ["100", 99.9]},
        "flip_negative": {"rc_flip_ns": [100.0, -1.0]},
        "flip_nan": {"rc_flip_ns": [math.nan, 99.9]},
        "flip_bool": {"rc_flip_ns": [True, 99.9]},
        "flips_dict": {"rc_flip_ns": {"0": 100.0, "1": 99.9}},
        "stuck_two": {"rc_flip_stuck": 2},
        "stuck_bool": {"rc_flip_stuck": True},
        "only_text": {"calibration_only": "yes"},
        "offset_eight": {"loss_offset": 8},
        "offset_float": {"loss_offset": 2.0},
        "offset_and_restart": {"loss_offset": 2, "restart_at_ns": 500.0},
        "cal_input_short": {"cal_input_mv": [[0.0] * 127] * 5},
        "cal_input_nan": {"cal_input_mv": [[0.0] * 127] * 5 + [[math.nan] * 127]},
    }
    if fault in garbled:
        scenario.update(garbled[fault])
    elif fault == "no_flips":
        del scenario["rc_flip_ns"]
    elif fault == "missing":
        del scenario["settle_ns"]
    elif fault == "short":
        scenario["trim_map_mv"] = scenario["trim_map_mv"][:5]
    elif fault == "nan":
        scenario["symbols_mv"] = [list(scenario["symbols_mv"][0]),
                                  [math.nan] + list(scenario["symbols_mv"][1][1:])]
    elif fault == "level":
        scenario["levels"] = [4] + scenario["levels"][1:]
    elif fault == "restart":
        scenario["restart_at_ns"] = -1.0
    else:
        scenario["gain"] = 1.0
    with pytest.raises(logic_sim.LogicSimError):
        logic_sim.check_scenario(scenario, "rx_logic")


# offset_cal alone has no calibration cell and needs no flips, but checks them when given.
def test_offset_scenario_needs_no_flips():
    scenario = dict(SCENARIOS["nominal"])
    del scenario["rc_flip_ns"]
    assert logic_sim.check_scenario(scenario, "offset_cal")["rc_flip_ns"] is None
    with pytest.raises(logic_sim.LogicSimError, match="lacks rc_flip_ns"):
        logic_sim.check_scenario(scenario, "rx_logic")
    with pytest.raises(logic_sim.LogicSimError, match="rc_flip_ns"):
        logic_sim.check_scenario(dict(scenario, rc_flip_ns=[1.0]), "offset_cal")


def test_garbled_scenario_file_fails(tmp_path):
    with pytest.raises(logic_sim.LogicSimError, match="not JSON"):
        logic_sim.load_scenario(CASES / "scenario_cut.json")
    with pytest.raises(logic_sim.LogicSimError, match="cannot read"):
        logic_sim.load_scenario(tmp_path / "absent.json")


def test_run_without_build_fails(tmp_path):
    path = tmp_path / "scenario.json"
    path.write_text(json.dumps(SCENARIOS["nominal"]))
    with pytest.raises(logic_sim.LogicSimError, match="no rx_logic simulator"):
        logic_sim.run(path, tmp_path / "result.json", tmp_path / "work",
                      build_dir=tmp_path / "empty")


# ---------------------------------------------------------------------------
# Bench model
# ---------------------------------------------------------------------------

def flat_scenario(settle_ns=0.0):
    scenario = synthetic_scenario("flat")
    scenario["symbols_mv"] = [[-1.0] * 127, [-1.0] * 127]
    scenario["thr_map_mv"] = [[float(code) for code in range(-128, 128)]] * 6
    scenario["trim_map_mv"] = [[0.0] * 64] * 6
    scenario["slicer_offset_mv"] = [0.0] * 6
    scenario["noise_rms_mv"] = 0.0
    scenario["settle_ns"] = settle_ns
    return logic_sim.check_scenario(scenario)


def test_model_bit_order():
    scenario = flat_scenario()
    scenario["symbols_mv"][0][2] = 1.0      # clk0 symbol k = 1
    scenario["symbols_mv"][1][5] = 1.0      # clk180 symbol k = 2
    model = SlicerModel(scenario, 0.5, 4)
    idle = (0, (0,) * 6, (0,) * 6)
    clk0 = sum(1 << (4 * s + 1) for s in range(3))
    clk180 = sum(1 << (4 * s + 2) for s in range(3, 6))
    assert model.decisions(0, idle) == clk0 | clk180
    # the next step starts at symbol 8
    assert model.decisions(1, idle) == 0


def test_model_delays_codes_and_shorts_on_cal():
    scenario = flat_scenario(settle_ns=1.0)
    scenario["symbols_mv"] = [[5.0] * 127, [5.0] * 127]
    model = SlicerModel(scenario, 0.5, 4)
    low = (0, (0,) * 6, (0,) * 6)
    high = (0, (0,) * 6, (10,) * 6)
    seen = [model.decisions(step, low if step < 3 else high) for step in range(7)]
    assert seen == [(1 << 24) - 1] * 5 + [0] * 2

    # With cal the input is 0 mV, below +1 mV, although the pattern sits at +5 mV.
    shorted = SlicerModel(scenario, 0.5, 4)
    below = (1, (0,) * 6, (-1,) * 6)
    above = (1, (0,) * 6, (1,) * 6)
    seen = [shorted.decisions(step, below if step == 0 else above) for step in range(4)]
    assert seen == [(1 << 24) - 1] * 3 + [0]


def test_model_gives_each_slicer_its_cal_input():
    scenario = flat_scenario()
    scenario["symbols_mv"] = [[5.0] * 127, [5.0] * 127]
    # slicer 1 sees +3 mV and slicer 4 sees +3 mV on its symbol 2 alone
    rows = [[0.0] * 127 for _ in range(6)]
    rows[1] = [3.0] * 127
    rows[4][2 * 2 + 1] = 3.0
    scenario["cal_input_mv"] = rows
    model = SlicerModel(scenario, 0.5, 4)
    codes = (1, (0,) * 6, (2,) * 6)
    assert model.decisions(0, codes) == (0b1111 << 4) | (1 << (4 * 4 + 2))
    # with cal low the data at +5 mV passes every threshold of +2 mV
    assert model.decisions(1, (0, (0,) * 6, (2,) * 6)) == (1 << 24) - 1


def test_split_codes_sign():
    bus = 0x3F | (31 << 30)
    assert split_codes(bus, 6) == (-1, 0, 0, 0, 0, 31)
    assert split_codes(0x80 << 40, 8) == (0, 0, 0, 0, 0, -128)


def test_word_errors_find_lag():
    levels = list(prbs.pam4_levels(prbs.PERIOD))
    gray = [int("".join(map(str, prbs.LEVEL_TO_GRAY[level])), 2) for level in levels]
    symbols = [gray[(n + 5) % 127] for n in range(64)]
    words = [sum(symbols[16 * w + j] << (30 - 2 * j) for j in range(16)) for w in range(4)]
    assert word_errors(words, levels) == (0, 5)
    words[1] ^= 0b11 << 30
    assert word_errors(words, levels) == (1, 5)


# ---------------------------------------------------------------------------
# Calibration helpers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("flips, boost", [
    ((100.34, 99.92), 3), ((76.80, 76.44), 6), ((126.88, 126.39), 1),
    ((70.4, 70.6), 7), ((140.3, 140.6), 0), ((73.5, 73.5), 7), ((73.5, 74.5), 6),
    ((134.5, 135.5), 1), ((135.5, 135.5), 0), ((104.3, 95.9), 3),
])
def test_table_boost(flips, boost):
    assert logic_bench.table_boost(flips) == boost


@pytest.mark.parametrize("flips", [(69.5, 70.5), (140.5, 141.5)])
def test_table_boost_refuses_sums_outside(flips):
    with pytest.raises(training.TrainingError, match="outside Table 53"):
        logic_bench.table_boost(flips)


def test_training_flips_checked():
    assert training.flips((100.34, np.float64(99.92))) == [100.34, 99.92]
    for bad in ((100.0,), "10", (100.0, -1.0), (math.nan, 99.0), (True, 99.0), None,
                (100.0, None)):
        with pytest.raises(training.TrainingError, match="rc_flip_ns"):
            training.flips(bad)
    with pytest.raises(TypeError, match="rc_flip_ns"):
        training.scenario(None, None, "nominal", 0.0)


def test_calibration_scenario_passes_the_logic_check():
    checked = logic_sim.check_scenario(training.calibration_scenario([100.34, None]),
                                       "rx_logic")
    assert checked["calibration_only"] and checked["rc_flip_ns"] == [100.34, None]


@pytest.mark.parametrize("result, answer", [
    ({"done": True, "fail": False, "steps": [[4, 6], [275, 1]], "boost": 5}, 5),
    ({"done": False, "fail": False, "steps": [[4, 6], [275, 1]], "boost": 0}, 0),
    ({"done": False, "fail": True, "fail_step": 1, "fail_code": 1,
      "steps": [[4, 6], [275, 1]], "boost": 6}, 6),
    ({"done": False, "fail": True, "fail_step": 6, "fail_code": 5, "steps": [[4, 6]],
      "boost": 3}, "step 6, code 5"),
    ({"done": False, "fail": False, "steps": [[4, 6]], "boost": 3}, "did not finish"),
    ({"done": True, "fail": False, "steps": [[4, 6], [275, 1]], "boost": None}, "boost"),
    ({"done": True, "fail": False, "steps": [[4, 6], [275, 1]], "boost": 8}, "boost"),
])
def test_trained_boost(result, answer):
    if isinstance(answer, str):
        with pytest.raises(training.TrainingError, match=answer):
            training.trained_boost(result)
    else:
        assert training.trained_boost(result) == answer
