# ---------------------------------------------------------------------------
# test_jobs.py    dependent runs on a pool and the block runs' order
# ---------------------------------------------------------------------------

import threading

import numpy as np
import pytest

from cowlrx import blocks, jobs, measure, noise, spice
from test_model import synthetic_params

# The barriers' time-out only ends a test that would otherwise hang.
HANG = 30


class Log:
    def __init__(self):
        self.lock = threading.Lock()
        self.events = []
        self.active = 0
        self.peak = 0

    def job(self, name, value=None, before=None):
        def call():
            with self.lock:
                self.events.append(("start", name))
                self.active += 1
                self.peak = max(self.peak, self.active)
            if before is not None:
                before()
            with self.lock:
                self.active -= 1
                self.events.append(("end", name))
            return value
        return call

    def index(self, kind, name):
        return self.events.index((kind, name))


# ---------------------------------------------------------------------------
# Pool
# ---------------------------------------------------------------------------

def test_results_by_name_and_inputs_finish_first():
    log = Log()
    table = [("a", log.job("a", 1), ()), ("b", log.job("b", 2), ("a",)),
             ("c", log.job("c", 3), ("a", "b")), ("d", log.job("d", 4), ()),
             ("e", log.job("e", 5), ())]
    assert jobs.run(table, workers=3) == {"a": 1, "b": 2, "c": 3, "d": 4, "e": 5}
    assert log.index("end", "a") < log.index("start", "b")
    assert log.index("end", "b") < log.index("start", "c")


@pytest.mark.parametrize("table, order", [
    ([("a", (), ()), ("b", (), ("a",)), ("c", (), ())], ["a", "b", "c"]),
    ([("c", (), ()), ("a", (), ()), ("b", (), ("a",))], ["c", "a", "b"]),
])
def test_first_listed_ready_job_starts_first(table, order):
    log = Log()
    jobs.run([(name, log.job(name), inputs) for name, _, inputs in table], workers=1)
    assert [name for kind, name in log.events if kind == "start"] == order


def test_no_more_jobs_at_once_than_workers():
    log = Log()
    pair = threading.Barrier(2, timeout=HANG)
    table = [(name, log.job(name, before=pair.wait), ()) for name in "abcd"]
    jobs.run(table, workers=2)
    assert log.peak == 2


@pytest.mark.parametrize("first, second", [("x", "y"), ("y", "x")])
def test_first_listed_failure_is_raised(first, second):
    both = threading.Barrier(2, timeout=HANG)

    def failing(name):
        def call():
            both.wait()
            raise measure.MeasurementError(f"{name} failed")
        return call

    log = Log()
    table = [(first, failing(first), ()), (second, failing(second), ()),
             ("after", log.job("after"), (first,)), ("late", log.job("late"), ())]
    with pytest.raises(measure.MeasurementError, match=f"^{first} failed$"):
        jobs.run(table, workers=2)
    assert log.events == []


def test_running_jobs_finish_after_a_failure():
    log = Log()
    failed = threading.Event()

    def failing():
        failed.set()
        raise spice.SimulationError("run failed")

    table = [("slow", log.job("slow", before=lambda: failed.wait(HANG)), ()),
             ("bad", failing, ()), ("next", log.job("next"), ("slow",))]
    with pytest.raises(spice.SimulationError):
        jobs.run(table, workers=2)
    assert log.events == [("start", "slow"), ("end", "slow")]


@pytest.mark.parametrize("table, message", [
    ([("a", (), ("b",))], "no job named b"),
    ([("a", (), ()), ("a", (), ())], "given twice"),
    ([("a", (), ("b",)), ("b", (), ("a",))], "wait on each other: a, b"),
])
def test_bad_tables_fail(table, message):
    with pytest.raises(ValueError, match=message):
        jobs.run([(name, lambda: None, inputs) for name, _, inputs in table], workers=2)


@pytest.mark.parametrize("text, count", [(None, 3), ("1", 1), ("5", 5)])
def test_worker_count(monkeypatch, text, count):
    if text is None:
        monkeypatch.delenv(jobs.WORKERS_VARIABLE, raising=False)
    else:
        monkeypatch.setenv(jobs.WORKERS_VARIABLE, text)
    assert jobs.worker_count() == count


@pytest.mark.parametrize("text", ["three", "", "0", "-2", "2.5"])
def test_bad_worker_count_fails(monkeypatch, text):
    monkeypatch.setenv(jobs.WORKERS_VARIABLE, text)
    with pytest.raises(ValueError):
        jobs.worker_count()


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

class StandInRuns(blocks.BlockRuns):
    """Block runs that check what they read and return known values, without ngspice."""

    def __init__(self, folder, log, failing=None):
        super().__init__(folder)
        self.log = log
        self.failing = failing
        self.known = synthetic_params()

    def step(self, name, needs, value):
        missing = [attribute for attribute in needs if not hasattr(self, attribute)]
        def check():
            if missing:
                raise AssertionError(f"{name} started without {', '.join(missing)}")
            if name == self.failing:
                raise spice.SimulationError(f"{name} failed")
        self.log.job(name, before=check)()
        return value

    def operating_point(self):
        self.cm, self.rout = 0.35, 800.0
        return self.step("operating_point", (), (self.cm, self.rout))

    def dac_maps(self):
        self.step("dac_maps", ("cm",), None)
        self.rdac, self.cdac = 2e3, 10e-15
        self.dac_threshold = np.linspace(-0.1, 0.1, 256)
        self.dac_trim = np.linspace(-0.01, 0.01, 64)

    def clocks(self, centre=0.0):
        self.step("clocks", ("cm", "rout", "rdac", "cdac", "dac_threshold"), None)
        self.insertion, self.aperture = 11e-12, 3.5e-12

    def threshold_map(self):
        return self.step("threshold_map", ("aperture", "dac_threshold", "dac_trim"),
                         (self.known.thr_map_mv, self.known.trim_map_mv))

    def prbs(self, channel="channel_8db"):
        run = self.known.prbs
        scale = 1.0 if channel == "channel_8db" else 0.5
        value = {"time_ps": run.time_ps, "slicer_mv": run.slicer_mv * scale,
                 "levels": run.levels, "start_ps": run.start_ps, "fill": run.fill,
                 "count": run.count}
        return self.step(f"prbs_{channel}", (), (value, 0.35))

    def transfer(self):
        return self.step("transfer", (), {"pad_mv": self.known.transfer.pad_mv,
                                          "slicer_mv": self.known.transfer.slicer_mv})

    def settling(self):
        return self.step("settling", ("cm", "dac_threshold"), 30e-9)


def stand_in_noise(runs):
    runs.step("noise", ("cm", "rout"), None)
    return noise.Estimates(frontend_mv_rms=1.2, slicer_mv_rms=1.6,
                           sources={"frontend_noise_mv_rms": "test value",
                                    "slicer_noise_mv_rms": "test value"})


CHANNELS = ("channel_8db", "channel_10db")
SERIAL_ORDER = ["operating_point", "dac_maps", "clocks", "threshold_map", "prbs_channel_8db",
                "prbs_channel_10db", "transfer", "settling", "noise"]


@pytest.mark.parametrize("workers", ["1", "3"])
def test_model_params_from_every_run(monkeypatch, tmp_path, workers):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv(jobs.WORKERS_VARIABLE, workers)
    monkeypatch.setattr(noise, "estimates", stand_in_noise)
    log = Log()
    params = StandInRuns(tmp_path, log).model_params(channels=CHANNELS)

    starts = [name for kind, name in log.events if kind == "start"]
    assert sorted(starts) == sorted(SERIAL_ORDER)
    if workers == "1":
        assert starts == SERIAL_ORDER
    assert log.peak <= int(workers)
    known = synthetic_params()
    for channel, scale in zip(CHANNELS, (1.0, 0.5)):
        assert np.array_equal(params[channel].prbs.slicer_mv, known.prbs.slicer_mv * scale)
        assert np.array_equal(params[channel].thr_map_mv, known.thr_map_mv)
        assert params[channel].aperture_ps == pytest.approx(3.5)
        assert params[channel].settle_ns == pytest.approx(30.0)
        assert params[channel].slicer_noise_mv_rms == 1.6
        assert (tmp_path / f"params_{channel}.json").exists()


@pytest.mark.parametrize("failing", ["dac_maps", "prbs_channel_10db", "noise"])
def test_failed_block_run_fails_model_params(monkeypatch, tmp_path, failing):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv(jobs.WORKERS_VARIABLE, "3")
    monkeypatch.setattr(noise, "estimates", stand_in_noise)
    log = Log()
    with pytest.raises(spice.SimulationError, match=f"^{failing} failed$"):
        StandInRuns(tmp_path, log, failing).model_params(channels=CHANNELS)
    assert not list(tmp_path.glob("params_*.json"))
    if failing == "dac_maps":
        starts = {name for kind, name in log.events if kind == "start"}
        assert not starts & {"clocks", "threshold_map", "settling"}
