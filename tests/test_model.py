# ---------------------------------------------------------------------------
# test_model.py    peak-distortion model against hand-worked answers
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from cowlrx import budget, model_bench, pda, prbs
from cowlrx.compression import Compression, fit
from cowlrx.params import ModelError, ModelParams, ParameterError, PrbsRun, Transfer
from cowlrx.pulse import Pulse, dc_level, fit_pulse, h0_share, isi_share, kernel_tables

CASES = Path(__file__).parent / "cases"
UI = 62.5
FILL = 32
COUNT = 127
START_PS = 1000.0
STEP_PS = 0.5


# ---------------------------------------------------------------------------
# Hand-made pulses and data
# ---------------------------------------------------------------------------

def cursor_pulse(dc_mv=0.0):
    """Cursors 0, 0.1, 0.8, 0.1 of a 300 mV DC level, the main one at 165 ps."""
    delays = 40.0 + UI * np.arange(5)
    return Pulse.from_samples(UI, delays, [0.0, 30.0, 240.0, 30.0, 0.0], dc_mv)


def triangle_pulse(peak_mv=300.0, peak_ps=100.0):
    """Triangle one UI either side of its peak, on a 0.5 ps grid."""
    delays = np.arange(0.0, 14 * UI, STEP_PS)
    shape = np.clip(1 - np.abs(delays - peak_ps) / UI, 0, 1)
    return Pulse.from_samples(UI, delays, peak_mv * shape)


def model_of(pulse, compression=None, terms=budget.ZERO):
    return pda.Model(pulse=pulse, compression=compression or Compression.identity(), budget=terms)


def known_pulse(delay_ps, start_ps=70.0):
    """Equalised main lobe and a small undershoot, zero 440 ps after its start."""
    t = np.asarray(delay_ps, dtype=float) - start_ps
    main = np.where((t > 0) & (t < 140), 300.0 * np.sin(np.pi * t / 140) ** 2, 0.0)
    tail = np.where((t > 140) & (t < 440), -10.0 * np.sin(np.pi * (t - 140) / 300) ** 2, 0.0)
    return main + tail


def window(delay_ps):
    """Half-sine bump over the kernels' reach, 125 to 375 ps."""
    t = (np.asarray(delay_ps, dtype=float) - 125.0) / 250.0
    return np.where((t > 0) & (t < 1), np.sin(np.pi * t), 0.0)


def known_cube(delay_ps):
    return -12.0 * window(delay_ps) ** 2


def known_pair(delay_ps):
    return 6.0 * window(delay_ps) * np.cos(np.pi * (np.asarray(delay_ps) - 125.0) / 250.0)


def synthetic_params(square=0.0, cube=0.0, gain=1.2, offset_mv=2.0, dc_mv=1.5,
                     response=known_pulse, cube_kernel=None, pair_kernel=None):
    """PRBS7 run through known kernels and a known cubic of the pad voltage."""
    levels = prbs.pam4_levels(FILL + COUNT + 16)
    time = np.arange(0.0, START_PS + len(levels) * UI + 600.0, STEP_PS)

    # every driver edge falls on the time grid
    sent = (2 * levels - 3) / 3
    before = np.concatenate([[0.0], sent[:-1]])
    at_edges = np.round((START_PS + np.arange(len(levels)) * UI) / STEP_PS).astype(int)
    linear = np.full(len(time), dc_mv)
    grid = np.arange(0.0, 600.0, STEP_PS)
    for kernel, symbols in ((response, sent), (cube_kernel, sent ** 3),
                            (pair_kernel, sent ** 2 * before)):
        if kernel is not None:
            edges = np.zeros(len(time))
            edges[at_edges] = symbols
            linear += np.convolve(edges, kernel(grid))[:len(time)]

    pad = linear / gain
    slicer = offset_mv + gain * pad + square * pad ** 2 + cube * pad ** 3
    transfer_pad = np.linspace(-400.0, 400.0, 41)
    transfer_slicer = (offset_mv + gain * transfer_pad + square * transfer_pad ** 2
                       + cube * transfer_pad ** 3)
    codes_thr = np.arange(-128, 128)
    codes_trim = np.arange(-32, 32)
    return ModelParams(
        corner="tt", vdd_v=0.7, ui_ps=UI,
        prbs=PrbsRun(time_ps=time, slicer_mv=slicer, levels=levels, start_ps=START_PS,
                     fill=FILL, count=COUNT),
        transfer=Transfer(pad_mv=transfer_pad, slicer_mv=transfer_slicer),
        boost_code=3, rc_flip_ns=(100.3, 99.9),
        thr_map_mv=3.5 * codes_thr, trim_map_mv=3.0 * codes_trim,
        insertion_ps=11.0, aperture_ps=3.5, settle_ns=30.0,
        frontend_noise_mv_rms=1.2, slicer_noise_mv_rms=1.6,
        sources={"frontend_noise_mv_rms": "test value",
                 "slicer_noise_mv_rms": "test value"})


# ---------------------------------------------------------------------------
# Peak-distortion eye
# ---------------------------------------------------------------------------

def test_hand_worked_eye():
    pulse = cursor_pulse()
    # levels at +-300 and +-100 mV: each eye (2/3) 240 - 2 (30 + 30) = 40 mV
    assert pda.eye_heights(model_of(pulse), 165.0) == pytest.approx([40, 40, 40], abs=1e-9)
    assert dc_level(pulse, 165.0) == pytest.approx(300.0)
    assert h0_share(pulse, 165.0) == pytest.approx(0.8)
    assert isi_share(pulse, 165.0) == pytest.approx(0.2)
    # d (4 h0 - 3) with d = 200 mV
    assert 200.0 * (4 * 0.8 - 3) == pytest.approx(40.0)


def test_offset_moves_every_edge_alike():
    heights = pda.eye_heights(model_of(cursor_pulse(dc_mv=25.0)), 165.0)
    assert heights == pytest.approx([40, 40, 40], abs=1e-9)


def test_negative_cursor_counts_as_its_magnitude():
    delays = 40.0 + UI * np.arange(5)
    pulse = Pulse.from_samples(UI, delays, [0.0, -30.0, 240.0, 30.0, 0.0])
    assert pda.eye_heights(model_of(pulse), 165.0) == pytest.approx([40, 40, 40], abs=1e-9)
    assert isi_share(pulse, 165.0) == pytest.approx(60.0 / 240.0)


def test_cubic_compression_of_the_edges():
    # f(x) = x - 1e-6 x^3; eye 2 from 140 to 180 mV, eye 1 from -20 to 20 mV
    cubic = Compression(cube_per_mv2=-1e-6, low_mv=-400.0, high_mv=400.0)
    heights = pda.eye_heights(model_of(cursor_pulse(), cubic), 165.0)
    outer = 40.0 - 1e-6 * (180.0 ** 3 - 140.0 ** 3)
    inner = 40.0 - 1e-6 * 2 * 20.0 ** 3
    assert heights == pytest.approx([outer, inner, outer], abs=1e-9)
    assert outer == pytest.approx(36.912)


@pytest.mark.parametrize("square, smallest", [(1e-4, 0), (-1e-4, 2)])
def test_even_term_makes_one_outer_eye_smallest(square, smallest):
    compression = Compression(square_per_mv=square, low_mv=-400.0, high_mv=400.0)
    heights = pda.eye_heights(model_of(cursor_pulse(), compression), 165.0)
    assert int(np.argmin(heights)) == smallest
    assert heights.min() == pytest.approx(40.0 - 1e-4 * (180.0 ** 2 - 140.0 ** 2))


def kernel_pulse(pair_mv):
    """Cursor pulse with a cube kernel of -12 mV and a pair kernel on the main cursor."""
    delays = 40.0 + UI * np.arange(5)
    return Pulse.from_samples(UI, delays, [0.0, 30.0, 240.0, 30.0, 0.0],
                              cube_mv=[0.0, 0.0, -12.0, 0.0, 0.0],
                              pair_mv=[0.0, 0.0, pair_mv, 0.0, 0.0])


# The previous symbol weighs 30 + q a0^2: 30 + q/9 beside an inner level and
# 30 + q beside an outer one. Eye 1 is 40 - 2 q/9 - 2 x 12/27 and eye 0 is
# (2/3) 240 - 12 (1 - 1/27) - 30 - 30 - |30 + q| - |30 + q/9|.
@pytest.mark.parametrize("pair_mv, inner, outer", [(9.0, 38.0 - 8 / 9, 18.0 + 4 / 9),
                                                   (-9.0, 41.0 + 1 / 9, 38.0 + 4 / 9)])
def test_hand_worked_eye_with_kernels(pair_mv, inner, outer):
    heights = pda.eye_heights(model_of(kernel_pulse(pair_mv)), 165.0)
    assert heights == pytest.approx([outer, inner, outer], abs=1e-9)


def all_patterns(count):
    return np.array(np.meshgrid(*[range(4)] * count, indexing="ij")).reshape(count, -1).T


def brute_force_edges(model, delay_ps, count, sampled):
    """Extremes of each level of the sampled symbol over every pattern of count symbols."""
    values = np.array([pda.predict(model, pattern, delay_ps)[sampled]
                       for pattern in all_patterns(count)])
    levels = all_patterns(count)[:, sampled]
    return (np.array([values[levels == level].max() for level in range(4)]),
            np.array([values[levels == level].min() for level in range(4)]))


@pytest.mark.parametrize("seed", [3, 11])
def test_worst_case_matches_every_pattern(seed):
    # random kernels reaching one symbol either side and a pair tying a third back
    generator = np.random.default_rng(seed)
    delays = np.arange(0.0, 5 * UI, UI / 2)
    reach = (delays > 10.0) & (delays < 200.0)
    shape = [generator.uniform(-40, 40, len(delays)) * reach for _ in range(3)]
    pulse = Pulse.from_samples(UI, delays, shape[0], cube_mv=shape[1], pair_mv=shape[2])
    model = model_of(pulse, Compression(cube_per_mv2=-1e-6, low_mv=-400.0, high_mv=400.0))

    # at 100 ps: the symbol after (37.5 ps), the sampled one, the one before
    # (162.5 ps) and, through its pair term, the one before that
    offsets, p_table, cube_table, pair_table = kernel_tables(pulse, [100.0])
    touched = offsets[(p_table[0] != 0) | (cube_table[0] != 0) | (pair_table[0] != 0)]
    assert list(touched) == [-1, 0, 1]
    greatest, least = brute_force_edges(model, 100.0, 4, sampled=2)
    lower, upper = pda.eye_edges(model, [100.0])
    assert lower[0] == pytest.approx(greatest[:3], abs=1e-9)
    assert upper[0] == pytest.approx(least[1:], abs=1e-9)


def test_triangle_width_and_centre():
    model = model_of(triangle_pulse())
    delays, heights = pda.scan(model)
    centre = pda.eye_centre(delays, heights, budget.ZERO)
    assert centre == pytest.approx(100.0)
    # h = 300 (2/3 - 8/3 u) at u UI off the peak, open while u < 1/4
    widths = pda.eye_widths(delays, heights, budget.ZERO, centre, UI)
    assert widths == pytest.approx([0.5, 0.5, 0.5], abs=1e-9)


def test_triangle_width_less_both_budgets():
    model = model_of(triangle_pulse())
    delays, heights = pda.scan(model)
    voltage_only = budget.Budget(trim_offset_mv=20.0, random_jitter_ps_rms=0.0,
                                 duty_cycle_error_ps=0.0, placement_step_ps=0.0,
                                 aperture_spread_ps=0.0)
    # u < 1/4 - 3 x 20 / (8 x 300) = 0.225
    widths = pda.eye_widths(delays, heights, voltage_only, 100.0, UI)
    assert widths == pytest.approx([0.45, 0.45, 0.45], abs=1e-9)
    both = budget.Budget(trim_offset_mv=20.0)
    assert both.timing_ps == pytest.approx(6.3)
    widths = pda.eye_widths(delays, heights, both, 100.0, UI)
    assert widths == pytest.approx([0.45 - 6.3 / UI] * 3, abs=1e-9)


def test_closed_eye_has_no_width():
    model = model_of(triangle_pulse(peak_mv=30.0))
    delays, heights = pda.scan(model)
    wide = budget.Budget(trim_offset_mv=25.0)
    assert pda.eye_widths(delays, heights, wide, 100.0, UI) == pytest.approx([0, 0, 0])


def test_centre_is_the_middle_of_a_flat_top():
    delays = np.array([0.0, 40.0, 66.0, 76.0, 102.0, 14 * UI])
    pulse = Pulse.from_samples(UI, delays, [0.0, 0.0, 300.0, 300.0, 0.0, 0.0])
    scanned, heights = pda.scan(model_of(pulse))
    assert pda.eye_centre(scanned, heights, budget.ZERO) == pytest.approx(71.0)


@pytest.mark.parametrize("small_eye", [0, 2])
def test_centre_follows_the_smallest_eye(small_eye):
    delays = np.arange(0.0, 30.5, 0.5)
    small = 50.0 - np.abs(delays - 10.0)
    large = 80.0 - np.abs(delays - 20.0)
    heights = np.column_stack([large, np.full_like(delays, 100.0), large])
    heights[:, small_eye] = small
    assert pda.eye_centre(delays, heights, budget.ZERO) == pytest.approx(10.0)


# ---------------------------------------------------------------------------
# Error-rate estimate
# ---------------------------------------------------------------------------

def test_edge_slopes_take_the_steeper_edge():
    # 10 ps after the triangle's peak: edges move by (1 - a) A / UI and -(1 + a) A / UI
    slopes = pda.edge_slopes(model_of(triangle_pulse()), 110.0)
    assert slopes == pytest.approx([9.6, 6.4, 9.6], abs=1e-9)


def test_error_rate_on_a_flat_top():
    delays = np.array([0.0, 40.0, 66.0, 76.0, 102.0, 14 * UI])
    pulse = Pulse.from_samples(UI, delays, [0.0, 0.0, 300.0, 300.0, 0.0, 0.0])
    terms = budget.Budget(noise_mv_rms=20.0)
    # no slope, no ISI: h = 200 mV, Q(100 / 20)
    ber = pda.ber_log10(model_of(pulse, terms=terms), 71.0)
    assert ber == pytest.approx([np.log10(norm.sf(5.0))] * 3, abs=1e-9)


def test_error_rate_with_jitter_on_a_slope():
    terms = budget.Budget(noise_mv_rms=3.0)
    ber = pda.ber_log10(model_of(triangle_pulse(), terms=terms), 110.0)
    height = 300.0 * (2 / 3 - 8 / 3 * 10.0 / UI)
    sigma = np.hypot(3.0, 9.6 * 0.2)
    expected = np.log10(norm.sf((height - 9.6 * 3.5) / 2 / sigma))
    assert height == pytest.approx(72.0)
    assert ber[2] == pytest.approx(expected, abs=1e-9)
    assert ber[1] < ber[2]


def test_error_rate_needs_some_noise():
    delays = np.array([0.0, 40.0, 66.0, 76.0, 102.0, 14 * UI])
    pulse = Pulse.from_samples(UI, delays, [0.0, 0.0, 300.0, 300.0, 0.0, 0.0])
    with pytest.raises(ModelError, match="noise"):
        pda.ber_log10(model_of(pulse), 71.0)


# ---------------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------------

def test_linear_transfer_gives_identity():
    pad = np.linspace(-300, 300, 13)
    compression = fit(Transfer(pad_mv=pad, slicer_mv=1.5 * pad))
    assert compression.gain == pytest.approx(1.5)
    x = np.array([-250.0, 0.0, 120.0])
    assert compression.apply(x) == pytest.approx(x, abs=1e-9)
    heights = pda.eye_heights(model_of(cursor_pulse(), compression), 165.0)
    assert heights == pytest.approx([40, 40, 40], abs=1e-9)


def test_cubic_fit_and_its_inverse():
    # slicer = 1 + 2 pad - 1e-6 pad^3, so f(x) = 1 + x - 1.25e-7 x^3 with x = 2 pad
    pad = np.linspace(-300, 300, 25)
    compression = fit(Transfer(pad_mv=pad, slicer_mv=1.0 + 2.0 * pad - 1e-6 * pad ** 3))
    assert compression.gain == pytest.approx(2.0)
    assert compression.offset_mv == pytest.approx(1.0)
    assert compression.cube_per_mv2 == pytest.approx(-1.25e-7)
    assert compression.apply(400.0) == pytest.approx(1.0 + 400.0 - 8.0)
    x = np.linspace(-700.0, 700.0, 57)
    assert compression.invert(compression.apply(x)) == pytest.approx(x, abs=1e-9)
    # past the points, along the end tangent
    slope = 1.0 - 3 * 1.25e-7 * 600.0 ** 2
    assert compression.apply(700.0) == pytest.approx(compression.apply(600.0) + 100.0 * slope)


def test_one_transfer_point_a_level_is_enough():
    pad = np.array([-270.0, -90.0, 90.0, 270.0])
    compression = fit(Transfer(pad_mv=pad, slicer_mv=-3.0 + 1.1 * pad + 2e-4 * pad ** 2
                               - 5e-7 * pad ** 3))
    assert compression.gain == pytest.approx(1.1)
    assert compression.square_per_mv == pytest.approx(2e-4 / 1.1 ** 2)
    assert compression.residual_mv_rms == pytest.approx(0.0, abs=1e-9)


def test_folding_transfer_fails():
    pad = np.linspace(-300, 300, 25)
    with pytest.raises(ModelError, match="monotonic"):
        fit(Transfer(pad_mv=pad, slicer_mv=pad - pad ** 3 / (3 * 100.0 ** 2)))


@pytest.mark.parametrize("pad, slicer", [([0, 1, 2], [0, 1, 2]),
                                         (np.arange(9.0), -np.arange(9.0))])
def test_unusable_transfer_fails(pad, slicer):
    with pytest.raises(ModelError):
        fit(Transfer(pad_mv=pad, slicer_mv=slicer))


# ---------------------------------------------------------------------------
# Pulse fit
# ---------------------------------------------------------------------------

def test_pulse_fit_recovers_known_pulse_through_compression():
    params = synthetic_params(square=2e-5, cube=-4e-7)
    pulse = fit_pulse(params)
    assert len(pulse.phase_ps) == 63
    assert pulse.p_mv == pytest.approx(known_pulse(pulse.delay_ps), abs=1e-6)
    assert pulse.dc_mv == pytest.approx(np.full(63, 1.5), abs=1e-6)
    assert pulse.residual_mv_rms < 1e-6
    assert np.abs(pulse.cube_mv).max() < 1e-6
    assert np.abs(pulse.pair_mv).max() < 1e-6
    # offset, 29 cursors after the first UI, 4 cube and 4 pair cursors
    assert pulse.unknowns == 38


def test_pulse_fit_recovers_known_kernels():
    params = synthetic_params(square=2e-5, cube=-4e-7, cube_kernel=known_cube,
                              pair_kernel=known_pair)
    pulse = fit_pulse(params)
    assert pulse.p_mv == pytest.approx(known_pulse(pulse.delay_ps), abs=1e-6)
    assert pulse.cube_mv == pytest.approx(known_cube(pulse.delay_ps), abs=1e-6)
    assert pulse.pair_mv == pytest.approx(known_pair(pulse.delay_ps), abs=1e-6)
    assert known_cube(250.0) == pytest.approx(-12.0)
    assert known_pair(187.5) == pytest.approx(3.0)
    assert pulse.residual_mv_rms < 1e-6


def test_kernels_predict_the_run_they_came_from():
    params = synthetic_params(cube=-4e-7, cube_kernel=known_cube, pair_kernel=known_pair)
    model = pda.build(params)
    run = params.prbs
    window_symbols = np.arange(run.fill, run.fill + run.count)
    for delay in (150.0, 172.0):
        sampled = np.interp(run.start_ps + window_symbols * UI + delay, run.time_ps,
                            run.slicer_mv)
        predicted = pda.predict(model, run.levels, delay)[window_symbols]
        assert predicted == pytest.approx(sampled, abs=1e-6)


def test_response_within_the_latency_fails():
    params = synthetic_params(response=lambda delay: known_pulse(delay, start_ps=20.0))
    with pytest.raises(ModelError, match="latency"):
        fit_pulse(params)


def test_span_shorter_than_the_kernels_fails():
    with pytest.raises(ModelError, match="span"):
        fit_pulse(synthetic_params(), span_ui=6)


def test_pulse_peaking_past_the_kernels_fails():
    params = synthetic_params(response=lambda delay: known_pulse(delay, start_ps=300.0))
    with pytest.raises(ModelError, match="outside the kernels"):
        fit_pulse(params)


def test_too_few_symbols_for_the_unknowns_fail():
    params = synthetic_params()
    params.prbs.count = 30
    with pytest.raises(ModelError, match="fixes only 30 of 38"):
        fit_pulse(params)


def test_pulse_fit_with_linear_front_end():
    pulse = fit_pulse(synthetic_params(offset_mv=0.0))
    assert pulse.p_mv == pytest.approx(known_pulse(pulse.delay_ps), abs=1e-6)


def test_pulse_fit_needs_the_whole_window():
    params = synthetic_params()
    params.prbs.time_ps = params.prbs.time_ps[:-4000]
    params.prbs.slicer_mv = params.prbs.slicer_mv[:-4000]
    with pytest.raises(ModelError, match="window"):
        fit_pulse(params)


# ---------------------------------------------------------------------------
# Symbols sent and comparison
# ---------------------------------------------------------------------------

def test_predict_by_hand():
    model = model_of(cursor_pulse(dc_mv=5.0))
    # each symbol sees 30 mV of the one before and of the one after
    values = pda.predict(model, [3, 0, 3], 165.0)
    assert values == pytest.approx([215.0, -175.0, 215.0])
    values = pda.predict(model, [3, 0, 3], 165.0, periodic=True)
    assert values == pytest.approx([245.0, -175.0, 245.0])


def test_predict_with_a_delay_for_each_symbol():
    model = model_of(cursor_pulse())
    # one UI later the middle symbol is read at its successor's main cursor
    values = pda.predict(model, [3, 0, 3], [165.0, 227.5, 165.0])
    assert values == pytest.approx([210.0, 210.0, 210.0])


def test_predict_keeps_the_order_of_time():
    # 10 mV from the symbol after, 30 mV from the one before
    delays = 40.0 + UI * np.arange(5)
    pulse = Pulse.from_samples(UI, delays, [0.0, 10.0, 240.0, 30.0, 0.0])
    values = pda.predict(model_of(pulse), [3, 0, 3], 165.0)
    assert values == pytest.approx([230.0, -200.0, 210.0])


def test_predicted_prbs7_reaches_the_worst_case():
    model = model_of(cursor_pulse())
    levels = prbs.pam4_levels(prbs.PERIOD)
    values = pda.predict(model, levels, 165.0, periodic=True)
    assert pda.eye_heights_on(values, levels) == pytest.approx([40, 40, 40], abs=1e-9)


def test_model_error_by_hand():
    assert pda.model_error_pct([120.0, 100.0, 100.0], [100.0, 100.0, 100.0]) == pytest.approx(20.0)
    assert pda.model_error_pct([50.0, 45.0, 60.0], [50.0, 50.0, 50.0]) == pytest.approx(20.0)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_model_error_takes_the_worst_eye(order):
    model_heights = np.array([52.0, 40.0, 33.0])[order]
    transistor = np.array([50.0, 40.0, 30.0])[order]
    assert pda.model_error_pct(model_heights, transistor) == pytest.approx(10.0)


@pytest.mark.parametrize("transistor", [[50.0, 0.0, 50.0], [50.0, 50.0, -3.0]])
def test_closed_transistor_eye_prints_no_error(transistor):
    with pytest.raises(ModelError, match="closed"):
        pda.model_error_pct([50.0, 50.0, 50.0], transistor)


def test_model_error_needs_three_eyes():
    with pytest.raises(ModelError):
        pda.model_error_pct([50.0, 50.0], [50.0, 50.0])


# ---------------------------------------------------------------------------
# Budget
# ---------------------------------------------------------------------------

def test_budget_from_maps_and_noise():
    terms = budget.from_params(synthetic_params())
    assert terms.trim_offset_mv == pytest.approx(1.5)
    assert terms.threshold_step_mv == pytest.approx(1.75)
    assert terms.noise_mv_rms == pytest.approx(2.0)
    assert terms.voltage_mv == pytest.approx(1.5 + 1.75 + 14.0)
    assert terms.timing_ps == pytest.approx(14 * 0.2 + 1.0 + 0.5 + 2.0)


@pytest.mark.parametrize("code", [5, 58])
def test_largest_map_step_is_taken(code):
    trim = 3.0 * np.arange(-32, 32)
    trim[code:] += 2.0
    assert budget.half_step(trim, "trim map") == pytest.approx(2.5)


def test_folding_map_fails():
    thresholds = 3.5 * np.arange(-128, 128)
    thresholds[100] = thresholds[98]
    with pytest.raises(ModelError, match="monotonic"):
        budget.half_step(thresholds, "threshold map")


# ---------------------------------------------------------------------------
# Figures of a corner
# ---------------------------------------------------------------------------

def test_summary_of_a_synthetic_corner():
    figures = pda.summary(synthetic_params(square=2e-5, cube=-4e-7))
    centre = figures["eye_centre_ps"]
    # linear between the fit's 1 ps phases
    assert known_pulse(centre) == pytest.approx(figures["cursor_main_mv"], abs=0.1)
    assert 100.0 < centre < 200.0
    assert figures["eye_height_min_mv"] == min(figures[f"eye{eye}_height_mv"] for eye in range(3))
    assert figures["eye_width_min_ui"] == min(figures[f"eye{eye}_width_ui"] for eye in range(3))
    assert figures["voltage_budget_mv"] == pytest.approx(17.25)
    assert figures["frontend_gain"] == pytest.approx(1.2)
    assert 0.0 < figures["eye_width_min_ui"] < 1.0
    assert figures["ber_log10_max"] < -12
    assert figures["transfer_peak_mv"] == pytest.approx(480.0)
    assert 300.0 < figures["linear_peak_mv"] < 480.0


@pytest.mark.parametrize("square, smallest", [(1e-3, 0), (-1e-3, 2)])
def test_summary_picks_the_smallest_eye(square, smallest):
    figures = pda.summary(synthetic_params(square=square))
    heights = [figures[f"eye{eye}_height_mv"] for eye in range(3)]
    widths = [figures[f"eye{eye}_width_ui"] for eye in range(3)]
    assert int(np.argmin(heights)) == smallest
    assert int(np.argmin(widths)) == smallest
    assert figures["eye_width_min_ui"] == widths[smallest]


# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

def short_params():
    """Valid file with a short waveform, enough to test reading."""
    params = synthetic_params()
    params.prbs.time_ps = params.prbs.time_ps[:400]
    params.prbs.slicer_mv = params.prbs.slicer_mv[:400]
    return params


@pytest.fixture(scope="module")
def parameter_table(tmp_path_factory):
    path = tmp_path_factory.mktemp("params") / "tt.json"
    short_params().to_json(path)
    return json.loads(path.read_text())


def write(tmp_path, table):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(table))
    return path


def test_parameter_file_round_trip(tmp_path):
    params = short_params()
    params.to_json(tmp_path / "tt.json")
    again = ModelParams.from_json(tmp_path / "tt.json")
    assert again.prbs.slicer_mv == pytest.approx(params.prbs.slicer_mv)
    assert list(again.prbs.levels) == list(params.prbs.levels)
    assert again.thr_map_mv == pytest.approx(params.thr_map_mv)
    assert again.sources == params.sources


def test_boost_code_and_flips_round_trip(tmp_path):
    params = short_params()
    params.to_json(tmp_path / "tt.json")
    again = ModelParams.from_json(tmp_path / "tt.json")
    assert (again.boost_code, again.rc_flip_ns) == (3, (100.3, 99.9))


@pytest.mark.parametrize("field, value", [("boost_code", 8), ("boost_code", -1),
                                          ("boost_code", 2.5), ("rc_flip_ns", (100.3,)),
                                          ("rc_flip_ns", (100.3, 0.0))])
def test_boost_code_or_flips_out_of_range_fail(field, value):
    with pytest.raises(ParameterError, match=field):
        ModelParams(**{**vars(short_params()), field: value})


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="no parameter file"):
        ModelParams.from_json(tmp_path / "absent.json")


@pytest.mark.parametrize("case", ["garbled.txt", "empty.txt", "truncated.txt"])
def test_garbled_parameter_file_fails(case):
    with pytest.raises(ParameterError):
        ModelParams.from_json(CASES / case)


def test_nan_in_parameter_file_fails(tmp_path, parameter_table):
    text = json.dumps(parameter_table).replace('"aperture_ps": 3.5', '"aperture_ps": NaN')
    assert "NaN" in text
    path = tmp_path / "nan.json"
    path.write_text(text)
    with pytest.raises(ParameterError, match="NaN"):
        ModelParams.from_json(path)


def test_nan_in_a_map_fails():
    params = short_params()
    thresholds = params.thr_map_mv.copy()
    thresholds[7] = np.nan
    with pytest.raises(ParameterError, match="NaN"):
        ModelParams(**{**vars(params), "thr_map_mv": thresholds})


def put(items, index, value):
    items[index] = value


def mutated(table, change):
    table = json.loads(json.dumps(table))
    change(table)
    return table


BAD_TABLES = {
    "short threshold map": lambda t: t.update(thr_map_mv=t["thr_map_mv"][:-1]),
    "long trim map": lambda t: t.update(trim_map_mv=t["trim_map_mv"] + [0.0]),
    "missing aperture": lambda t: t.pop("aperture_ps"),
    "missing levels": lambda t: t["prbs"].pop("levels"),
    "unknown key": lambda t: t.update(extra=1.0),
    "text for a number": lambda t: t.update(vdd_v="0.7"),
    "flag for a number": lambda t: t.update(ui_ps=True),
    "fractional fill": lambda t: t["prbs"].update(fill=32.0),
    "empty transfer": lambda t: t["transfer"].update(pad_mv=[], slicer_mv=[]),
    "unequal waveform": lambda t: t["prbs"].update(slicer_mv=t["prbs"]["slicer_mv"][:-1]),
    "level out of range": lambda t: put(t["prbs"]["levels"], 3, 4),
    "fractional level": lambda t: put(t["prbs"]["levels"], 3, 1.5),
    "window past the symbols": lambda t: t["prbs"].update(count=10_000),
    "time running back": lambda t: put(t["prbs"]["time_ps"], 5, 0.0),
    "nested map": lambda t: t.update(trim_map_mv=[t["trim_map_mv"]]),
    "noise without a source": lambda t: t["sources"].pop("slicer_noise_mv_rms"),
    "negative noise": lambda t: t.update(frontend_noise_mv_rms=-1.0),
    "list for an object": lambda t: t.update(transfer=[1, 2]),
}


@pytest.mark.parametrize("name", sorted(BAD_TABLES))
def test_bad_parameter_table_fails(tmp_path, parameter_table, name):
    path = write(tmp_path, mutated(parameter_table, BAD_TABLES[name]))
    with pytest.raises(ParameterError):
        ModelParams.from_json(path)


def test_model_command_prints_figures(tmp_path, capsys):
    synthetic_params().to_json(tmp_path / "tt.json")
    assert pda.main([str(tmp_path / "tt.json")]) == 0
    assert "eye_width_min_ui = " in capsys.readouterr().out
    assert pda.main([str(tmp_path / "absent.json")]) == 1



# ---------------------------------------------------------------------------
# Front end at a lower gain
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_frontend_gain_by_hand(order):
    pad = np.array([-300.0, -100.0, 100.0, 300.0])[order]
    slicer = np.array([-560.0, -190.0, 190.0, 580.0])[order]
    assert model_bench.frontend_gain(Transfer(pad_mv=pad, slicer_mv=slicer)) == pytest.approx(1.9)


def test_scaling_halves_a_gain_of_1p9():
    params = synthetic_params(gain=1.9)
    slicer_before = params.prbs.slicer_mv.copy()
    scaled, factor = model_bench.at_frontend_gain(params, 0.95)
    assert factor == pytest.approx(0.5)
    assert model_bench.frontend_gain(scaled.transfer) == pytest.approx(0.95)
    assert np.allclose(scaled.prbs.slicer_mv, 0.5 * slicer_before)
    assert np.array_equal(scaled.thr_map_mv, params.thr_map_mv)
    assert np.array_equal(scaled.trim_map_mv, params.trim_map_mv)
    assert np.array_equal(params.prbs.slicer_mv, slicer_before)


def test_scaled_eyes_shrink_by_the_factor():
    params = synthetic_params(gain=1.2)
    before = pda.summary(params)
    figures = model_bench.low_gain_figures(params, params)
    factor = 0.95 / 1.2
    assert figures["gain095_scale"] == pytest.approx(factor)
    assert figures["gain095_frontend_dc_gain"] == pytest.approx(0.95)
    budget_mv = before["voltage_budget_mv"]
    for eye in range(3):
        expected = factor * before[f"eye{eye}_height_mv"] - budget_mv
        assert figures[f"gain095_eye{eye}_budgeted_mv"] == pytest.approx(expected, abs=0.5)
    assert figures["gain095_eye_budgeted_min_mv"] == min(
        figures[f"gain095_eye{eye}_budgeted_mv"] for eye in range(3))
    assert 0.0 < figures["gain095_eye_width_min_ui"] < before["eye_width_min_ui"]


@pytest.mark.parametrize("pad, slicer", [
    ([100.0, 100.0, 100.0, 100.0], [-300.0, -100.0, 100.0, 300.0]),
    ([-300.0, -100.0, 100.0, 300.0], [300.0, 100.0, -100.0, -300.0]),
    ([-300.0, -100.0, 100.0, 300.0], [-300.0, -100.0, 100.0, np.nan]),
])
def test_unusable_gain_fails(pad, slicer):
    transfer = Transfer(pad_mv=[0.0, 1.0, 2.0, 3.0], slicer_mv=[0.0, 1.0, 2.0, 3.0])
    transfer.pad_mv = np.array(pad)
    transfer.slicer_mv = np.array(slicer)
    with pytest.raises(ModelError):
        model_bench.frontend_gain(transfer)


@pytest.mark.parametrize("gain", [0.0, -0.95, float("nan")])
def test_unusable_target_gain_fails(gain):
    with pytest.raises(ModelError):
        model_bench.at_frontend_gain(synthetic_params(), gain)
