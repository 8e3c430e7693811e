# ---------------------------------------------------------------------------
# test_wires.py    one wire load on every net of the slice
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from cowlrx import wires

ROOT = Path(__file__).resolve().parent.parent

SMALL = """
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=2
Cw_y y vss {cwire}
.ends inv
.subckt top in out vdd vss
Xa in mid vdd vss inv
Xb mid out
+ vdd vss inv
Cw_in in vss {cwire}
.ends top
"""


def slice_cells():
    text = "\n".join(path.read_text() for path in sorted((ROOT / "circuits").glob("*.sp")))
    return wires.subcircuits(text)


def test_every_net_of_the_slice_carries_one_wire():
    counts = wires.count(slice_cells())
    assert len(counts) > 600
    assert {net: value for net, value in counts.items() if value != 1} == {}


def test_small_netlist_counts():
    counts = wires.count(wires.subcircuits(SMALL), "top")
    assert counts == {"in": 1, "mid": 1, "out": 1}


def test_double_and_missing_wires_are_found():
    doubled = SMALL.replace("Cw_in in vss {cwire}", "Cw_in in vss {cwire}\nCw_mid mid vss {cwire}")
    assert wires.count(wires.subcircuits(doubled), "top")["mid"] == 2
    missing = SMALL.replace("Cw_in in vss {cwire}", "")
    assert wires.count(wires.subcircuits(missing), "top")["in"] == 0


def test_inner_nets_are_kept_apart():
    flat = wires.flatten(wires.subcircuits(SMALL), "top")
    names = {net for _, nets in flat for net in nets}
    assert "Xa.y" not in names and "mid" in names


@pytest.mark.parametrize("text, top", [
    (SMALL, "absent_top"),
    (SMALL.replace("Xb mid out", "Xb mid"), "top"),
    (SMALL.replace("Xa in mid vdd vss inv", "Xa in mid vdd vss buffer"), "top"),
    ("+ dangling\n" + SMALL, "top"),
])
def test_garbled_netlists_fail(text, top):
    with pytest.raises(wires.WireError):
        wires.count(wires.subcircuits(text), top)


# each cell of the slice on its own group's supply pin
GROUPS = {"rx_term": "term", "ctle": "ctle", "gain_stage": "gain", "slicer": "slicer",
          "slicer_dac": "dac", "clock_buffer": "clk", "divider": "div", "demux": "demux",
          "rc_cal": "ctle"}


def test_slice_supply_pins_carry_no_wire():
    cells = slice_cells()
    counts = wires.count(cells)
    assert not [net for net in counts if net.startswith("vdd")]
    assert cells["rx_slice"]["ports"][-9:] == [*(f"vdd_{group}" for group in
                                                 wires.SUPPLY_GROUPS), "vss"]


def test_every_block_sits_on_its_own_supply_pin():
    cells = slice_cells()
    seen = set()
    for tokens in cells["rx_slice"]["devices"]:
        child = tokens[-1]
        ports = dict(zip(cells[child]["ports"], tokens[1:-1]))
        assert ports["vdd"] == f"vdd_{GROUPS[child]}", tokens[0]
        seen.add(GROUPS[child])
    assert seen == set(wires.SUPPLY_GROUPS)


# ---------------------------------------------------------------------------
# DAC code pins
# ---------------------------------------------------------------------------

CODE_WIDTHS = {"thr": 8, "trim": 6}


def test_each_dac_takes_its_own_code_in_both_polarities():
    cells = slice_cells()
    dacs = [tokens for tokens in cells["rx_slice"]["devices"] if tokens[-1] == "slicer_dac"]
    assert [tokens[0] for tokens in dacs] == [f"Xdac{slicer}" for slicer in range(6)]
    for slicer, tokens in enumerate(dacs):
        pins = dict(zip(cells["slicer_dac"]["ports"], tokens[1:-1]))
        for label, width in CODE_WIDTHS.items():
            for bit in range(width):
                assert pins[f"{label}{bit}"] == f"{label}{width * slicer + bit}"
                assert pins[f"{label}_b{bit}"] == f"{label}_b{width * slicer + bit}"


def test_dac_code_pins_reach_gates_only():
    cell = slice_cells()["slicer_dac"]
    code_pins = {f"{label}{polarity}{bit}" for label, width in CODE_WIDTHS.items()
                 for polarity in ("", "_b") for bit in range(width)}
    assert code_pins <= set(cell["ports"])
    transistors = [tokens for tokens in cell["devices"] if tokens[0][0] in "Nn"]
    assert len(transistors) == 60
    gates = {tokens[2] for tokens in transistors}
    other = {net for tokens in transistors for net in (tokens[1], tokens[3], tokens[4])}
    assert code_pins <= gates
    assert not code_pins & other
    assert gates <= set(cell["ports"])


def dac_bench_sources(text):
    """Each code source of the DAC bench as its levels and its series resistor."""
    levels, resistors = {}, {}
    for line in text.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        name = tokens[0].lower()
        if name.startswith(("vthr", "vtrim")):
            rest = " ".join(tokens[3:]).replace("{vdd}", "1")
            dc = float(rest.split()[1])
            pulse = rest.split("pulse(")[1].split()[:2] if "pulse(" in rest else []
            levels[name[1:]] = (dc, [float(value) for value in pulse])
        elif name.startswith(("rthr", "rtrim")):
            resistors[name[1:]] = tokens[3]
    return levels, resistors


def complement_faults(text):
    """Code bits of the DAC bench whose complement is missing, not opposite or not 1k."""
    levels, resistors = dac_bench_sources(text)
    faults = []
    for label, width in CODE_WIDTHS.items():
        for bit in range(width):
            true, complement = f"{label}{bit}", f"{label}_b{bit}"
            if complement not in levels or complement not in resistors:
                faults.append(complement)
                continue
            (dc, pulse), (dc_b, pulse_b) = levels[true], levels[complement]
            if dc + dc_b != 1 or pulse_b != pulse[::-1] or not (
                    resistors[complement] == resistors[true] == "1k"):
                faults.append(complement)
    return faults


def test_dac_bench_drives_each_complement_like_its_bit():
    text = (ROOT / "benches" / "slicer_dac.sp").read_text()
    assert complement_faults(text) == []
    levels, _ = dac_bench_sources(text)
    assert levels["thr7"][1] == [1, 0] and levels["thr_b7"][1] == [0, 1]


@pytest.mark.parametrize("old, new, fault", [
    ("Vtrim_b3", "* Vtrim_b3", "trim_b3"),
    ("Rthr_b5    sthr_b5  thr_b5  1k", "Rthr_b5    sthr_b5  thr_b5  2k", "thr_b5"),
    ("Vthr_b0    sthr_b0  0       dc {vdd}", "Vthr_b0    sthr_b0  0       dc 0", "thr_b0"),
])
def test_dac_bench_complement_faults_are_found(old, new, fault):
    text = (ROOT / "benches" / "slicer_dac.sp").read_text()
    assert old in text
    assert complement_faults(text.replace(old, new)) == [fault]
