# ---------------------------------------------------------------------------
# test_benches.py    model and logic benches on stand-in block runs
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

from cowlrx import blocks, jobs, logic_bench, model_bench, pda, training
from test_model import synthetic_params


def _finished(case):
    return {"done": True, "fail": False, "fail_step": 0, "fail_code": 0, "fail_slicer": 7,
            "training_ns": 3752.0, "trim": [0] * 6, "thr": [-60, 0, 60] * 2,
            "words_checked": 100, "word_errors": 0, "checker_errors": [0] * 6, "boost": 3}


def _lock_failure(case):
    return {"done": False, "fail": True, "fail_step": 3, "fail_code": 4, "fail_slicer": 7,
            "training_ns": 2000.0, "trim": [0] * 6, "thr": [0] * 6,
            "words_checked": 0, "word_errors": 0, "checker_errors": [0] * 6}


@pytest.fixture
def stand_in_runs(monkeypatch):
    params = synthetic_params()
    monkeypatch.setattr(blocks.BlockRuns, "highpass", 5e5, raising=False)
    monkeypatch.setattr(blocks.BlockRuns, "boost_code", 3, raising=False)
    monkeypatch.setattr(blocks.BlockRuns, "model_params",
                        lambda self, channels=("channel_8db",): {name: params for name in channels})


def test_model_bench_prints_the_longest_training(stand_in_runs, monkeypatch, tmp_path, capsys):
    times = iter([3.0, 5.0, 4.0])
    monkeypatch.setattr(training, "run", lambda case, folder, top="rx_logic":
                        dict(_finished(case), training_ns=next(times) * 1e3))
    assert model_bench.main(["--out", str(tmp_path)]) == 0
    assert "training_us = 5\n" in capsys.readouterr().out


def test_forced_lock_failure_prints_no_time(stand_in_runs, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(training, "run", lambda case, folder, top="rx_logic":
                        _lock_failure(case) if case["name"] == "offset_plus75" else _finished(case))
    assert model_bench.main(["--out", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "\ntraining_us =" not in "\n" + out
    assert "nominal_training_us = 3.752" in out


@pytest.mark.parametrize("outcome, expected", [
    (dict(fail_step=1, fail_code=1, fail_slicer=2), []),
    (dict(fail_step=1, fail_code=1, fail_slicer=4),
     ["failed at step 1, code 1, slicer 4, not step 1, code 1, slicer 2"]),
    (dict(fail_step=1, fail_code=4, fail_slicer=7),
     ["failed at step 1, code 4, slicer 7, not step 1, code 1, slicer 2"]),
    (dict(fail_step=2, fail_code=1, fail_slicer=2),
     ["failed at step 2, code 1, slicer 2, not step 1, code 1, slicer 2"]),
])
def test_expected_failure_judged(outcome, expected):
    case = logic_bench.Case("trim_beyond_range", logic_bench.STEP_OFFSET,
                            logic_bench.CODE_LOW_END, 2)
    result = dict(_finished(case), done=False, fail=True, **outcome)
    assert logic_bench.judge(case, result) == expected


def test_expected_failure_that_trains_judged():
    case = logic_bench.Case("no_signal", logic_bench.STEP_CENTRE, logic_bench.CODE_TIMEOUT)
    assert logic_bench.judge(case, _finished(case)) == ["reported done", "reported no failure"]


def test_every_failing_case_names_its_code():
    params = synthetic_params()
    model = pda.build(params)
    centre = pda.summary(params)["eye_centre_ps"]
    failing = [case for case in logic_bench.cases(model, params, centre) if case.expect_step]
    assert {case.expect_step for case in failing
            if case.expect_code == logic_bench.CODE_TIMEOUT} == {1, 2, 3, 4}
    assert all(case.expect_code for case in failing)


def test_scan_start_from_the_steps():
    result = {"steps": [[1, 0], [4, 1], [359, 2], [1245, 3], [1278, 4]]}
    assert logic_bench.scan_start_ns(result) == 1278.0
    with pytest.raises(training.TrainingError):
        logic_bench.scan_start_ns({"steps": [[1, 0], [4, 1]]})


def test_training_with_errors_after_done_fails():
    case = logic_bench.Case("nominal")
    result = dict(_finished(case), word_errors=3)
    assert logic_bench.judge(case, result) == ["3 word errors in 100 words after training"]
    result = dict(_finished(case), checker_errors=[0, 1, 0, 0, 0, 0])
    assert len(logic_bench.judge(case, result)) == 1


def test_beyond_range_gain_clears_the_end_codes():
    params = synthetic_params()
    model = pda.build(params)
    centre = pda.summary(params)["eye_centre_ps"]
    gain = logic_bench.beyond_range_gain(model, params, centre)
    levels = training.pattern_levels("prbs7")
    values = pda.predict(model, levels, centre, periodic=True) * gain
    nearest = min(values[levels == 3].min(), -values[levels == 0].max())
    assert nearest == pytest.approx(1.15 * 3.5 * 128, rel=1e-9)
    assert values[levels == 3].min() > params.thr_map_mv[-1]
    assert values[levels == 0].max() < params.thr_map_mv[0]


def test_cpu_seconds_counts_a_finished_child():
    burn = ("import resource\nx = 0\nfor k in range(3_000_000): x += k\n"
            "u = resource.getrusage(resource.RUSAGE_SELF)\nprint(u.ru_utime + u.ru_stime)")
    before = jobs.cpu_seconds()
    child = float(subprocess.run([sys.executable, "-c", burn], capture_output=True,
                                 text=True, check=True).stdout)
    spent = jobs.cpu_seconds() - before
    assert child > 0.05
    assert child <= spent < child + 1.0


def test_bench_prints_its_cpu_time(stand_in_runs, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(training, "run", lambda case, folder, top="rx_logic": _finished(case))
    assert model_bench.main(["--out", str(tmp_path)]) == 0
    printed = [line for line in capsys.readouterr().out.splitlines()
               if line.startswith("cpu_seconds = ")]
    assert len(printed) == 1 and float(printed[0].split("=")[1]) > 0
