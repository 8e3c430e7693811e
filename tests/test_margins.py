# ---------------------------------------------------------------------------
# test_margins.py    row margins at 1x and 2x wire loads
# ---------------------------------------------------------------------------

import pytest

from cowlrx import margins

MIN_ROW = {"name": "eye", "min": 30, "unit": "mV"}
MAX_ROW = {"name": "offset", "max": 8, "unit": "mV"}


def test_worst_of_a_min_row_in_both_orders():
    assert margins.worst(MIN_ROW, {"tt": 150.0, "ss_hot": 120.0}) == ("ss_hot", 120.0)
    assert margins.worst(MIN_ROW, {"ss_hot": 120.0, "tt": 150.0}) == ("ss_hot", 120.0)


def test_worst_of_a_max_row_in_both_orders():
    assert margins.worst(MAX_ROW, {"tt": 3.2, "ff_cold": 1.1}) == ("tt", 3.2)
    assert margins.worst(MAX_ROW, {"ff_cold": 1.1, "tt": 3.2}) == ("tt", 3.2)


def test_worst_of_a_row_with_both_limits_in_both_orders():
    row = {"name": "bias", "min": 70, "max": 145}
    assert margins.worst(row, {"tt": 98.0, "ss_cold": 73.0, "ff": 140.0}) == ("ss_cold", 73.0)
    assert margins.worst(row, {"ff": 144.0, "tt": 98.0, "ss_cold": 73.0}) == ("ff", 144.0)
    assert margins.worst(row, {"ss_cold": 73.0, "ff": 144.0}) == ("ff", 144.0)


def test_margin_sign_and_size():
    assert margins.margin(MIN_ROW, 120.0) == pytest.approx(90.0)
    assert margins.margin(MIN_ROW, 25.0) == pytest.approx(-5.0)
    assert margins.margin(MAX_ROW, 3.0) == pytest.approx(5.0)
    assert margins.margin(MAX_ROW, 16.0) == pytest.approx(-8.0)
    assert margins.margin({"name": "reported"}, 3.0) is None
    assert margins.margin(MIN_ROW, None) is None


def test_table_and_document(tmp_path):
    runs = {"1x": {"eye": {"tt": 150.0, "ss_hot": 120.0}, "offset": {"tt": 3.0}},
            "2x": {"eye": {"tt": 140.0, "ss_hot": 100.0}}}
    lines = margins.table([MIN_ROW, MAX_ROW], runs)
    assert lines[0]["1x"] == ("ss_hot", 120.0, 90.0)
    assert lines[0]["2x"] == ("ss_hot", 100.0, 70.0)
    assert lines[1]["2x"] == (None, None, None)
    text = margins.document(lines, {"1x": "run one", "2x": "run two"})
    assert "-20" in text and "no figure" in text and "run two" in text


def test_values_are_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\neye,tt,150.5,mV,schematic\n"
                    "eye,ss_hot,120,mV,schematic\n")
    assert margins.read_values(path) == {"eye": {"tt": 150.5, "ss_hot": 120.0}}


@pytest.mark.parametrize("text", [
    "row,where,value\neye,tt,abc\n",
    "name,corner\neye,tt\n",
    "",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(margins.MarginError):
        margins.read_values(path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(margins.MarginError):
        margins.read_values(tmp_path / "values.csv")
    with pytest.raises(margins.MarginError):
        margins.stamp(tmp_path)


def test_rows_of_the_configuration():
    names = [row["name"] for row in margins.rows()]
    assert "prbs_errors" in names and "ctle_vds_in" in names
    assert len(names) == len(set(names))


def lane_figures(errors, trims, margin_base):
    figures = {"symbol_errors": errors, "symbols_checked": 127, "eye_height_min_mv": 149.2,
               "slicer_margin_min_mv": margin_base, "mismatch_seed": 1,
               "mismatch_sigma_mv": 10.0}
    for slicer in range(6):
        figures[f"slicer{slicer}_offset_mv"] = 10.0 * slicer - 20.0
        figures[f"slicer{slicer}_trim_code"] = trims[slicer]
        figures[f"slicer{slicer}_margin_mv"] = margin_base + slicer
    return figures


def test_mismatch_section():
    cases = {"trained": lane_figures(0, [7, 3, 0, -3, -7, -10], 71.1),
             "zero": lane_figures(2, [0] * 6, 57.7)}
    text = margins.mismatch_section(cases, {"trained": "run a", "zero": "run b"})
    assert "seed 1" in text and "10 mV sigma" in text
    assert "-10" in text and "57.7" in text and "run b" in text
    assert any(line.split()[:2] == ["zero", "2"] for line in text.splitlines())


def test_mismatch_section_lacking_a_figure_fails():
    figures = lane_figures(0, [0] * 6, 60.0)
    del figures["slicer3_trim_code"]
    with pytest.raises(margins.MarginError):
        margins.mismatch_section({"trained": figures}, {"trained": "run"})


def test_mismatch_figures_missing_or_garbled(tmp_path):
    with pytest.raises(margins.MarginError):
        margins.mismatch_figures(tmp_path)
    folder = tmp_path / "spec" / "lane_mismatch" / "tt"
    folder.mkdir(parents=True)
    (folder / "figures.json").write_text("{not json")
    with pytest.raises(margins.MarginError):
        margins.mismatch_figures(tmp_path)


def test_rerun_rows_replace_the_whole_run(tmp_path):
    whole, rerun = tmp_path / "whole", tmp_path / "rerun"
    for folder, text, note in ((whole, "eye,tt,150\noffset,tt,3\n", "whole run"),
                               (rerun, "offset,tt,2.5\noffset,ss_hot,2.9\n", "rerun")):
        (folder / "spec").mkdir(parents=True)
        (folder / "spec" / "values.csv").write_text("row,where,value\n" + text)
        (folder / "commit.txt").write_text(note)
    values, note = margins.merged_values(whole, rerun)
    assert values == {"eye": {"tt": 150.0}, "offset": {"tt": 2.5, "ss_hot": 2.9}}
    assert note == "whole run; and rerun, for the rows offset"
    values, note = margins.merged_values(whole, tmp_path / "absent")
    assert values["offset"] == {"tt": 3.0} and note == "whole run"


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\ncowlrx:spec:eye   reason\ncowlrx:goals:x  other\n"
                    "flow   not built\n")
    assert margins.pending_rows(path) == {"eye"}


def test_untrimmed_lane_shows_zero_trims():
    figures = lane_figures(0, [5, -3, 0, 2, -11, 4], 60.0)
    figures["trims_zeroed"] = 1
    text = margins.mismatch_section({"zero": figures}, {"zero": "run"})
    table = text.split("Margin zero, mV")[1]
    rows = [line.split() for line in table.splitlines()
            if len(line.split()) == 4 and not line.startswith("=")]
    assert [row[2] for row in rows] == ["0"] * 6


def test_mismatch_run_prefers_its_own_folder(tmp_path, monkeypatch):
    own, whole = tmp_path / "own", tmp_path / "whole"
    monkeypatch.setattr(margins, "MISMATCH_LANES", {"1x": own})
    monkeypatch.setattr(margins, "RUNS", {"1x": whole})
    with pytest.raises(margins.MarginError):
        margins.mismatch_run("1x")
    for folder in (whole, own):
        path = folder / "spec" / "lane_mismatch" / "tt"
        path.mkdir(parents=True)
        (path / "figures.json").write_text("{}")
        assert margins.mismatch_run("1x") == folder


def test_mismatch_figures_at_another_corner(tmp_path):
    folder = tmp_path / "spec" / "lane_mismatch" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "figures.json").write_text('{"symbol_errors": 0}')
    assert margins.mismatch_figures(tmp_path, "ss_cold") == {"symbol_errors": 0}
    with pytest.raises(margins.MarginError):
        margins.mismatch_figures(tmp_path)


def test_mismatch_section_gives_each_case_its_own_offsets():
    cold = lane_figures(0, [1] * 6, 61.0)
    cold["slicer4_offset_mv"] = -33.3
    text = margins.mismatch_section({"tt": lane_figures(0, [0] * 6, 70.0), "ss_cold": cold},
                                    {"tt": "run a", "ss_cold": "run b"})
    row = next(line.split() for line in text.splitlines() if line.startswith("4 "))
    assert row == ["4", "20.0", "0", "74.0", "-33.3", "1", "65.0"]
