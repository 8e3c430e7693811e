# ---------------------------------------------------------------------------
# training.py    training scenarios on the model, run on the logic
# ---------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np

from cowlrx import logic_sim, pda, prbs

SLICERS = 6
SEED = 1
# clk1g cycles: the training budget is 10.7 us, and every step's own
# time-out ends a failing case well inside this
MAX_CYCLES = 30000
CHECK_CYCLES = 256
# the RC calibration's 1 us budget, which its run time-outs keep inside
CALIBRATION_CYCLES = 1000
STEP_OFFSET = 1
STEP_BOOST = 6
BOOST_CODES = range(8)
TYPICAL_BOOST = 3


class TrainingError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Patterns
# ---------------------------------------------------------------------------

def pattern_levels(name):
    """One period of the levels sent in a named case."""
    if name == "prbs7":
        return prbs.pam4_levels(prbs.PERIOD)
    if name == "x7_x3":
        # x^7 + x^3 + 1 is primitive too, so it is balanced, but no PRBS7
        # checker ever matches it
        return prbs.levels_from_bits(prbs.lfsr7_bits(2 * prbs.PERIOD, (7, 3)))
    if name == "stuck":
        return np.full(prbs.PERIOD, 3, dtype=np.int8)
    raise TrainingError(f"unknown pattern {name}")


# ---------------------------------------------------------------------------
# Scenarios
# ---------------------------------------------------------------------------

def flips(rc_flip_ns):
    """The calibration cell's two flips in ns, straight then swapped, checked."""
    if isinstance(rc_flip_ns, (str, bytes, dict)) or not hasattr(rc_flip_ns, "__len__") \
            or len(rc_flip_ns) != 2:
        raise TrainingError(f"rc_flip_ns: {rc_flip_ns!r} is not two flip times")
    checked = []
    for value in rc_flip_ns:
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value) or value < 0:
            raise TrainingError(f"rc_flip_ns: {value!r} is not a flip time in ns")
        checked.append(float(value))
    return checked


def scenario(model, params, name, delay_ps, pattern="prbs7", frontend_offset_mv=0.0,
             slicer_offset_mv=None, gain=1.0, cal_short=True, silent_from_ns=None, *,
             rc_flip_ns, cal_input_mv=None):
    """A scenario of the logic bench from the model of one corner.

    Both phase groups sample at delay_ps after their symbols' driver edges,
    as the lane places them. gain scales the slicer-input voltages, for the
    case of a threshold beyond the DAC's range. cal_short false leaves the
    data on the slicers during offset calibration, and silent_from_ns is the
    time from the start of the run at which the input signal stops.
    rc_flip_ns holds the calibration cell's flips, straight and swapped.
    cal_input_mv, one value a PRBS7 position, is what every slicer sees while
    cal is high, and 0 where it is None.
    """
    levels = pattern_levels(pattern)
    values = pda.predict(model, levels, delay_ps, periodic=True) * gain
    offsets = [0.0] * SLICERS if slicer_offset_mv is None else list(slicer_offset_mv)
    noise = float(np.hypot(params.frontend_noise_mv_rms, params.slicer_noise_mv_rms))
    extra = {}
    if cal_input_mv is not None:
        row = [float(value) for value in cal_input_mv]
        if len(row) != len(levels):
            raise TrainingError(f"{len(row)} cal inputs for a period of {len(levels)}")
        extra["cal_input_mv"] = [row] * SLICERS
    return {
        "name": name,
        "period": len(levels),
        "levels": [int(level) for level in levels],
        "symbols_mv": [[float(value) for value in values]] * 2,
        "thr_map_mv": [[float(value) for value in params.thr_map_mv]] * SLICERS,
        "trim_map_mv": [[float(value) for value in params.trim_map_mv]] * SLICERS,
        "slicer_offset_mv": [float(value) for value in offsets],
        "frontend_offset_mv": float(frontend_offset_mv),
        "noise_rms_mv": noise,
        "settle_ns": float(params.settle_ns),
        "cal_short": bool(cal_short),
        "silent_from_ns": None if silent_from_ns is None else float(silent_from_ns),
        "seed": SEED,
        "max_cycles": MAX_CYCLES,
        "check_cycles": CHECK_CYCLES,
        "rc_flip_ns": flips(rc_flip_ns),
        **extra,
    }


def calibration_scenario(rc_flip_ns, name="rc_calibration", **options):
    """A scenario that stops once the RC step has ended, with a silent input.

    options may set rc_flip_stuck and loss_offset, and rc_flip_ns may hold
    None for a flip that never comes.
    """
    period = prbs.PERIOD
    return {
        "name": name,
        "period": period,
        "levels": [0] * period,
        "symbols_mv": [[0.0] * period] * 2,
        "thr_map_mv": [[0.0] * 256] * SLICERS,
        "trim_map_mv": [[0.0] * 64] * SLICERS,
        "slicer_offset_mv": [0.0] * SLICERS,
        "frontend_offset_mv": 0.0,
        "noise_rms_mv": 0.0,
        "settle_ns": 0.0,
        "cal_short": True,
        "silent_from_ns": None,
        "seed": SEED,
        "max_cycles": CALIBRATION_CYCLES,
        "check_cycles": 0,
        "rc_flip_ns": list(rc_flip_ns),
        "calibration_only": True,
        **options,
    }


def calibrate(rc_flip_ns, folder):
    """The RC calibration alone on rx_logic for the cell's two flips; returns the result."""
    return run(calibration_scenario(flips(rc_flip_ns)), folder)


def run(case, folder, top="rx_logic"):
    """Train one scenario on the built logic; returns the result."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    scenario_path = folder / f"{case['name']}.json"
    result_path = folder / f"{case['name']}.result.json"
    scenario_path.write_text(json.dumps(case))
    try:
        return logic_sim.run(scenario_path, result_path, folder / case["name"], top=top)
    except logic_sim.LogicSimError as error:
        raise TrainingError(f"{case['name']}: {error}") from None


def trained_codes(result):
    """Trim and threshold code of each slicer from a finished training."""
    if not result.get("done") or result.get("fail"):
        raise TrainingError(f"training did not finish: step {result.get('fail_step')}, "
                            f"code {result.get('fail_code')}, slicer {result.get('fail_slicer')}")
    trim = [int(code) for code in result["trim"]]
    thr = [int(code) for code in result["thr"]]
    if len(trim) != SLICERS or len(thr) != SLICERS:
        raise TrainingError("result lacks a code for each slicer")
    return trim, thr


def trained_boost(result):
    """Boost code of a run whose RC step passed."""
    if result.get("fail") and result.get("fail_step") == STEP_BOOST:
        raise TrainingError(f"RC calibration failed: step {STEP_BOOST}, code "
                            f"{result.get('fail_code')}")
    steps = [step for _, step in result.get("steps", [])]
    if not result.get("done") and STEP_OFFSET not in steps:
        raise TrainingError(f"RC calibration did not finish: step {result.get('fail_step')}, "
                            f"code {result.get('fail_code')}")
    boost = result.get("boost")
    if isinstance(boost, bool) or boost not in BOOST_CODES:
        raise TrainingError(f"result lacks a boost code: {boost!r}")
    return boost


def training_us(result):
    """Training time, only of a training that reported done."""
    trained_codes(result)
    return float(result["training_ns"]) / 1e3
