# ---------------------------------------------------------------------------
# cell_copies.py    per-instance mismatched copies of the slice's cells
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass, field

import numpy as np


class CopyError(RuntimeError):
    pass


@dataclass
class SliceCopies:
    """Leaf-cell copies of one seed, the slice copy that wires them, and their draws."""
    text: str
    slice_name: str
    names: dict                                   # (cell, index) -> copy name
    delvt: dict = field(default_factory=dict)     # copy name -> delvtrand of each device


# ---------------------------------------------------------------------------
# Netlist parsing
# ---------------------------------------------------------------------------

def statements(lines):
    """Line numbers of each statement, '+' lines joined to the one before."""
    found = []
    for number, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise CopyError(f"line {number + 1}: continuation with nothing before it")
            found[-1].append(number)
        else:
            found.append([number])
    return found


def subcircuits(netlist_text):
    """Lines of each subcircuit, by name, from .subckt to .ends."""
    lines = netlist_text.splitlines()
    cells = {}
    inside = None
    for group in statements(lines):
        tokens = lines[group[0]].split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise CopyError(f"subcircuit {tokens[1] if len(tokens) > 1 else '?'} "
                                f"opens inside {inside}")
            if len(tokens) < 2:
                raise CopyError(f"line {group[0] + 1}: .subckt without a name")
            inside = tokens[1]
            if inside in cells:
                raise CopyError(f"subcircuit {inside} defined twice")
            cells[inside] = [lines[number] for number in group]
        elif keyword == ".ends":
            if inside is None:
                raise CopyError(f"line {group[0] + 1}: .ends outside a subcircuit")
            if len(tokens) > 1 and tokens[1] != inside:
                raise CopyError(f"subcircuit {inside} closed as {tokens[1]}")
            cells[inside].append(lines[group[0]])
            inside = None
        elif inside is not None:
            cells[inside] += [lines[number] for number in group]
    if inside is not None:
        raise CopyError(f"subcircuit {inside} has no .ends")
    return cells


def is_transistor(line):
    return line.lstrip()[:1] in ("N", "n")


# ---------------------------------------------------------------------------
# Copies
# ---------------------------------------------------------------------------

def mismatched_cell(lines, copy_name, rng, sigma_v):
    """One cell renamed, delvtrand drawn for each transistor in order.

    A transistor written over several lines takes its value on the last.
    """
    out = list(lines)
    values = []
    for group in statements(lines):
        tokens = lines[group[0]].split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            out[group[0]] = re.sub(r"^(\s*\S+\s+)\S+", rf"\g<1>{copy_name}", lines[group[0]],
                                   count=1)
        elif keyword == ".ends":
            out[group[0]] = f".ends {copy_name}"
        elif is_transistor(lines[group[0]]):
            # the value must come before an inline comment
            kept = [re.split(r"\s[$;]", lines[number], maxsplit=1)[0].rstrip()
                    for number in group]
            statement = " ".join(kept)
            if "delvtrand" in statement.lower():
                raise CopyError(f"{copy_name}: {tokens[0]} already holds a delvtrand")
            if len(statement.replace("+", " ").split()) < 6:
                raise CopyError(f"{copy_name}: transistor line '{statement}' is incomplete")
            value = float(rng.normal(0.0, sigma_v))
            values.append(value)
            out[group[-1]] = f"{kept[-1]} delvtrand={value:.6f}"
    return out, values


def slice_instances(slice_text, leaf_cells):
    """Instances of the leaf cells in the slice, as (line numbers, instance, cell)."""
    lines = slice_text.splitlines()
    found = []
    for group in statements(lines):
        first = lines[group[0]].split()
        if first[0][0] not in "xX":
            continue
        cell = lines[group[-1]].split()[-1]
        if cell not in leaf_cells:
            raise CopyError(f"{first[0]} instantiates {cell}, which is no leaf cell")
        found.append((group, first[0], cell))
    return found


def copy_slice(netlist_text, slice_text, seed, sigma_v, slice_cell="rx_slice"):
    """A copy of every leaf instance of the slice and a slice wired to the copies.

    One generator of the seed draws every transistor's delvtrand, instance
    by instance in the slice's order, then device by device in the cell's.
    """
    cells = subcircuits(netlist_text)
    slice_cells = subcircuits(slice_text)
    if slice_cell not in slice_cells:
        raise CopyError(f"no subcircuit {slice_cell} in the slice text")
    slice_lines = slice_cells[slice_cell]
    body = "\n".join(slice_lines)
    instances = slice_instances(body, set(cells))
    if not instances:
        raise CopyError(f"{slice_cell} holds no leaf instance")

    rng = np.random.default_rng(seed)
    names, delvt, parts = {}, {}, []
    counts = {}
    for _, instance, cell in instances:
        index = counts.get(cell, 0)
        counts[cell] = index + 1
        copy_name = f"{cell}_{instance[1:].lower()}_s{seed}"
        lines, values = mismatched_cell(cells[cell], copy_name, rng, sigma_v)
        names[(cell, index)] = copy_name
        delvt[copy_name] = values
        parts.append("\n".join(lines))

    # the slice copy: each instance's cell name, the last token of its statement
    slice_name = f"{slice_cell}_s{seed}"
    wired = body.splitlines()
    counts = {}
    for group, instance, cell in instances:
        index = counts.get(cell, 0)
        counts[cell] = index + 1
        last = group[-1]
        wired[last] = re.sub(r"\S+(\s*)$", rf"{names[(cell, index)]}\g<1>", wired[last])
    wired[0] = re.sub(r"^(\s*\S+\s+)\S+", rf"\g<1>{slice_name}", wired[0], count=1)
    wired[-1] = f".ends {slice_name}"
    names[(slice_cell, 0)] = slice_name
    parts.append("\n".join(wired))
    return SliceCopies(text="\n\n".join(parts) + "\n", slice_name=slice_name, names=names,
                       delvt=delvt)
