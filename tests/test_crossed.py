# ---------------------------------------------------------------------------
# test_crossed.py    reading signoff sim's verdicts at the crossed corners
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from cowlrx import crossed

CASES = Path(__file__).parent / "cases"
# The front end at ff_cold with slow passives, as signoff sim wrote it:
# signoff sim signoff/cowlrx.toml frontend --corner ff_cold -j 1
#     --at rscale=1.15 --at cscale=1.10, commit 85f9d6c
RUN = CASES / "crossed_frontend"


@pytest.fixture
def copy(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    return tmp_path / "run" / "spec"


def test_rows_and_verdicts_of_a_real_run():
    found = crossed.verdicts(RUN)
    assert [verdict.row for verdict in found][:3] == ["ctle_boost", "return_loss", "ctle_vds_in"]
    assert len(found) == 10
    missed = [verdict for verdict in found if not verdict.met]
    assert [verdict.row for verdict in missed] == [
        "ctle_vds_in", "ctle_vds_far_high", "ctle_vds_in_slow_passives",
        "ctle_vds_far_high_slow_passives"]
    assert missed[0].worst == "56.503"
    assert missed[0].where == "ff_cold cscale=1.1 rscale=1.15"
    assert missed[0].status == "missed on the schematic"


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


def test_settings_of_each_bench():
    slow_rc = crossed.CROSSINGS[-1]
    settings = {bench: [word for word in crossed.command(slow_rc, bench)
                        if "=" in word] for bench in crossed.BENCHES}
    assert settings == {"frontend": ["rscale=1.15", "cscale=1.10"], "slicer": [],
                        "slicer_dac": ["rscale=1.15"], "demux_timing": []}
    line = crossed.command(slow_rc, "frontend")
    assert line[line.index("--corner") + 1] == "ff_cold"
    assert line[-1] == "build/crossed/ff_cold_slow_rc/frontend"
