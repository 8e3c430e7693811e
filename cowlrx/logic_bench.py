# ---------------------------------------------------------------------------
# logic_bench.py    self-checking training cases around the tt model
# ---------------------------------------------------------------------------

import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cowlrx import bench, logic_reset, pda, training

# failing steps as rx_regs reports them
STEP_OFFSET = 1
STEP_CENTRE = 2
STEP_LOCK = 3
STEP_SCAN = 4

# a slicer offset this far past the trim's reach cannot be calibrated
TRIM_OVERREACH_MV = 40.0
# the lowest sample of the top level this far past the top threshold code
BEYOND_RANGE_MARGIN = 1.15


@dataclass
class Case:
    name: str
    expect_step: int = 0                 # 0: training must finish
    expect_slicers: tuple = ()           # failing slicers allowed, when it must fail
    options: dict = field(default_factory=dict)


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
        Case("trim_beyond_range", STEP_OFFSET, (2,), {"slicer_offset_mv": beyond}),
        Case("stuck_input", STEP_CENTRE, (1, 4), {"pattern": "stuck"}),
        Case("not_prbs7", STEP_LOCK, tuple(range(8)), {"pattern": "x7_x3"}),
        Case("threshold_beyond_range", STEP_SCAN, (0, 2, 3, 5), {"gain": gain}),
    ]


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
        elif result["fail_step"] != case.expect_step:
            faults.append(f"failed at step {result['fail_step']}, not {case.expect_step}")
        elif result["fail_slicer"] not in case.expect_slicers:
            faults.append(f"named slicer {result['fail_slicer']}")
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
    figures["beyond_range_gain"] = case_list[-1].options["gain"]
    for case in case_list:
        scenario = training.scenario(model, params, case.name, centre, **case.options)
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
            figures[f"{case.name}_fail_slicer"] = result["fail_slicer"]
    (Path(folder) / "cases.json").write_text(json.dumps(results))
    figures["failures"] = failures
    figures["cases"] = len(results)
    figures["reset_unknown_outputs"] = logic_reset.unknown_bits(Path(folder) / "reset")


def main(argv=None):
    return bench.main("logic_bench", run, argv, corner="tt")


if __name__ == "__main__":
    sys.exit(main())
