# ---------------------------------------------------------------------------
# test_crossed.py    known-answer tests of the crossed-corner table
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from cowlrx import crossed

CASES = Path(__file__).parent / "cases"
FLOOR = crossed.Row("range_top", "slicer_dac.thr_max_mv", 470.0, None, "mV")
CEILING = crossed.Row("settle", "slicer_dac.settle_ns", None, 30.0, "ns")


# ---------------------------------------------------------------------------
# Values and verdicts
# ---------------------------------------------------------------------------

def test_values_read_by_row():
    values = crossed.read_values(CASES / "crossed_values.csv")
    assert values["threshold_range_top"] == [pytest.approx(481.2)]
    assert values["demux_setup"] == [pytest.approx(34.9), pytest.approx(29.1)]


@pytest.mark.parametrize("case", ["crossed_garbled.csv", "missing.csv"])
def test_unreadable_values_fail(case):
    with pytest.raises(crossed.CrossedError):
        crossed.read_values(CASES / case)


@pytest.mark.parametrize("values", [[481.0, 465.0], [465.0, 481.0]])
def test_floor_takes_the_least(values):
    assert crossed.judge(FLOOR, values) == (465.0, "misses")


@pytest.mark.parametrize("values", [[12.0, 24.0], [24.0, 12.0]])
def test_ceiling_takes_the_greatest(values):
    assert crossed.judge(CEILING, values) == (24.0, "meets")


def test_ceiling_missed():
    assert crossed.judge(CEILING, [31.0]) == (31.0, "misses")


def test_row_of_other_corners_not_held():
    slow_only = crossed.Row("boost", "frontend.ctle_boost_db", 6.0, None, "dB", ("ss_hot",))
    assert crossed.judge(slow_only, [5.5], "ff_cold") == (5.5, "not held")
    assert crossed.judge(slow_only, [5.5], "ss_hot") == (5.5, "misses")


def test_missing_value_is_not_a_pass():
    assert crossed.judge(FLOOR, []) == (None, "missing")


# ---------------------------------------------------------------------------
# Rows, commands and table
# ---------------------------------------------------------------------------

def test_rows_follow_includes_and_skip_stretch_and_other_benches():
    rows = crossed.load_rows(CASES / "crossed.toml", ("slicer_dac", "frontend"))
    assert [(row.name, row.low, row.high) for row in rows] == [
        ("range_top", 470, None), ("settle", None, 30)]


def test_rows_missing_for_bench_fail():
    with pytest.raises(crossed.CrossedError):
        crossed.load_rows(CASES / "crossed.toml", ("demux_timing",))


def test_command_sets_corner_and_each_setting():
    line = crossed.command("ss_cold", (("rscale", 0.85), ("cscale", 0.90)), "slicer",
                           Path("build/crossed/cold/slicer"))
    assert line[:4] == ["signoff", "sim", "signoff/cowlrx.toml", "slicer"]
    assert line[line.index("--corner") + 1] == "ss_cold"
    settings = [line[index + 1] for index, word in enumerate(line) if word == "--at"]
    assert settings == ["rscale=0.85", "cscale=0.9"]


def test_settings_kept_only_where_the_deck_names_them():
    settings = (("rscale", 0.85), ("cscale", 0.90), ("temp", 105))
    text = "Rl out 0 {150*rscale}\nCl out 0 {1f*cscalex}\n"
    assert crossed.settings_for(text, settings) == (("rscale", 0.85), ("temp", 105))


def test_control_block_names_no_setting():
    text = crossed.deck_text("dac", CASES / "crossed.toml")
    assert crossed.settings_for(text, (("rscale", 1.15), ("cscale", 1.10))) == (("rscale", 1.15),)


def test_bench_without_deck_fails():
    with pytest.raises(crossed.CrossedError):
        crossed.deck_text("lane", CASES / "crossed.toml")


def test_table_marks_misses_and_missing():
    crossing = crossed.Crossing("cold", "ss_cold", (), "slow")
    results = [crossed.Result("cold", "range_top", 465.0, "misses")]
    text = crossed.table_text([FLOOR, CEILING], results, [crossing])
    assert "| range_top | at least 470 mV | 465 (misses) |" in text
    assert "| settle | at most 30 ns | missing |" in text
