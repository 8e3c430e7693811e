# ---------------------------------------------------------------------------
# spice.py    corner headers, cell netlists and ngspice runs
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cowlrx.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
MODELS = PDK_ROOT / "asap7" / "models" / "ngspice"

LEAF_CELLS = ["rx_term", "ctle", "gain_stage", "slicer", "slicer_dac",
              "clock_buffer", "divider", "demux", "rc_cal"]

# block groups of the slice, each on its own supply pin vdd_<group>
SUPPLY_GROUPS = ("term", "ctle", "gain", "slicer", "dac", "clk", "div", "demux")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}
"""


class SimulationError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def header_text(corner_name, wire_scale=1.0):
    corner = corners()[corner_name]
    lines = [f"* {corner_name}",
             f".include {MODELS / ('7nm_' + corner['process'].upper() + '.pm')}",
             ".option seed=1",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    lines.append(f'.include "{ROOT / "circuits" / "wire_load.sp"}"')
    if wire_scale != 1.0:
        lines.append(f".param cwire={0.15 * wire_scale}f")
    return "\n".join(lines) + "\n"


def netlist_text(cells=None):
    parts = []
    for cell in LEAF_CELLS if cells is None else cells:
        path = ROOT / "circuits" / f"{cell}.sp"
        if path.exists():
            parts.append(path.read_text())
    return "\n".join(parts)


def cells_used(deck_text):
    """Leaf cells that a deck instantiates; the slice brings every leaf."""
    names = set()
    for line in deck_text.splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "xX":
            names.update(token for token in tokens[1:] if "=" not in token)
    if "rx_slice" in names:
        return LEAF_CELLS + ["rx_slice"]
    return [cell for cell in LEAF_CELLS if cell in names]


class Setup:
    """Header and netlist of one run, from signoff or made here."""

    def __init__(self, header, netlist, corner, vdd, temp):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.corner = corner
        self.vdd = vdd
        self.temp = temp

    # Every make target runs its bench through signoff sim, which supplies
    # the header and netlist. A header is written here only for the block
    # decks that the sign-off configuration does not list (benches/ctle.sp,
    # gain_stage.sp and clock_buffer.sp) and for a bench's module run by hand.
    @classmethod
    def from_environment(cls, folder, corner_name="tt", wire_scale=1.0, cells=None):
        if "SIGNOFF_HEADER" in os.environ:
            return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ["SIGNOFF_TEMP"]))
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        corner = corners()[corner_name]
        header = folder / "header.spice"
        netlist = folder / "cells.spice"
        header.write_text(header_text(corner_name, wire_scale))
        netlist.write_text(netlist_text(cells))
        return cls(header, netlist, corner_name, corner["vdd"], corner["temp"])


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

FATAL = re.compile(r"(^|\s)(error|fatal|aborted|doAnalyses|timestep too small|"
                   r"singular matrix|no convergence|simulation interrupted)", re.I)


def check_log(text, log_path="log"):
    bad = [line for line in text.splitlines()
           if FATAL.search(line) and "warning" not in line.lower()]
    if bad:
        raise SimulationError(f"{log_path}: {bad[0].strip()}")
    return text


def run_ngspice(deck_text, folder, name="run", timeout_steps=None):
    """Run one deck in its own folder, one thread, and return its log."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{log}: ngspice exit {result.returncode}")
    return check_log(text, log)


def assemble(setup, body, title="cowlrx run"):
    return (f"{title}\n.include \"{setup.header}\"\n.include \"{setup.netlist}\"\n"
            f"{body}\n.end\n")


def deck_body(path):
    """A plain deck without its title line and .end, its own includes made absolute."""
    path = Path(path).resolve()
    body = []
    for line in path.read_text().splitlines()[1:]:
        tokens = line.split()
        if line.strip().lower() == ".end":
            continue
        if len(tokens) == 2 and tokens[0].lower() == ".include":
            included = path.parent / tokens[1].strip('"')
            line = f'.include "{included}"'
        body.append(line)
    return "\n".join(body)


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(log_text):
    """Every 'name = number' line of a log, as lists in order."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def required_figures(log_text, source="log"):
    """Figures of a log that must print at least one."""
    found = figures(log_text)
    if not found:
        raise SimulationError(f"{source} holds no figure")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a plain deck at one corner")
    parser.add_argument("command", choices=["run"])
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    parser.add_argument("--wires", type=float, default=1.0)
    args = parser.parse_args(argv)

    deck = Path(args.deck)
    folder = Path(args.out or ROOT / "build" / "runs" / f"{deck.stem}_{args.corner}")
    setup = Setup.from_environment(folder, args.corner, args.wires,
                                   cells_used(deck.read_text()))
    text = assemble(setup, deck_body(deck), title=Path(deck).read_text().splitlines()[0])
    try:
        found = required_figures(run_ngspice(text, folder, deck.stem), folder / f"{deck.stem}.log")
    except SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    for name, values in found.items():
        for value in values:
            print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
