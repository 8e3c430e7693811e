# ---------------------------------------------------------------------------
# test_frontend.py    frontend bench at the calibrated boost code
# ---------------------------------------------------------------------------

import pytest

from cowlrx import blocks, frontend, measure, spice


def test_deck_body_takes_the_code():
    body = frontend.at_code(spice.deck_body(frontend.DECK), 6)
    lines = [line for line in body.splitlines() if frontend.CODE_LINE.match(line)]
    assert lines == [".param boost_code = 6"]


@pytest.mark.parametrize("body", ["Vdd vdd 0 0.7", ".param boost_code = 3\n.param boost_code = 3"])
def test_deck_without_one_code_line_fails(body):
    with pytest.raises(measure.MeasurementError, match="boost_code"):
        frontend.at_code(body, 3)


def bench_runs(tmp_path, monkeypatch, printed_code):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    runs = blocks.BlockRuns(tmp_path, "tt")
    decks = []

    def calibrate():
        runs.boost_code = 6
        return 6

    monkeypatch.setattr(runs, "calibrate", calibrate)
    monkeypatch.setattr(frontend.spice, "run_ngspice", lambda text, folder, name: decks.append(text)
                        or f"boost_code_set = {printed_code}\nctle_boost_db = 6.55\n")
    return runs, decks


def test_bench_runs_the_deck_at_the_calibrated_code(tmp_path, monkeypatch):
    runs, decks = bench_runs(tmp_path, monkeypatch, 6)
    frontend.run(runs)
    assert ".param boost_code = 6" in decks[0].splitlines()
    assert runs.figures["ctle_boost_db"] == 6.55


def test_deck_at_another_code_fails(tmp_path, monkeypatch):
    runs, _ = bench_runs(tmp_path, monkeypatch, 3)
    with pytest.raises(measure.MeasurementError, match="calibrated 6"):
        frontend.run(runs)
