# ---------------------------------------------------------------------------
# test_datasheet.py    generated figure tables of the datasheet
# ---------------------------------------------------------------------------

import pytest

from cowlrx import datasheet
from cowlrx.margins import MarginError

EYE = {"name": "eye", "figure": "lane.eye_mv", "min": 30, "unit": "mV"}
BOOST = {"name": "boost", "figure": "frontend.boost_db", "min": 6, "unit": "dB"}
SLACK = {"name": "slack", "figure": "flow.slack_ns", "min": 0, "unit": "ns"}


def energy_figures(**changes):
    parts = {"term": 0.080, "ctle": 0.030, "gain": 0.030, "slicer": 0.010,
             "dac": 0.010, "clk": 0.030, "div": 0.010, "demux": 0.010}
    figures = {f"energy_{key}_pj_per_bit": value for key, value in parts.items()}
    figures.update({f"power_{key}_mw": value * 32 for key, value in parts.items()})
    figures["energy_pj_per_bit"] = 0.210
    figures["energy_no_term_pj_per_bit"] = 0.130
    figures.update(changes)
    return figures


# ---------------------------------------------------------------------------
# Rows at every corner
# ---------------------------------------------------------------------------

def test_corner_lines_follow_the_corner_order_in_both_orders():
    single = {"eye": {"ss_cold": 190.0, "tt": 160.0, "ss_hot": 150.0}}
    double = {"eye": {"ss_hot": 140.0, "tt": 155.0, "ss_cold": 185.0}}
    lines = datasheet.corner_lines([EYE], single, double)
    assert [line[3] for line in lines] == ["tt", "ss_hot", "ss_cold"]
    assert lines[1][4:8] == ["150", "120", "140", "110"]
    swapped = datasheet.corner_lines([EYE], double, single)
    assert [line[3] for line in swapped] == ["tt", "ss_hot", "ss_cold"]


def test_crossed_places_follow_their_corner():
    single = {"boost": {"ss_hot cscale=0.9 rscale=0.85": 5.06, "ss_cold": 7.7}}
    lines = datasheet.corner_lines([BOOST], single, {})
    assert [line[3] for line in lines] == ["ss_hot cscale=0.9 rscale=0.85", "ss_cold"]
    assert lines[0][5] == "-0.94"
    assert lines[0][6] == "no figure"


def test_a_row_with_no_figure_is_printed_as_such():
    lines = datasheet.corner_lines([SLACK], {}, {})
    assert lines == [["slack", "ns", ">= 0", "-", "no figure", "no figure",
                      "no figure", "no figure", "flow"]]


def test_unknown_bench_fails():
    with pytest.raises(MarginError):
        datasheet.source({"name": "x", "figure": "nobench.x"})


# ---------------------------------------------------------------------------
# Energy by block
# ---------------------------------------------------------------------------

def test_energy_lines_give_each_block_and_both_totals():
    lines = datasheet.energy_lines(energy_figures())
    assert lines[0] == ["Termination, far-end driver's current", "2.560", "80.0", "38.1"]
    assert lines[-2] == ["Total", "6.720", "210.0", "100.0"]
    assert lines[-1] == ["Total without the termination", "4.160", "130.0", "61.9"]


def test_energy_parts_that_do_not_add_up_fail():
    with pytest.raises(MarginError):
        datasheet.energy_lines(energy_figures(energy_ctle_pj_per_bit=0.060))
    with pytest.raises(MarginError):
        datasheet.energy_lines(energy_figures(energy_no_term_pj_per_bit=0.210))


def test_a_missing_energy_figure_fails():
    figures = energy_figures()
    del figures["energy_dac_pj_per_bit"]
    with pytest.raises(MarginError, match="energy_dac_pj_per_bit"):
        datasheet.energy_lines(figures)
    figures = energy_figures()
    del figures["power_clk_mw"]
    with pytest.raises(MarginError, match="power_clk_mw"):
        datasheet.energy_lines(figures)


def test_a_missing_lane_run_fails(tmp_path):
    with pytest.raises(MarginError):
        datasheet.lane_figures(tmp_path)


def test_documents_name_their_runs():
    stamps = {"1x": "run one", "2x": "run two"}
    lines = datasheet.corner_lines([EYE], {"eye": {"tt": 40.0}}, {})
    texts = datasheet.documents(lines, datasheet.energy_lines(energy_figures()), [], [],
                                stamps)
    assert "run one" in texts["runs.rst"] and "run two" in texts["runs.rst"]
    assert "Table 5" in texts["rows.rst"] and "210.0" in texts["energy.rst"]


def test_corner_table_gives_each_corner_and_fails_on_a_missing_figure():
    figures = {"tt": {"rd_limit_symbols": 66.3}, "ff_cold": {"rd_limit_symbols": 57.2}}
    wanted = (("rd_limit_symbols", "Limit", 1),)
    assert datasheet.corner_table(figures, wanted) == [["Limit", "66.3", "57.2"]]
    figures["ff_cold"] = {}
    with pytest.raises(MarginError, match="ff_cold"):
        datasheet.corner_table(figures, wanted)


def test_a_missing_model_run_fails(tmp_path):
    with pytest.raises(MarginError):
        datasheet.model_figures(tmp_path)


def test_a_garbled_model_run_fails(tmp_path):
    for corner in datasheet.CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "figures.json").write_text('{"rd_limit_symbols": 66.3}')
    (tmp_path / "spec" / "model" / "ss_cold" / "figures.json").write_text("{not json")
    with pytest.raises(MarginError, match="ss_cold"):
        datasheet.model_figures(tmp_path)
