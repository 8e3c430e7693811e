# ---------------------------------------------------------------------------
# model_bench.py    peak-distortion model and training at one corner
# ---------------------------------------------------------------------------

import dataclasses
import sys
from pathlib import Path

import numpy as np

from cowlrx import bench, pda, prbs, training, wander
from cowlrx.params import ModelError

FRONTEND_OFFSETS_MV = (0.0, 75.0, -75.0)
CASE_NAMES = {0.0: "nominal", 75.0: "offset_plus75", -75.0: "offset_minus75"}
LOW_GAIN = 0.95                  # pad-to-slicer gain below the plan's 1.0 floor
LOW_GAIN_PREFIX = "gain095_"


# ---------------------------------------------------------------------------
# Front-end gain
# ---------------------------------------------------------------------------

def frontend_gain(transfer):
    """Pad-to-slicer gain across the outer settled levels, as the transfer run prints it."""
    pad = np.asarray(transfer.pad_mv, dtype=float)
    slicer = np.asarray(transfer.slicer_mv, dtype=float)
    low, high = int(np.argmin(pad)), int(np.argmax(pad))
    span = pad[high] - pad[low]
    if not np.isfinite(span) or span <= 0:
        raise ModelError("transfer: no pad span to take a gain over")
    gain = (slicer[high] - slicer[low]) / span
    if not np.isfinite(gain) or gain <= 0:
        raise ModelError(f"transfer: pad-to-slicer gain of {gain:.3g}")
    return float(gain)


def at_frontend_gain(params, gain):
    """Parameters with every slicer-side voltage of the front end scaled to the given gain.

    The PRBS run and the transfer points scale together. The threshold and
    trim maps, the noise estimates and the timing are left as they are,
    because they belong to the slicers and the DAC.
    """
    if not np.isfinite(gain) or gain <= 0:
        raise ModelError(f"target pad-to-slicer gain of {gain!r}")
    factor = gain / frontend_gain(params.transfer)
    prbs_run = dataclasses.replace(params.prbs, slicer_mv=params.prbs.slicer_mv * factor)
    transfer = dataclasses.replace(params.transfer,
                                   slicer_mv=params.transfer.slicer_mv * factor)
    return dataclasses.replace(params, prbs=prbs_run, transfer=transfer), factor


def low_gain_figures(params_8db, params_10db, gain=LOW_GAIN):
    """Budgeted eyes and widths with the front end's gain set to gain."""
    scaled, factor = at_frontend_gain(params_8db, gain)
    summary = pda.summary(scaled)
    figures = {"scale": factor, "frontend_dc_gain": frontend_gain(scaled.transfer)}
    for eye in range(pda.EYES):
        figures[f"eye{eye}_budgeted_mv"] = summary[f"eye{eye}_budgeted_mv"]
        figures[f"eye{eye}_width_ui"] = summary[f"eye{eye}_width_ui"]
    figures["eye_budgeted_min_mv"] = min(summary[f"eye{eye}_budgeted_mv"]
                                         for eye in range(pda.EYES))
    figures["eye_width_min_ui"] = summary["eye_width_min_ui"]
    scaled_10db, _ = at_frontend_gain(params_10db, gain)
    figures["eye_width_10db_min_ui"] = pda.summary(scaled_10db)["eye_width_min_ui"]
    return {LOW_GAIN_PREFIX + name: value for name, value in figures.items()}


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------


def run(runs):
    """Figures of the model bench into runs.figures; a failed training leaves training_us out."""
    figures = runs.figures
    folder = runs.folder
    params = runs.model_params(channels=("channel_8db", "channel_10db"))

    summary = pda.summary(params["channel_8db"])
    for name, value in summary.items():
        figures[name] = value
    figures["eye_width_10db_min_ui"] = pda.summary(params["channel_10db"])["eye_width_min_ui"]
    figures.update(low_gain_figures(params["channel_8db"], params["channel_10db"]))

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
                                 rc_flip_ns=params["channel_8db"].rc_flip_ns,
                                 frontend_offset_mv=offset)
        result = training.run(case, Path(folder) / "training")
        name = CASE_NAMES[offset]
        try:
            times.append(training.training_us(result))
            figures[f"{name}_training_us"] = times[-1]
            if training.trained_boost(result) != runs.boost_code:
                failed.append(f"{name}: boost code {training.trained_boost(result)} against "
                              f"the block runs' {runs.boost_code}")
        except training.TrainingError as error:
            failed.append(f"{name}: {error}")
    if failed:
        raise training.TrainingError("; ".join(failed))
    figures["training_us"] = max(times)


def main(argv=None):
    return bench.main("model", run, argv)


if __name__ == "__main__":
    sys.exit(main())
