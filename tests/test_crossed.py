# ---------------------------------------------------------------------------
# test_crossed.py    reading signoff sim's verdicts at the crossed corners
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from cowlrx import crossed

CASES = Path(__file__).parent / "cases"
# The front end at two crossings as signoff sim wrote it (make crossed, commit
# 2a229b9). At ss_cold with fast passives one row was not measured.
SLOW_RC = CASES / "crossed_slow_rc"
FAST_RC = CASES / "crossed_fast_rc"
STARTUP = "gain stage back at its operating point 3 us after a 100 ns supply ramp (schematic)"


@pytest.fixture
def copy(tmp_path):
    shutil.copytree(SLOW_RC, tmp_path / "run")
    return tmp_path / "run" / "spec"


# ---------------------------------------------------------------------------
# Real runs
# ---------------------------------------------------------------------------

def test_rows_and_verdicts_of_a_real_run():
    found = crossed.verdicts(SLOW_RC)
    assert [verdict.row for verdict in found][:3] == ["ctle_boost", "return_loss", "ctle_vds_in"]
    assert len(found) == 10
    missed = [verdict for verdict in found if not verdict.met]
    assert [verdict.row for verdict in missed] == [
        "ctle_vds_in", "ctle_vds_far_high", "ctle_vds_in_slow_passives",
        "ctle_vds_far_high_slow_passives"]
    assert missed[0].worst == "56.503"
    assert missed[0].where == "ff_cold cscale=1.1 rscale=1.15"
    assert missed[0].status == "missed on the schematic"


def test_row_not_measured_is_not_passed():
    found = crossed.verdicts(FAST_RC)
    assert len(found) == 10
    startup = [verdict for verdict in found if verdict.about == STARTUP]
    assert [(verdict.row, verdict.worst, verdict.met) for verdict in startup] == [("", "", False)]
    assert found[6].row == "frontend_rlm"


def test_summary_names_a_row_not_measured_where_another_run_measured_it():
    slow_rc, fast_rc = crossed.CROSSINGS[-1], crossed.CROSSINGS[0]
    found = {(slow_rc.name, "frontend"): crossed.verdicts(SLOW_RC),
             (fast_rc.name, "frontend"): crossed.verdicts(FAST_RC)}
    codes = {(crossing.name, "frontend"): 1 for crossing in (slow_rc, fast_rc)}
    text = crossed.summary([fast_rc, slow_rc], ["frontend"], found, codes)
    assert "| frontend_startup | at most 2 mV | - (not measured) | 0.5933 mV |" in text
    assert ("| ss_cold_fast_rc | frontend | ctle_boost | at least 6 dB | "
            "5.7253 dB (missed on the schematic) | ss_cold cscale=0.9 rscale=0.85 |") in text


# ---------------------------------------------------------------------------
# Files that fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_missing_file_fails(copy, name):
    (copy / name).unlink()
    with pytest.raises(crossed.CrossedError):
        crossed.verdicts(copy.parent)


@pytest.mark.parametrize("case", ["garbled.txt", "empty.txt", "truncated.txt"])
@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_garbled_file_fails(copy, name, case):
    shutil.copy(CASES / case, copy / name)
    with pytest.raises(crossed.CrossedError):
        crossed.verdicts(copy.parent)


def test_table_cut_short_fails(copy):
    lines = (copy / "table.md").read_text().splitlines()
    (copy / "table.md").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(crossed.CrossedError):
        crossed.verdicts(copy.parent)


def test_files_that_disagree_fail(copy):
    text = (copy / "values.csv").read_text()
    (copy / "values.csv").write_text(text.replace("8.75371", "9.75371"))
    with pytest.raises(crossed.CrossedError):
        crossed.verdicts(copy.parent)


def test_row_met_without_a_value_fails(copy):
    text = (copy / "table.md").read_text()
    line = next(line for line in text.splitlines() if line.startswith("| ratio level"))
    cells = line.split("|")
    cells[3] = cells[5] = cells[6] = cells[7] = " "
    (copy / "table.md").write_text(text.replace(line, "|".join(cells)))
    values = (copy / "values.csv").read_text().splitlines(keepends=True)
    (copy / "values.csv").write_text("".join(line for line in values
                                             if not line.startswith("frontend_rlm,")))
    with pytest.raises(crossed.CrossedError, match="met without a value"):
        crossed.verdicts(copy.parent)


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

def test_settings_of_each_bench():
    slow_rc = crossed.CROSSINGS[-1]
    settings = {bench: [word for word in crossed.command(slow_rc, bench)
                        if "=" in word] for bench in crossed.BENCHES}
    assert settings == {"frontend": ["rscale=1.15", "cscale=1.10"],
                        "slicer": ["rscale=1.15", "cscale=1.10"],
                        "slicer_dac": [], "demux_timing": []}
    line = crossed.command(slow_rc, "frontend")
    assert line[line.index("--corner") + 1] == "ff_cold"
    assert line[-1] == "build/crossed/ff_cold_slow_rc/frontend"
