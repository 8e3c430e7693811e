# ---------------------------------------------------------------------------
# logic_reset.py    Icarus reset test of rx_logic after release
# ---------------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from cowlrx import logic_sim

BENCH = logic_sim.BENCH / "reset_tb.sv"
WORK_DIR = logic_sim.ROOT / "build" / "logic" / "reset"
COUNT_LINE = re.compile(r"^unknown_bits (\d+)$", re.MULTILINE)


class ResetTestError(RuntimeError):
    pass


def unknown_bits(work_dir=WORK_DIR, rtl_dir=logic_sim.RTL):
    """Output bits of rx_logic found unknown in reset, or after release at the clk1g edges."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not on PATH")
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    image = work_dir / "reset_tb.vvp"
    sources = [str(BENCH)] + [str(Path(rtl_dir) / name) for name in logic_sim.SOURCES]

    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image)]
                                 + sources, capture_output=True, text=True)
    if compile_run.returncode != 0 or not image.exists():
        raise ResetTestError(f"iverilog failed:\n{compile_run.stderr}")

    sim_run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             cwd=work_dir)
    (work_dir / "reset.log").write_text(sim_run.stdout + sim_run.stderr)
    found = COUNT_LINE.findall(sim_run.stdout)
    if sim_run.returncode != 0 or len(found) != 1:
        raise ResetTestError(f"reset bench gave no count:\n{sim_run.stdout}{sim_run.stderr}")
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cowlrx.logic_reset")
    parser.add_argument("--work-dir", default=str(WORK_DIR))
    args = parser.parse_args(argv)
    try:
        count = unknown_bits(args.work_dir)
    except ResetTestError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknown_outputs = {count}")
    return 0 if count == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
