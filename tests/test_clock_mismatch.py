# ---------------------------------------------------------------------------
# test_clock_mismatch.py    known-answer tests of the clock skew bench
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from cowlrx import clock_mismatch, measure, spice

UI = 62.5e-12
PERIOD = 2 * UI
VDD = 0.7
STEP = 0.1e-12
RAMP = 16.7e-12


def trapezoid(time, rise_at, fall_at):
    """Clock of linear ramps, rising at rise_at + k PERIOD and falling at fall_at + k PERIOD.

    The instants are the half-supply crossings.
    """
    value = np.zeros_like(time)
    for cycle in range(-1, int(time[-1] / PERIOD) + 2):
        up = rise_at + cycle * PERIOD
        down = fall_at + cycle * PERIOD
        high = (np.clip((time - up) / RAMP + 0.5, 0, 1)
                - np.clip((time - down) / RAMP + 0.5, 0, 1))
        value = np.maximum(value, high)
    return VDD * value


def clock_pair(rise_skew, fall_skew, stop=0.8e-9):
    time = np.arange(0.0, stop, STEP)
    clk0b = trapezoid(time, 50e-12, 50e-12 + UI)
    clk180b = trapezoid(time, 50e-12 + UI + rise_skew, 50e-12 + 2 * UI + fall_skew)
    return time, clk0b, clk180b


# ---------------------------------------------------------------------------
# Skew from waveforms
# ---------------------------------------------------------------------------

def test_skew_by_edge():
    time, clk0b, clk180b = clock_pair(0.8e-12, -0.3e-12)
    rise, fall = clock_mismatch.phase_skew(time, clk0b, clk180b, VDD, UI, 0.3e-9)
    assert rise == pytest.approx(0.8, abs=0.01)
    assert fall == pytest.approx(-0.3, abs=0.01)


def test_skew_of_matched_phases_is_zero():
    time, clk0b, clk180b = clock_pair(0.0, 0.0)
    rise, fall = clock_mismatch.phase_skew(time, clk0b, clk180b, VDD, UI, 0.3e-9)
    assert rise == pytest.approx(0.0, abs=0.01)
    assert fall == pytest.approx(0.0, abs=0.01)


def test_skew_changes_sign_with_the_phases_swapped():
    time, clk0b, clk180b = clock_pair(0.8e-12, -0.3e-12)
    rise, fall = clock_mismatch.phase_skew(time, clk180b, clk0b, VDD, UI, 0.3e-9)
    assert rise == pytest.approx(-0.8, abs=0.01)
    assert fall == pytest.approx(0.3, abs=0.01)


# rising edges of clk0b at 300, 425, 550 and 675 ps; one whose partner may
# lie past the end is left out
@pytest.mark.parametrize("stop, count", [(0.8e-9, 4), (0.72e-9, 3)])
def test_every_edge_from_the_start_is_measured(stop, count):
    time, clk0b, clk180b = clock_pair(1.5e-12, 0.0, stop)
    skews = clock_mismatch.edge_skews(time, clk0b, clk180b, VDD / 2, UI, 0.3e-9)
    assert len(skews) == count
    assert np.allclose(skews, 1.5e-12, atol=0.01e-12)


def test_flat_late_phase_fails():
    time, clk0b, _ = clock_pair(0.0, 0.0)
    with pytest.raises(measure.MeasurementError):
        clock_mismatch.phase_skew(time, clk0b, np.zeros_like(time), VDD, UI, 0.3e-9)


def test_clock_without_edges_after_the_start_fails():
    time, clk0b, clk180b = clock_pair(0.0, 0.0)
    with pytest.raises(measure.MeasurementError):
        clock_mismatch.phase_skew(time, clk0b, clk180b, VDD, UI, 0.9e-9)


def test_garbled_waveform_fails():
    time, clk0b, clk180b = clock_pair(0.0, 0.0)
    clk180b[time > 0.2e-9] = np.nan
    with pytest.raises(measure.MeasurementError):
        clock_mismatch.phase_skew(time, clk0b, clk180b, VDD, UI, 0.3e-9)


def test_late_phase_at_twice_the_rate_fails():
    time = np.arange(0.0, 0.8e-9, STEP)
    clk0b = trapezoid(time, 50e-12, 50e-12 + UI)
    fast = VDD * (np.sin(2 * np.pi * time / (UI / 2)) > 0)
    with pytest.raises(measure.MeasurementError):
        clock_mismatch.phase_skew(time, clk0b, fast, VDD, UI, 0.3e-9)


# ---------------------------------------------------------------------------
# Figures over the seeds
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_rms_in_both_orders(order):
    rise = np.array([0.2, -1.1, 0.5])[::order]
    fall = np.array([0.3, 0.4, -0.6])[::order]
    figures = clock_mismatch.skew_figures(rise, fall)
    assert figures["clock_skew_rise_worst_ps"] == pytest.approx(1.1)
    assert figures["clock_skew_fall_worst_ps"] == pytest.approx(0.6)
    assert figures["clock_skew_worst_ps"] == pytest.approx(1.1)
    assert figures["clock_skew_rise_rms_ps"] == pytest.approx(np.sqrt(1.5 / 3))
    assert figures["clock_skew_fall_rms_ps"] == pytest.approx(np.sqrt(0.61 / 3))
    assert figures["clock_skew_rms_ps"] == pytest.approx(np.sqrt(1.5 / 3))


def test_worst_taken_on_the_falling_edge():
    figures = clock_mismatch.skew_figures(np.array([0.1, -0.2]), np.array([-0.9, 0.3]))
    assert figures["clock_skew_worst_ps"] == pytest.approx(0.9)


@pytest.mark.parametrize("rise, fall", [([], []), ([0.1, np.nan], [0.1, 0.2]),
                                        ([0.1, 0.2], [0.1])])
def test_missing_skews_fail(rise, fall):
    with pytest.raises(measure.MeasurementError):
        clock_mismatch.skew_figures(np.array(rise), np.array(fall))


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def test_every_buffer_device_gets_a_value_and_the_loads_none():
    netlist = spice.netlist_text(clock_mismatch.BENCH_CELLS)
    text, count = clock_mismatch.mismatch.annotate(netlist, 3, clock_mismatch.MISMATCH_CELLS)
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert count == 8
    assert len(devices) == 8
    assert all("delvtrand=" in line for line in devices)
    assert ".subckt clock_buffer_s3 " in text
    assert "divider" not in text and "slicer" not in text


def test_phase_loads():
    assert clock_mismatch.phase_load_ff("p0") == pytest.approx(3.6)
    assert clock_mismatch.phase_load_ff("p180") == pytest.approx(3.6)
    assert clock_mismatch.phase_load_ff("p90") == pytest.approx(0.72)
    assert clock_mismatch.phase_load_ff("p315") == pytest.approx(0.72)
    with pytest.raises(ValueError):
        clock_mismatch.phase_load_ff("p1")


def test_divider_copy_has_every_phase():
    lines = clock_mismatch.copy_lines(2, "2", 190.0, 10e-15)
    divider = [line.split() for line in lines if line.startswith("Xdiv")][0]
    assert divider[1:4] == ["clk0b_2", "clk180b_2", "rst_n"]
    assert divider[4:12] == [f"{phase}_2" for phase in clock_mismatch.PHASES]
    assert divider[-1] == "divider"
    loads = [line for line in lines if line.startswith("Clp")]
    assert len(loads) == 8


def test_copies_use_their_own_seed():
    lines = (clock_mismatch.copy_lines(4, "4", 190.0, 10e-15)
             + clock_mismatch.copy_lines(16, "nominal", 190.0, 10e-15))
    buffers = [line.split()[-1] for line in lines if line.startswith("Xbuf")]
    assert buffers == ["clock_buffer_s4", "clock_buffer"]
    slicers = [line for line in lines if line.startswith("Xsl_4_")]
    assert [line.split()[5] for line in slicers] == ["clk0b_4"] * 3 + ["clk180b_4"] * 3


def test_six_slicers_share_the_gain_stage_network():
    lines = clock_mismatch.copy_lines(2, "2", 187.25, 9.8e-15)
    sources = {line.split()[0]: line.split()[1:] for line in lines if line[:2] in ("Ri", "Ci")}
    assert sources["Rip_2"] == ["sp", "inp_2", "187.2"]
    assert sources["Rin_2"] == ["sn", "inn_2", "187.2"]
    assert float(sources["Cip_2"][2]) == pytest.approx(9.8e-15)
    slicers = [line.split() for line in lines if line.startswith("Xsl_2_")]
    assert len(slicers) == 6
    assert all(fields[1:3] == ["inp_2", "inn_2"] for fields in slicers)
