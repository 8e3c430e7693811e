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
          "slicer_dac": "dac", "clock_buffer": "clk", "divider": "div", "demux": "demux"}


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
