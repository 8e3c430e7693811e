# ---------------------------------------------------------------------------
# bench.py    command-line entry of the lane, model and logic benches
# ---------------------------------------------------------------------------

import argparse
import json
import os
import sys
from pathlib import Path

from cowlrx import blocks, cell_copies, jobs, logic_reset, logic_sim, measure, spice, training
from cowlrx.params import ModelError

ERRORS = (spice.SimulationError, measure.MeasurementError, ModelError, training.TrainingError,
          logic_sim.LogicSimError, logic_reset.ResetTestError, cell_copies.CopyError)


def main(name, work, argv=None, runs_class=blocks.BlockRuns, corner=None, options=()):
    """Block runs at one corner, then work(runs); every figure is printed, failed or not.

    A bench with a fixed corner takes no --corner or --vdd-far. options holds
    (flag, settings) pairs of the bench's own arguments, passed to
    runs_class by their names. Any failed simulation, measurement or training
    makes the exit status non-zero.
    """
    parser = argparse.ArgumentParser(description=f"{name} bench at one corner")
    if corner is None:
        parser.add_argument("--corner", default="tt")
        parser.add_argument("--vdd-far", type=float, default=None)
    parser.add_argument("--out", default=None)
    for flag, settings in options:
        parser.add_argument(flag, **settings)
    args = parser.parse_args(argv)
    own = {flag.lstrip("-").replace("-", "_") for flag, _ in options}
    corner = corner or args.corner

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or
                  spice.ROOT / "build" / name / corner)
    runs = runs_class(folder, corner, vdd_far=getattr(args, "vdd_far", None),
                      **{key: getattr(args, key) for key in own})
    status = 0
    try:
        work(runs)
    except ERRORS as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        status = 1
    runs.figures["cpu_seconds"] = jobs.cpu_seconds()
    for key, value in runs.figures.items():
        print(f"{key} = {value:g}")
    (folder / "figures.json").write_text(json.dumps(runs.figures, indent=1, default=float))
    return status
