# ---------------------------------------------------------------------------
# test_noise.py    known-answer tests of the noise integrals and parsers
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from cowlrx import blocks, measure, noise


def sweep(low=1e3, high=300e9, per_decade=40):
    count = int(round(np.log10(high / low) * per_decade)) + 1
    return np.logspace(np.log10(low), np.log10(high), count)


# ---------------------------------------------------------------------------
# Band integral
# ---------------------------------------------------------------------------

def test_flat_density_over_a_band():
    frequency = sweep()
    density = np.full_like(frequency, 10e-9)
    # 10 nV/sqrt(Hz) over 100 GHz is 3.162 mV
    rms = noise.band_rms(frequency, density, 1e3, 100e9)
    assert rms == pytest.approx(10e-9 * np.sqrt(100e9 - 1e3), rel=1e-9)


def test_band_edges_between_sweep_points():
    frequency = sweep(per_decade=7)
    density = np.full_like(frequency, 4e-9)
    rms = noise.band_rms(frequency, density, 3.3e6, 47.1e9)
    assert rms == pytest.approx(4e-9 * np.sqrt(47.1e9 - 3.3e6), rel=1e-9)


def test_double_density_doubles_rms_and_quarter_band_halves_it():
    frequency = sweep()
    density = np.full_like(frequency, 5e-9)
    base = noise.band_rms(frequency, density, 1e3, 80e9)
    assert noise.band_rms(frequency, 2 * density, 1e3, 80e9) == pytest.approx(2 * base)
    assert noise.band_rms(frequency, density, 1e3, 20e9) == pytest.approx(base / 2, rel=1e-6)


def test_first_order_roll_off():
    # S0 / (1 + (f/fc)^2) integrates to S0 fc atan(f/fc)
    frequency = sweep(per_decade=200)
    corner = 10e9
    density = 6e-9 / np.sqrt(1 + (frequency / corner) ** 2)
    expected = 6e-9 * np.sqrt(corner * (np.arctan(100e9 / corner) - np.arctan(1e3 / corner)))
    assert noise.band_rms(frequency, density, 1e3, 100e9) == pytest.approx(expected, rel=2e-3)


def test_band_outside_sweep_fails():
    frequency = sweep(high=100e9)
    density = np.full_like(frequency, 1e-9)
    with pytest.raises(measure.MeasurementError, match="outside"):
        noise.band_rms(frequency, density, 1e3, 120e9)
    with pytest.raises(measure.MeasurementError, match="outside"):
        noise.band_rms(frequency, density, 100.0, 10e9)
    with pytest.raises(measure.MeasurementError, match="outside"):
        noise.band_rms(frequency, density, 10e9, 1e9)


def test_zero_or_undefined_density_fails():
    frequency = sweep()
    density = np.full_like(frequency, 1e-9)
    density[10] = 0.0
    with pytest.raises(measure.MeasurementError, match="zero or undefined"):
        noise.band_rms(frequency, density, 1e3, 10e9)
    density[10] = np.nan
    with pytest.raises(measure.MeasurementError, match="zero or undefined"):
        noise.band_rms(frequency, density, 1e3, 10e9)


def test_window_bandwidth():
    assert noise.window_bandwidth(5e-12) == pytest.approx(100e9)
    assert noise.window_bandwidth(10e-12) == pytest.approx(50e9)
    with pytest.raises(measure.MeasurementError):
        noise.window_bandwidth(0.0)


# ---------------------------------------------------------------------------
# Integration window
# ---------------------------------------------------------------------------

def window_waves(start, end, vdd=0.7):
    time = np.arange(0, 200e-12, 0.1e-12)
    clock = vdd * np.clip((time - start) / 4e-12 + 0.5, 0, 1)
    drop = vdd * noise.LATCH_DROP
    latch = vdd - drop * np.clip((time - start) / (end - start), 0, None)
    return time, clock, latch


def test_window_from_clock_and_latch():
    time, clock, latch = window_waves(100e-12, 106e-12)
    start, end = noise.integration_window(time, clock, latch, 0.7, 50e-12)
    assert start == pytest.approx(100e-12, abs=0.05e-12)
    assert end - start == pytest.approx(6e-12, abs=0.05e-12)


def test_window_without_latch_fall_fails():
    time, clock, _ = window_waves(100e-12, 106e-12)
    with pytest.raises(measure.MeasurementError, match="do not fall"):
        noise.integration_window(time, clock, np.full_like(time, 0.7), 0.7, 50e-12)


def test_window_without_clock_edge_fails():
    time, clock, latch = window_waves(100e-12, 106e-12)
    with pytest.raises(measure.MeasurementError, match="no clock edge"):
        noise.integration_window(time, clock, latch, 0.7, 150e-12)


def test_window_longer_than_high_phase_fails():
    time, clock, latch = window_waves(50e-12, 50e-12 + blocks.UI + 5e-12)
    with pytest.raises(measure.MeasurementError, match="outlasts"):
        noise.integration_window(time, clock, latch, 0.7, 10e-12)


# ---------------------------------------------------------------------------
# Logs and spectrum files
# ---------------------------------------------------------------------------

def test_printed_values():
    log = "Note: ok\nclock 0.69\ndrains 4.8E-01\ntail 7.9e-05\n"
    values = noise.printed(log, ("clock", "drains", "tail"))
    assert values == {"clock": 0.69, "drains": 0.48, "tail": 7.9e-05}


def test_printed_missing_garbled_or_twice_fails():
    with pytest.raises(measure.MeasurementError, match="not printed: tail"):
        noise.printed("clock 0.69\ndrains 0.48\n", ("clock", "drains", "tail"))
    with pytest.raises(measure.MeasurementError, match="unparsed"):
        noise.printed("clock 0.69\ndrains nan-ish\ntail 1e-5\n", ("clock", "drains", "tail"))
    with pytest.raises(measure.MeasurementError, match="unparsed"):
        noise.printed("clock 0.69 V\n", ("clock",))
    with pytest.raises(measure.MeasurementError, match="twice"):
        noise.printed("clock 0.69\nclock 0.70\n", ("clock",))


def test_solver_must_be_sparse():
    noise.check_solver("Using SPARSE 1.3 as Direct Linear Solver\n")
    with pytest.raises(measure.MeasurementError, match="KLU"):
        noise.check_solver("Using SPARSE 1.3 as Direct Linear Solver\n"
                           "Using KLU as Direct Linear Solver\n")
    with pytest.raises(measure.MeasurementError, match="no solver"):
        noise.check_solver("Note: no analysis\n")


def test_spectrum_file(tmp_path):
    path = tmp_path / "noise.txt"
    frequency = sweep(per_decade=10)
    path.write_text("".join(f" {f:.10e}  {3e-9:.10e} \n" for f in frequency))
    read, columns = noise.read_spectrum(path, ["onoise"])
    assert read == pytest.approx(frequency)
    rms = noise.band_rms(read, columns["onoise"], 1e3, 50e9)
    assert rms == pytest.approx(3e-9 * np.sqrt(50e9 - 1e3), rel=1e-6)


def test_missing_or_garbled_spectrum_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="no waveform"):
        noise.read_spectrum(tmp_path / "absent.txt", ["onoise"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1e3 2e-9\n 1e4 two\n")
    with pytest.raises(measure.MeasurementError, match="unreadable"):
        noise.read_spectrum(garbled, ["onoise"])
    short = tmp_path / "short.txt"
    short.write_text(" 1e3\n 1e4\n")
    with pytest.raises(measure.MeasurementError, match="columns"):
        noise.read_spectrum(short, ["onoise"])
    negative = tmp_path / "negative.txt"
    negative.write_text(" 1e3 2e-9\n 1e4 -2e-9\n")
    with pytest.raises(measure.MeasurementError, match="zero or undefined"):
        noise.read_spectrum(negative, ["onoise"])
