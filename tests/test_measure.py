# ---------------------------------------------------------------------------
# test_measure.py    known-answer tests of the lane measurements
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from cowlrx import lane, measure, prbs, spice

CASES = Path(__file__).parent / "cases"


# ---------------------------------------------------------------------------
# Logs and waveforms
# ---------------------------------------------------------------------------

def test_failed_measure_fails():
    with pytest.raises(spice.SimulationError, match="out of interval"):
        spice.check_log((CASES / "failed_measure.log").read_text())


def test_aborted_run_fails():
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.check_log((CASES / "aborted.log").read_text())


def test_figures_keep_every_value():
    found = spice.figures((CASES / "good.log").read_text())
    assert found["tpd_ps"] == [pytest.approx(2.1723)]
    assert found["ctle_boost_db"] == [7.25, 6.5]


def test_empty_log_fails():
    with pytest.raises(spice.SimulationError, match="no figure"):
        spice.required_figures((CASES / "empty.txt").read_text())


@pytest.mark.parametrize("case", ["empty.txt", "truncated.txt", "garbled.txt", "missing.txt"])
def test_bad_waveform_fails(case):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(CASES / case, ["a", "b"])


def test_waveform_columns_in_order(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 -2\n1e-12 3 1e-12 -4\n")
    waves = measure.read_wrdata(path, ["a", "b"])
    assert list(waves["a"]) == [1, 3]
    assert list(waves["b"]) == [-2, -4]


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def test_crossings_rising_and_falling():
    time = np.linspace(0, 100e-12, 101)
    signal = np.where((time > 20.5e-12) & (time < 60.5e-12), 1.0, 0.0)
    rising = measure.crossings(time, signal, 0.5)
    falling = measure.crossings(time, signal, 0.5, rising=False)
    assert rising == pytest.approx([20.5e-12], abs=1e-15)
    assert falling == pytest.approx([60.5e-12], abs=1e-15)


def test_sample_outside_waveform_fails():
    with pytest.raises(measure.MeasurementError):
        measure.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [2.0])


# ---------------------------------------------------------------------------
# Symbols
# ---------------------------------------------------------------------------

def test_prbs7_recurrence_and_period():
    bits = prbs.prbs7_bits(400)
    assert np.all(bits[7:] == bits[:-7] ^ bits[1:-6])
    assert np.all(bits[127:254] == bits[:127])
    assert bits[:127].sum() == 64


def test_gray_mapping_and_middle_ones():
    assert prbs.GRAY_TO_LEVEL[(0, 1)] == 1
    assert prbs.GRAY_TO_LEVEL[(1, 0)] == 3
    levels = prbs.pam4_levels(127)
    assert np.count_nonzero(levels >= 2) == 64
    assert list(prbs.gray_bits([0, 1, 2, 3])) == [0, 0, 0, 1, 1, 1, 1, 0]


def test_thermometer_round_trip_and_broken_code():
    levels = np.array([0, 1, 2, 3, 2])
    code = prbs.thermometer(levels)
    assert list(prbs.decode_thermometer(code[:, 0], code[:, 1], code[:, 2])) == list(levels)
    assert prbs.decode_thermometer(0, 1, 0) == -1


def pack_words(levels):
    """Words in the slice's bit order from eight symbols a word."""
    code = prbs.thermometer(levels)
    words = []
    for start in range(0, len(levels), 8):
        word = [0] * 24
        for k in range(4):
            for group, offset in ((0, 0), (3, 1)):
                for slicer in range(3):
                    word[4 * (group + slicer) + k] = code[start + 2 * k + offset, slicer]
        words.append(word)
    return np.array(words)


def test_words_decode_in_symbol_order():
    levels = prbs.pam4_levels(64)
    assert list(measure.words_to_levels(pack_words(levels))) == list(levels)


def test_swapped_phase_groups_are_caught():
    levels = prbs.pam4_levels(64)
    words = pack_words(levels)
    swapped = np.concatenate([words[:, 12:], words[:, :12]], axis=1)
    decoded = measure.words_to_levels(swapped)
    errors, checked, _ = measure.compare(decoded, levels, 4, 40)
    assert checked == 40 and errors > 10


def test_compare_finds_lag_and_planted_error():
    sent = prbs.pam4_levels(175)
    received = np.concatenate([np.full(9, -1), sent[:170]])
    received[9 + 50] = (received[9 + 50] + 1) % 4
    errors, checked, lag = measure.compare(received, sent, 32, 127)
    assert (errors, checked, lag) == (1, 127, -9)


def test_compare_needs_a_whole_window():
    sent = prbs.pam4_levels(175)
    with pytest.raises(measure.MeasurementError):
        measure.compare(sent[:100], sent, 32, 127)


def test_code_bits_twos_complement():
    assert lane.code_bits(-1, 8) == [1] * 8
    assert lane.code_bits(-128, 8) == [1] + [0] * 7
    assert lane.code_bits(5, 6) == [0, 0, 0, 1, 0, 1]
    with pytest.raises(ValueError):
        lane.code_bits(32, 6)


# ---------------------------------------------------------------------------
# Eyes and energy
# ---------------------------------------------------------------------------

def test_eye_heights_known_answer():
    levels = np.array([0, 1, 2, 3, 0, 1, 2, 3])
    volts = np.array([-0.30, -0.10, 0.10, 0.30, -0.28, -0.12, 0.11, 0.29])
    heights = measure.eye_heights(volts, levels)
    assert heights == pytest.approx([0.16, 0.20, 0.18], abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_eye_in_either_order(order):
    levels = np.array([0, 1, 2, 3])[::order]
    volts = np.array([-0.30, -0.05, 0.10, 0.35])[::order]
    heights = measure.eye_heights(volts, levels)
    assert heights.min() == pytest.approx(0.15)
    assert int(np.argmin(heights)) == 1


def test_eye_with_a_missing_level_fails():
    with pytest.raises(measure.MeasurementError):
        measure.eye_heights([0.1, 0.2], [0, 1])


def test_eye_centre_delay_of_a_known_pulse_train():
    ui = 62.5e-12
    levels = prbs.pam4_levels(80)
    time = np.arange(0, 90 * ui, 0.5e-12)
    symbol = np.clip(((time - 40e-12) // ui).astype(int), 0, 79)
    phase = ((time - 40e-12) % ui) / ui
    signal = (2.0 * levels[symbol] - 3.0) * 0.1 * np.sin(np.pi * phase)
    delay, best, _, _ = measure.eye_centre_delay(time, signal, levels, 40e-12, ui, 8, 60,
                                                 span=ui)
    assert delay == pytest.approx(ui / 2, abs=1.5e-12)
    assert best == pytest.approx(0.2, rel=0.01)


def test_energy_per_bit_known_answer():
    time = np.linspace(0, 1e-9, 1001)
    current = np.full_like(time, 10e-3)
    energy = measure.energy_per_bit(time, current, 0.7, 0.2e-9, 0.8e-9, 32e9)
    assert energy == pytest.approx(0.7 * 10e-3 / 32e9, rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(time, current, 0.7, 0.8e-9, 0.2e-9, 32e9)


# ---------------------------------------------------------------------------
# Energy by block
# ---------------------------------------------------------------------------

SPLIT_TIME = np.linspace(0, 1e-9, 2001)
SPLIT_NAMES = ("term", "ctle", "clk")


def split_parts():
    """6 mA steady, 2 mA steady and a 4 mA pulse train of half duty: 10 mA in all."""
    pulses = np.where((SPLIT_TIME * 1e11).astype(int) % 2 == 0, 4e-3, 0.0)
    return {"term": np.full_like(SPLIT_TIME, 6e-3), "ctle": np.full_like(SPLIT_TIME, 2e-3),
            "clk": pulses}


def split(parts, total=None, names=SPLIT_NAMES, tolerance=1e-3):
    if total is None:
        total = sum(parts.values())
    return measure.energy_split(SPLIT_TIME, total, parts, names, 0.7, 0.2e-9, 0.8e-9, 32e9,
                                tolerance)


def test_energy_split_known_answer():
    total, parts = split(split_parts())
    assert total == pytest.approx(0.7 * 10e-3 / 32e9, rel=1e-3)
    assert parts["term"] == pytest.approx(0.7 * 6e-3 / 32e9, rel=1e-9)
    assert parts["ctle"] == pytest.approx(0.7 * 2e-3 / 32e9, rel=1e-9)
    assert parts["clk"] == pytest.approx(0.7 * 2e-3 / 32e9, rel=0.02)
    assert list(parts) == list(SPLIT_NAMES)


def test_energy_split_missing_current_fails():
    parts = split_parts()
    total = sum(parts.values())
    del parts["ctle"]
    with pytest.raises(measure.MeasurementError, match="no current for ctle"):
        split(parts, total)


def test_energy_split_unlisted_current_fails():
    parts = split_parts()
    with pytest.raises(measure.MeasurementError, match="no listed part: clk"):
        split(parts, names=("term", "ctle"))


@pytest.mark.parametrize("share", [0.99, 1.01])
def test_energy_split_sum_off_the_total_fails(share):
    parts = split_parts()
    with pytest.raises(measure.MeasurementError, match="add up to"):
        split(parts, sum(parts.values()) * share)


def test_energy_split_within_tolerance_holds():
    parts = split_parts()
    total, _ = split(parts, sum(parts.values()) * 1.0005)
    assert total > 0


def test_energy_split_supply_of_wrong_sign_fails():
    parts = split_parts()
    with pytest.raises(measure.MeasurementError, match="supply energy"):
        split(parts, -sum(parts.values()))


@pytest.mark.parametrize("garble", [
    lambda current: current[:-1],
    lambda current: np.where(SPLIT_TIME > 0.5e-9, np.nan, current),
])
def test_energy_split_garbled_current_fails(garble):
    parts = split_parts()
    total = sum(parts.values())
    parts["ctle"] = garble(parts["ctle"])
    with pytest.raises(measure.MeasurementError, match="ctle is garbled"):
        split(parts, total)


def test_energy_split_part_drawing_nothing_fails():
    parts = split_parts()
    parts["ctle"] = np.zeros_like(SPLIT_TIME)
    with pytest.raises(measure.MeasurementError, match="ctle draws no current"):
        split(parts)
