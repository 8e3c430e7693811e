# ---------------------------------------------------------------------------
# wires.py    wire loads of the slice, counted net by net
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from cowlrx.spice import SUPPLY_GROUPS

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"vdd", "vss", "0", *(f"vdd_{group}" for group in SUPPLY_GROUPS)}
WIRE = re.compile(r"^cw", re.I)


class WireError(RuntimeError):
    pass


def subcircuits(text):
    """Ports and device lines of every subcircuit, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.split("$")[0].rstrip()
        if stripped.startswith("+"):
            if not lines:
                raise WireError("continuation line before any statement")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    cells, current = {}, None
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = {"ports": tokens[2:], "devices": []}
            cells[tokens[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current["devices"].append(tokens)
    return cells


def _terminals(tokens):
    kind = tokens[0][0].lower()
    if kind in "rc":
        return tokens[1:3]
    if kind in "nm":
        return tokens[1:5]
    raise WireError(f"device {tokens[0]} of unknown kind")


def flatten(cells, top):
    """Every device below top as (kind, name, nets), nets named from top's ports."""
    if top not in cells:
        raise WireError(f"no subcircuit {top}")
    devices = []

    def walk(cell, prefix, ports):
        for tokens in cells[cell]["devices"]:
            def net(name):
                return name if name in SUPPLIES else ports.get(name, prefix + name)
            if tokens[0][0].lower() == "x":
                nodes = [token for token in tokens[1:] if "=" not in token]
                child = nodes[-1]
                if child not in cells:
                    raise WireError(f"{prefix}{tokens[0]} instantiates unknown {child}")
                if len(nodes) - 1 != len(cells[child]["ports"]):
                    raise WireError(f"{prefix}{tokens[0]} has {len(nodes) - 1} nodes for "
                                    f"{len(cells[child]['ports'])} ports of {child}")
                walk(child, f"{prefix}{tokens[0]}.",
                     dict(zip(cells[child]["ports"], [net(node) for node in nodes[:-1]])))
            else:
                devices.append((tokens[0], [net(node) for node in _terminals(tokens)]))

    walk(top, "", {port: port for port in cells[top]["ports"]})
    return devices


def count(cells, top="rx_slice"):
    """Wire capacitors on each signal net of top, and the nets that carry none."""
    wires, used = Counter(), set()
    for name, nets in flatten(cells, top):
        if WIRE.match(name) and name[0].lower() == "c":
            signal = [net for net in nets if net not in SUPPLIES]
            if len(signal) != 1:
                raise WireError(f"wire capacitor {name} spans {nets}")
            wires[signal[0]] += 1
        else:
            used.update(net for net in nets if net not in SUPPLIES)
    return {net: wires[net] for net in sorted(used | set(wires))}


def main(argv=None):
    parser = argparse.ArgumentParser(description="wire capacitors on each net of the slice")
    parser.add_argument("--top", default="rx_slice")
    args = parser.parse_args(argv)
    text = "\n".join(path.read_text() for path in sorted((ROOT / "circuits").glob("*.sp")))
    counts = count(subcircuits(text), args.top)
    wrong = {net: value for net, value in counts.items() if value != 1}
    for net, value in wrong.items():
        print(f"{net}: {value} wire capacitors")
    print(f"nets = {len(counts)}")
    print(f"nets_without_one_wire = {len(wrong)}")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
