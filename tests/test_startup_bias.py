# ---------------------------------------------------------------------------
# test_startup_bias.py    CTLE bias current after the start-up ramp
# ---------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "frontend.sp"
CONFIG = ROOT / "signoff" / "cowlrx.toml"

# Generator's spread over process, supply, temperature and passives (uA)
SPREAD = (72.9, 140.2)


def control_lines(text):
    lines = [line.strip() for line in text.splitlines()]
    start = lines.index(".control")
    return [line for line in lines[start:lines.index(".endc")] if line and not line.startswith("*")]


def startup_run(lines):
    """Lines from the start-up transient up to the next analysis."""
    start = next(index for index, line in enumerate(lines) if line.startswith("tran 10p 3u"))
    end = next(index for index, line in enumerate(lines[start + 1:], start + 1)
               if line.split()[0] in ("op", "ac", "dc", "tran"))
    return lines[start:end]


def bias_rows(config=CONFIG):
    with open(config, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return [row for row in rows if row["figure"] == "frontend.ctle_bias_ua"]


def holds_the_spread(row):
    """Limits outside the spread by at most 10%, so a generator off or at half fails."""
    return (0.9 * SPREAD[0] <= row["min"] <= SPREAD[0]
            and SPREAD[1] <= row["max"] <= 1.1 * SPREAD[1])


def test_bias_printed_once_at_the_end_of_the_start_up_run():
    lines = control_lines(DECK.read_text())
    printed = [line for line in lines if line.startswith('echo "ctle_bias_ua')]
    assert len(printed) == 1
    run = startup_run(lines)
    assert printed[0] in run
    assert "let startup_bias = i(Vbias)" in run
    assert "meas tran bias_end find startup_bias at=3u" in run
    assert "let ctle_bias_ua = bias_end * 1e6" in run


def test_deck_without_its_start_up_run_fails():
    lines = control_lines(DECK.read_text())
    with pytest.raises(StopIteration):
        startup_run([line for line in lines if not line.startswith("tran 10p 3u")])


def test_one_row_holds_the_spread():
    rows = bias_rows()
    assert len(rows) == 1
    assert rows[0]["unit"] == "uA"
    assert holds_the_spread(rows[0])


@pytest.mark.parametrize("limits", [(35, 70), (145, 290), (145, 70), (0, 145), (70, 1e3)])
def test_limits_off_the_spread_fail(limits):
    assert not holds_the_spread({"min": limits[0], "max": limits[1]})


def test_row_without_limits_fails():
    with pytest.raises(KeyError):
        holds_the_spread({"min": 70})
