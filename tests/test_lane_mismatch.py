# ---------------------------------------------------------------------------
# test_lane_mismatch.py    known-answer tests of the mismatched lane's parts
# ---------------------------------------------------------------------------

import re

import numpy as np
import pytest

from cowlrx import cell_copies, lane_mismatch, measure, spice

LEAVES = """* two leaf cells as signoff writes them
.subckt inv a y vdd vss
Nn y a vss vss nmos_slvt l=20n nfin=2
Np y a vdd vdd pmos_slvt l=20n nfin=3 $ stronger pull-up
Cw y vss {cwire}
.ends inv

.subckt res a b
R1 a b 1k
.ends res
"""

SLICE = """* a slice of three instances
.subckt top in out mid vdd vss
Xfirst  in mid vdd vss   inv
Xsecond mid out
+       vdd vss          inv
Xload   out vss          res
.ends top
"""


def copies(seed=4, sigma=0.01):
    return cell_copies.copy_slice(LEAVES, SLICE, seed, sigma, slice_cell="top")


def statement(text, name):
    """One statement of a netlist text, its continuation lines joined."""
    lines = text.splitlines()
    for group in cell_copies.statements(lines):
        joined = " ".join(lines[number].strip().lstrip("+") for number in group)
        if joined.split()[0] == name:
            return joined.split()
    raise AssertionError(f"no statement {name}")


# ---------------------------------------------------------------------------
# Copies of the leaf cells
# ---------------------------------------------------------------------------

def test_each_instance_has_its_own_copy():
    result = copies()
    assert result.names == {("inv", 0): "inv_first_s4", ("inv", 1): "inv_second_s4",
                            ("res", 0): "res_load_s4", ("top", 0): "top_s4"}
    for name in ("inv_first_s4", "inv_second_s4", "res_load_s4", "top_s4"):
        assert result.text.count(f".subckt {name} ") == 1
        assert result.text.count(f".ends {name}\n") == 1


def test_every_device_draws_its_own_value_in_order():
    result = copies(seed=4, sigma=0.01)
    expected = np.random.default_rng(4).normal(0.0, 0.01, 4)
    assert result.delvt["inv_first_s4"] == pytest.approx(expected[:2], abs=0)
    assert result.delvt["inv_second_s4"] == pytest.approx(expected[2:], abs=0)
    assert result.delvt["res_load_s4"] == []
    printed = [float(value) for value in re.findall(r"delvtrand=(\S+)", result.text)]
    assert printed == pytest.approx(expected, abs=1e-6)
    assert len(set(printed)) == 4


def test_sigma_scales_the_draws():
    small = copies(seed=9, sigma=0.01).delvt["inv_second_s9"]
    large = copies(seed=9, sigma=0.02).delvt["inv_second_s9"]
    assert np.array(large) == pytest.approx(2 * np.array(small))


def test_inline_comment_stays_behind_the_value():
    text = copies().text
    line = next(line for line in text.splitlines() if line.startswith("Np"))
    assert line.startswith("Np y a vdd vdd pmos_slvt l=20n nfin=3 delvtrand=")
    assert "$" not in line
    assert "Cw y vss {cwire}" in text and "R1 a b 1k" in text


def test_slice_copy_wires_the_copies():
    text = copies().text
    assert statement(text, ".subckt")[:2] == [".subckt", "inv_first_s4"]
    assert statement(text, "Xfirst") == ["Xfirst", "in", "mid", "vdd", "vss", "inv_first_s4"]
    assert statement(text, "Xsecond") == ["Xsecond", "mid", "out", "vdd", "vss", "inv_second_s4"]
    assert statement(text, "Xload") == ["Xload", "out", "vss", "res_load_s4"]
    assert ".subckt top_s4 in out mid vdd vss" in text


def test_seeds_draw_apart():
    assert copies(seed=1).delvt["inv_first_s1"] != copies(seed=2).delvt["inv_first_s2"]
    assert copies(seed=3).text == copies(seed=3).text


def test_real_slice_copies_every_transistor():
    netlist = spice.netlist_text()
    slice_text = (spice.ROOT / "circuits" / "rx_slice.sp").read_text()
    result = cell_copies.copy_slice(netlist, slice_text, 1, 0.01)
    cells = cell_copies.subcircuits(netlist)
    per_cell = {name: sum(cell_copies.is_transistor(line) for line in lines)
                for name, lines in cells.items()}
    expected = (per_cell["ctle"] + per_cell["gain_stage"] + per_cell["clock_buffer"]
                + per_cell["divider"] + per_cell["rc_cal"]
                + 6 * (per_cell["slicer"] + per_cell["slicer_dac"] + per_cell["demux"]))
    values = [value for draws in result.delvt.values() for value in draws]
    assert len(values) == expected == result.text.count("delvtrand=")
    assert len(set(values)) == len(values)
    assert result.names[("slicer", 5)] == "slicer_sl5_s1"
    assert result.names[("slicer_dac", 0)] == "slicer_dac_dac0_s1"
    assert statement(result.text, "Xsl3")[-1] == "slicer_sl3_s1"
    assert statement(result.text, "Xdac3")[-1] == "slicer_dac_dac3_s1"
    assert statement(result.text, "Xdac3")[1:-1] == statement(slice_text, "Xdac3")[1:-1]
    # the calibration cell is drawn last, so every other instance keeps its draws
    assert list(result.delvt)[-1] == "rc_cal_rccal_s1"


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("leaves, message", [
    (LEAVES.replace(".ends inv\n", ""), "opens inside"),
    (LEAVES.replace(".ends res\n", ""), "no .ends"),
    (LEAVES.replace(".ends res", ".ends inv"), "closed as"),
    (LEAVES.replace("nfin=2", "nfin=2 delvtrand=0.001"), "already holds"),
    (LEAVES.replace("Nn y a vss vss nmos_slvt l=20n nfin=2", "Nn y a"), "incomplete"),
    (LEAVES.replace("res", "other"), "no leaf cell"),
    ("+ nfin=2\n" + LEAVES, "continuation"),
])
def test_garbled_netlist_fails(leaves, message):
    with pytest.raises(cell_copies.CopyError, match=message):
        cell_copies.copy_slice(leaves, SLICE, 1, 0.01, slice_cell="top")


def test_slice_missing_fails():
    with pytest.raises(cell_copies.CopyError, match="no subcircuit top"):
        cell_copies.copy_slice(LEAVES, SLICE.replace("top", "other"), 1, 0.01, slice_cell="top")


def test_empty_slice_fails():
    with pytest.raises(cell_copies.CopyError, match="no leaf instance"):
        cell_copies.copy_slice(LEAVES, ".subckt top a\n.ends top\n", 1, 0.01, slice_cell="top")


# ---------------------------------------------------------------------------
# Offsets, gains and maps of the slicers
# ---------------------------------------------------------------------------

ZEROS = np.array([0.1, -0.2, 0.0, 0.3, 0.05, -0.1]) * 1e-3
REFERENCES = np.array([-0.21, -0.09, 0.21, -0.21, 0.09, 0.21])


def test_gains_from_offset_and_one_code():
    gains_true = np.array([0.6, 1.0, 1.4, 0.8, 1.2, 1.05])
    offsets = np.array([12.0, -30.0, 0.5, 41.0, -7.0, 3.0]) * 1e-3
    thresholds = offsets + gains_true * (REFERENCES - ZEROS)
    gains = lane_mismatch.slicer_gains(REFERENCES, ZEROS, offsets, thresholds)
    assert gains == pytest.approx(gains_true, rel=1e-9)


def test_gain_of_a_swapped_sign_fails():
    offsets = np.zeros(6)
    thresholds = -1.0 * (REFERENCES - ZEROS)
    with pytest.raises(measure.MeasurementError, match="falls"):
        lane_mismatch.slicer_gains(REFERENCES, ZEROS, offsets, thresholds)


def test_code_on_its_zero_fails():
    references = REFERENCES.copy()
    references[2] = ZEROS[2]
    with pytest.raises(measure.MeasurementError, match="own zero"):
        lane_mismatch.slicer_gains(references, ZEROS, np.zeros(6), REFERENCES)


def test_maps_leave_the_offsets_out():
    dac_threshold = 0.004 * np.arange(-128, 128) + 0.002
    dac_trim = 0.0015 * np.arange(-32, 32)
    thr, trim = lane_mismatch.slicer_maps([0.5, 2.0], dac_threshold, dac_trim)
    assert thr.shape == (2, 256) and trim.shape == (2, 64)
    assert thr[:, 128] == pytest.approx([0.0, 0.0])
    assert thr[0, 128 + 50] == pytest.approx(0.5 * 0.2)
    assert thr[1, 128 - 50] == pytest.approx(-2.0 * 0.2)
    assert trim[1, 32 + 10] == pytest.approx(2.0 * 0.015)
    assert trim[0, 0] == pytest.approx(-0.5 * 0.048)


def test_fine_ramps_centre_on_the_coarse_thresholds():
    coarse = lane_mismatch.coarse_segments(REFERENCES, ZEROS)
    assert [segment[0] for segment in coarse] == [0, 1, 2, 3, 4, 5] * 2
    assert coarse[0][3] == pytest.approx(lane_mismatch.OFFSET_SPAN)
    assert coarse[8][3] == pytest.approx(0.8 * 0.21 + lane_mismatch.OFFSET_SPAN)
    found = np.linspace(-0.05, 0.05, 12)
    fine = lane_mismatch.fine_segments(coarse, found, 24)
    assert [segment[2] for segment in fine] == pytest.approx(found)
    assert [segment[1] for segment in fine] == pytest.approx([segment[1] for segment in coarse])
    # one coarse step either side of the found threshold, and the margin
    assert fine[8][3] == pytest.approx(2 * coarse[8][3] / 24 + lane_mismatch.FINE_MARGIN)
    assert fine[8][3] < coarse[8][3] / 4


# ---------------------------------------------------------------------------
# Margin of a slicer in the lane
# ---------------------------------------------------------------------------

SAMPLES_MV = np.array([-300.0, -95.0, 110.0, 290.0, -310.0, -105.0, 90.0, 305.0])
SAMPLE_LEVELS = np.array([0, 1, 2, 3, 0, 1, 2, 3])


def test_margin_of_each_eye():
    assert lane_mismatch.threshold_margin(SAMPLES_MV, SAMPLE_LEVELS, -200.0, 0) == 95.0
    assert lane_mismatch.threshold_margin(SAMPLES_MV, SAMPLE_LEVELS, 10.0, 1) == 80.0
    assert lane_mismatch.threshold_margin(SAMPLES_MV, SAMPLE_LEVELS, 200.0, 2) == 90.0


def test_margin_takes_the_nearer_side_in_both_orders():
    assert lane_mismatch.threshold_margin(SAMPLES_MV, SAMPLE_LEVELS, 40.0, 1) == 50.0
    assert lane_mismatch.threshold_margin(SAMPLES_MV, SAMPLE_LEVELS, -40.0, 1) == 55.0


def test_wrong_decision_gives_negative_margin():
    assert lane_mismatch.threshold_margin(SAMPLES_MV, SAMPLE_LEVELS, 120.0, 1) == -30.0
    assert lane_mismatch.threshold_margin(SAMPLES_MV, SAMPLE_LEVELS, -120.0, 1) == -25.0


def test_margin_without_one_side_fails():
    with pytest.raises(measure.MeasurementError, match="no sample"):
        lane_mismatch.threshold_margin(SAMPLES_MV[:2], SAMPLE_LEVELS[:2], 0.0, 1)
