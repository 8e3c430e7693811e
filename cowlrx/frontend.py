# ---------------------------------------------------------------------------
# frontend.py    front-end deck at the calibrated boost code
# ---------------------------------------------------------------------------

import re
import sys

from cowlrx import bench, measure, spice

DECK = spice.ROOT / "benches" / "frontend.sp"
CODE_LINE = re.compile(r"^\s*\.param\s+boost_code\s*=", re.I)


def at_code(body, code):
    """The deck's body with its boost code set."""
    lines = body.splitlines()
    found = [index for index, line in enumerate(lines) if CODE_LINE.match(line)]
    if len(found) != 1:
        raise measure.MeasurementError(f"{DECK}: expected one .param boost_code line, "
                                       f"found {len(found)}")
    lines[found[0]] = f".param boost_code = {code}"
    return "\n".join(lines)


def run(runs):
    """The deck's figures at the code that the logic's calibration step sets."""
    runs.calibrate()
    body = at_code(spice.deck_body(DECK), runs.boost_code)
    title = DECK.read_text().splitlines()[0]
    folder = runs.folder / "frontend"
    log = spice.run_ngspice(spice.assemble(runs.setup, body, title), folder, "frontend")
    for name, values in spice.required_figures(log, folder / "frontend.log").items():
        if len(values) != 1:
            raise measure.MeasurementError(f"{folder}: {name} printed {len(values)} times")
        runs.figures[name] = values[0]
    if round(runs.figures.get("boost_code_set", -1)) != runs.boost_code:
        raise measure.MeasurementError(f"deck ran at code {runs.figures.get('boost_code_set')}, "
                                       f"not the calibrated {runs.boost_code}")


def main(argv=None):
    return bench.main("frontend", run, argv)


if __name__ == "__main__":
    sys.exit(main())
