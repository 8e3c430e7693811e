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
STEP_BOOST = 6
CODE_LOW_END = 1
CODE_HIGH_END = 2
CODE_NO_RANGE = 3
CODE_TIMEOUT = 4
CODE_AT_RELEASE = 5
NO_SLICER = 7
CLK1G_NS = 1.0

# Table 53: lowest summed count of each boost code, and the sums that no
# passive corner gives
CODE_FLOORS = (270, 237, 211, 191, 174, 159, 147)
SUM_MIN = 140
SUM_MAX = 280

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


@dataclass
class Calibration:
    name: str
    flips: tuple
    expect_boost: int = None             # None: the step must fail
    expect_code: int = 0
    options: dict = field(default_factory=dict)


def table_boost(rc_flip_ns):
    """Boost code of Table 53 for two flips, each counted as whole clk1g periods."""
    total = sum(int(flip // CLK1G_NS) for flip in rc_flip_ns)
    if not SUM_MIN <= total <= SUM_MAX:
        raise training.TrainingError(f"summed count {total} lies outside Table 53")
    return sum(total < floor for floor in CODE_FLOORS)


def calibrations(rc_flip_ns):
    """The RC calibration's cases. Flips sit mid-period, clear of the clock edges."""
    nominal = tuple(rc_flip_ns)
    return [
        Calibration("rc_nominal", nominal, table_boost(nominal)),
        Calibration("rc_fast", (76.80, 76.44), 6),
        Calibration("rc_slow", (126.88, 126.39), 1),
        Calibration("rc_offset_split", (104.3, 95.9), 3),
        Calibration("rc_sum_140", (70.4, 70.6), 7),
        Calibration("rc_sum_280", (140.3, 140.6), 0),
        Calibration("rc_sum_139", (69.5, 70.5), expect_code=CODE_LOW_END),
        Calibration("rc_sum_281", (140.5, 141.5), expect_code=CODE_HIGH_END),
        Calibration("rc_stuck_low", nominal, expect_code=CODE_TIMEOUT,
                    options={"rc_flip_stuck": 0}),
        Calibration("rc_stuck_high", nominal, expect_code=CODE_AT_RELEASE,
                    options={"rc_flip_stuck": 1}),
        Calibration("rc_loss_plus2", nominal, table_boost(nominal) + 2,
                    options={"loss_offset": 2}),
        Calibration("rc_loss_fast_plus2", (76.80, 76.44), 7, options={"loss_offset": 2}),
        Calibration("rc_loss_slow_minus2", (126.88, 126.39), 0, options={"loss_offset": -2}),
    ]


def judge_calibration(case, result):
    """Faults of one calibration case's result, as sentences."""
    faults = []
    if case.expect_boost is not None:
        try:
            boost = training.trained_boost(result)
        except training.TrainingError as error:
            return [str(error)]
        if boost != case.expect_boost:
            faults.append(f"boost code {boost}, not {case.expect_boost}")
        offset = case.options.get("loss_offset")
        if offset is not None and result["boost_first"] != result["table_code"]:
            faults.append(f"the offset written during the first calibration moved its code "
                          f"to {result['boost_first']}")
    else:
        found = (result["fail"], result["fail_step"], result["fail_code"],
                 result["fail_slicer"])
        if found != (True, STEP_BOOST, case.expect_code, NO_SLICER):
            faults.append("ended with failure {}, step {}, code {}, slicer {}, not step {}, "
                          "code {}".format(*found, STEP_BOOST, case.expect_code))
        if result["boost"] != training.TYPICAL_BOOST:
            faults.append(f"boost code {result['boost']} after a failure")
    return faults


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
        scenario = training.scenario(model, params, case.name, centre,
                                     rc_flip_ns=params.rc_flip_ns, **options)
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

    # RC calibration, each case alone. The nominal full training must
    # apply the code that the calibration alone finds.
    for case in calibrations(params.rc_flip_ns):
        scenario = training.calibration_scenario(training.flips(case.flips), case.name,
                                                 **case.options)
        result = training.run(scenario, Path(folder) / "cases")
        results[case.name] = result
        faults = judge_calibration(case, result)
        if case.name == "rc_nominal" and results["nominal"].get("boost") != result["boost"]:
            faults.append(f"the nominal training applied code {results['nominal'].get('boost')}")
        failures += len(faults) > 0
        for fault in faults:
            print(f"case {case.name}: {fault}", file=sys.stderr)
        if result["fail"]:
            figures[f"{case.name}_fail_step"] = result["fail_step"]
            figures[f"{case.name}_fail_code"] = result["fail_code"]
            figures[f"{case.name}_fail_slicer"] = result["fail_slicer"]
        else:
            figures[f"{case.name}_boost"] = result["boost"]
    figures["nominal_boost"] = results["nominal"]["boost"]
    (Path(folder) / "cases.json").write_text(json.dumps(results))
    figures["failures"] = failures
    figures["cases"] = len(results)
    figures["reset_unknown_outputs"] = logic_reset.unknown_bits(Path(folder) / "reset")


def main(argv=None):
    return bench.main("logic_bench", run, argv, corner="tt")


if __name__ == "__main__":
    sys.exit(main())
