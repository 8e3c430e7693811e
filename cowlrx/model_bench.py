# ---------------------------------------------------------------------------
# model_bench.py    peak-distortion model and training at one corner
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from cowlrx import bench, pda, prbs, training, wander

FRONTEND_OFFSETS_MV = (0.0, 75.0, -75.0)
CASE_NAMES = {0.0: "nominal", 75.0: "offset_plus75", -75.0: "offset_minus75"}


def run(runs):
    """Figures of the model bench into runs.figures; a failed training leaves training_us out."""
    figures = runs.figures
    folder = runs.folder
    params = runs.model_params(channels=("channel_8db", "channel_10db"))

    summary = pda.summary(params["channel_8db"])
    for name, value in summary.items():
        figures[name] = value
    figures["eye_width_10db_min_ui"] = pda.summary(params["channel_10db"])["eye_width_min_ui"]

    # payload's running-disparity limit from the coupling's high-pass corner
    tau_ns = wander.time_constant_ns(runs.highpass)
    outer_mv = float(np.max(np.abs(params["channel_8db"].transfer.slicer_mv)))
    ui_ps = params["channel_8db"].ui_ps
    figures["rd_limit_symbols"] = wander.disparity_limit(wander.ALLOWED_WANDER_MV, outer_mv,
                                                         ui_ps, tau_ns)
    figures["prbs7_wander_mv"] = wander.wander_mv(
        wander.running_disparity(prbs.pam4_levels(2 * prbs.PERIOD)), outer_mv, ui_ps, tau_ns)
    budgeted = min(summary[f"eye{eye}_budgeted_mv"] for eye in range(3))
    figures["eye_budgeted_rd_limit_mv"] = float(wander.eye_at_wander(budgeted,
                                                                     wander.ALLOWED_WANDER_MV))

    model = pda.build(params["channel_8db"])
    centre = summary["eye_centre_ps"]
    times, failed = [], []
    for offset in FRONTEND_OFFSETS_MV:
        case = training.scenario(model, params["channel_8db"], CASE_NAMES[offset], centre,
                                 frontend_offset_mv=offset)
        result = training.run(case, Path(folder) / "training")
        name = CASE_NAMES[offset]
        try:
            times.append(training.training_us(result))
            figures[f"{name}_training_us"] = times[-1]
        except training.TrainingError as error:
            failed.append(f"{name}: {error}")
    if failed:
        raise training.TrainingError("; ".join(failed))
    figures["training_us"] = max(times)


def main(argv=None):
    return bench.main("model", run, argv)


if __name__ == "__main__":
    sys.exit(main())
