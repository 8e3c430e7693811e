# ---------------------------------------------------------------------------
# training.py    training scenarios on the model, run on the logic
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np

from cowlrx import logic_sim, pda, prbs

SLICERS = 6
SEED = 1
# clk1g cycles: the training budget is 9 us, and every step's own time-out
# ends a failing case well inside this
MAX_CYCLES = 30000
CHECK_CYCLES = 256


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

def scenario(model, params, name, delay_ps, pattern="prbs7", frontend_offset_mv=0.0,
             slicer_offset_mv=None, gain=1.0, cal_short=True, silent_from_ns=None):
    """A scenario of the logic bench from the model of one corner.

    Both phase groups sample at delay_ps after their symbols' driver edges,
    as the lane places them. gain scales the slicer-input voltages, for the
    case of a threshold beyond the DAC's range. cal_short false leaves the
    data on the slicers during offset calibration, and silent_from_ns is the
    time from the start of the run at which the input signal stops.
    """
    levels = pattern_levels(pattern)
    values = pda.predict(model, levels, delay_ps, periodic=True) * gain
    offsets = [0.0] * SLICERS if slicer_offset_mv is None else list(slicer_offset_mv)
    noise = float(np.hypot(params.frontend_noise_mv_rms, params.slicer_noise_mv_rms))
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
    }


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


def training_us(result):
    """Training time, only of a training that reported done."""
    trained_codes(result)
    return float(result["training_ns"]) / 1e3
