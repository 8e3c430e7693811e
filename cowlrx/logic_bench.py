# ---------------------------------------------------------------------------
# logic_bench.py    self-checking training cases around the tt model
# ---------------------------------------------------------------------------

import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cowlrx import bench, logic_reset, pda, training

# failing steps, codes and slicers as rx_regs reports them
STEP_OFFSET = 1
STEP_CENTRE = 2
STEP_LOCK = 3
STEP_SCAN = 4
CODE_LOW_END = 1
CODE_NO_RANGE = 3
CODE_TIMEOUT = 4
NO_SLICER = 7
CLK1G_NS = 1.0

# a slicer offset this far past the trim's reach cannot be calibrated
TRIM_OVERREACH_MV = 40.0
# the lowest sample of the top level this far past the top threshold code
BEYOND_RANGE_MARGIN = 1.15
# The signal stops this long after the nominal training's scans start,
# before the coarse scan reaches its signal check.
SILENCE_INTO_SCANS_NS = 300.0


@dataclass
class Case:
    name: str
    expect_step: int = 0                 # 0: training must finish
    expect_code: int = 0
    expect_slicer: int = NO_SLICER
    options: dict = field(default_factory=dict)
    silence_into_scans: bool = False


def beyond_range_gain(model, params, centre_ps):
    """Slicer-input gain that puts every sample of both outer levels past the end codes."""
    levels = training.pattern_levels("prbs7")
    values = pda.predict(model, levels, centre_ps, periodic=True)
    top = min(values[levels == 3].min(), -values[levels == 0].max())
    reach = max(params.thr_map_mv[-1], -params.thr_map_mv[0])
    return BEYOND_RANGE_MARGIN * reach / top


def cases(model, params, centre_ps):
    """The bench's cases on one corner's parameters."""
    trim_reach = max(abs(params.trim_map_mv[0]), abs(params.trim_map_mv[-1]))
    beyond = [0.0] * 6
    beyond[2] = trim_reach + TRIM_OVERREACH_MV
    gain = beyond_range_gain(model, params, centre_ps)
    return [
        Case("nominal"),
        Case("offset_plus75", options={"frontend_offset_mv": 75.0}),
        Case("offset_minus75", options={"frontend_offset_mv": -75.0}),
        Case("trim_beyond_range", STEP_OFFSET, CODE_LOW_END, 2, {"slicer_offset_mv": beyond}),
        Case("stuck_input", STEP_CENTRE, CODE_NO_RANGE, 1, {"pattern": "stuck"}),
        Case("not_prbs7", STEP_LOCK, CODE_TIMEOUT, NO_SLICER, {"pattern": "x7_x3"}),
        Case("threshold_beyond_range", STEP_SCAN, CODE_LOW_END, 0, {"gain": gain}),

        # stalled steps
        Case("short_open", STEP_OFFSET, CODE_TIMEOUT, NO_SLICER, {"cal_short": False}),
        Case("no_signal", STEP_CENTRE, CODE_TIMEOUT, NO_SLICER, {"silent_from_ns": 0.0}),
        Case("signal_lost_in_scans", STEP_SCAN, CODE_TIMEOUT, NO_SLICER,
             silence_into_scans=True),
    ]


def scan_start_ns(result):
    """Time at which a training's threshold scans started."""
    for cycles, step in result.get("steps", []):
        if step == STEP_SCAN:
            return float(cycles) * CLK1G_NS
    raise training.TrainingError("the training never reached the threshold scans")


def judge(case, result):
    """Faults of one case's result, as sentences; none means the case passed."""
    faults = []
    if case.expect_step == 0:
        if not result["done"] or result["fail"]:
            faults.append(f"did not train: step {result['fail_step']}, code "
                          f"{result['fail_code']}, slicer {result['fail_slicer']}")
        else:
            if result["words_checked"] == 0 or result["word_errors"]:
                faults.append(f"{result['word_errors']} word errors in "
                              f"{result['words_checked']} words after training")
            if any(result["checker_errors"]):
                faults.append(f"checker errors after training {result['checker_errors']}")
    else:
        if result["done"]:
            faults.append("reported done")
        if not result["fail"]:
            faults.append("reported no failure")
        else:
            found = (result["fail_step"], result["fail_code"], result["fail_slicer"])
            expected = (case.expect_step, case.expect_code, case.expect_slicer)
            if found != expected:
                faults.append("failed at step {}, code {}, slicer {}, not step {}, code {}, "
                              "slicer {}".format(*found, *expected))
    return faults


def run(runs):
    folder = runs.folder
    params = runs.model_params()["channel_8db"]
    model = pda.build(params)
    centre = pda.summary(params)["eye_centre_ps"]
    figures = runs.figures
    failures = 0
    results = {}
    case_list = cases(model, params, centre)
    figures["beyond_range_gain"] = next(case.options["gain"] for case in case_list
                                        if case.name == "threshold_beyond_range")
    for case in case_list:
        options = dict(case.options)
        if case.silence_into_scans:
            options["silent_from_ns"] = scan_start_ns(results["nominal"]) + SILENCE_INTO_SCANS_NS
        scenario = training.scenario(model, params, case.name, centre, **options)
        result = training.run(scenario, Path(folder) / "cases")
        results[case.name] = result
        faults = judge(case, result)
        failures += len(faults) > 0
        for fault in faults:
            print(f"case {case.name}: {fault}", file=sys.stderr)
        if result["done"]:
            figures[f"{case.name}_training_us"] = result["training_ns"] / 1e3
        else:
            figures[f"{case.name}_fail_step"] = result["fail_step"]
            figures[f"{case.name}_fail_code"] = result["fail_code"]
            figures[f"{case.name}_fail_slicer"] = result["fail_slicer"]
    (Path(folder) / "cases.json").write_text(json.dumps(results))
    figures["failures"] = failures
    figures["cases"] = len(results)
    figures["reset_unknown_outputs"] = logic_reset.unknown_bits(Path(folder) / "reset")


def main(argv=None):
    return bench.main("logic_bench", run, argv, corner="tt")


if __name__ == "__main__":
    sys.exit(main())
