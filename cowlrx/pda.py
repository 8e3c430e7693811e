# ---------------------------------------------------------------------------
# pda.py    peak-distortion eye of the PAM4 lane
# ---------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass

import numpy as np
from scipy.special import log_ndtr

from cowlrx import measure
from cowlrx.budget import Budget, from_params as budget_from_params
from cowlrx.compression import Compression, fit as fit_compression
from cowlrx.params import ModelError, ModelParams
from cowlrx.pulse import (SPAN_UI, Pulse, amplitudes, cursors, fit_pulse, h0_share,
                          isi_share, kernel_tables)

LEVEL_AMPLITUDES = amplitudes(np.arange(4))
EYES = 3
SCAN_STEP_PS = 0.5
FLAT_MV = 0.01                   # eye centre plateau
SLOPE_STEP_PS = 0.5              # central difference of the eye edges


@dataclass(frozen=True)
class Model:
    pulse: Pulse
    compression: Compression
    budget: Budget

    @property
    def ui_ps(self):
        return self.pulse.ui_ps


def build(params, span_ui=SPAN_UI):
    compression = fit_compression(params.transfer)
    pulse = fit_pulse(params, span_ui, compression)
    return Model(pulse=pulse, compression=compression, budget=budget_from_params(params))


# ---------------------------------------------------------------------------
# Worst-case eye
# ---------------------------------------------------------------------------

def extreme_responses(model, delays_ps, sign):
    """Greatest (sign 1) or least (sign -1) linear response of each level, shape (delays, 4).

    The pair kernel ties each symbol to the one sent before it, so the worst
    pattern is found by dynamic programming along the symbols, latest sent
    first, with the sampled one held at its level. Without kernels this is
    the main cursor plus or minus the sum of |p| of the others.
    """
    offsets, p_table, cube_table, pair_table = kernel_tables(model.pulse, delays_ps)
    a = LEVEL_AMPLITUDES
    own = sign * (p_table[..., None] * a + cube_table[..., None] * a ** 3)
    tie = sign * pair_table[..., None, None] * np.outer(a ** 2, a)
    hold = np.where(np.eye(len(a), dtype=bool), 0.0, -np.inf)[:, None, :]
    sampled = int(np.flatnonzero(offsets == 0)[0])

    # one chain for each level of the sampled symbol
    value = np.repeat(own[None, :, 0, :], len(a), axis=0)
    for index in range(1, len(offsets)):
        if index - 1 == sampled:
            value = value + hold
        step = value[..., :, None] + tie[None, :, index - 1]
        value = own[None, :, index, :] + step.max(axis=-2)
    return sign * value.max(axis=-1).T


def eye_edges(model, delays_ps):
    """Upper-worst slicer voltage of level i and lower-worst of level i + 1, per eye.

    Both have shape (delays, 3). The edges go through f, which is monotonic,
    so the worst linear response stays the worst at the slicer.
    """
    delays = np.atleast_1d(np.asarray(delays_ps, dtype=float))
    dc = model.pulse.dc_at(delays)[:, None]
    lower = model.compression.apply(dc + extreme_responses(model, delays, 1.0)[:, :EYES])
    upper = model.compression.apply(dc + extreme_responses(model, delays, -1.0)[:, 1:])
    return lower, upper


def eye_heights(model, delay_ps):
    """Noise-free worst-case height of each eye at one delay, mV."""
    lower, upper = eye_edges(model, [delay_ps])
    return (upper - lower)[0]


def scan(model, delays_ps=None):
    """Noise-free heights, shape (delays, 3), over the pulse's span by default."""
    if delays_ps is None:
        delays_ps = np.arange(0.0, model.pulse.end_ps, SCAN_STEP_PS)
    delays = np.asarray(delays_ps, dtype=float)
    lower, upper = eye_edges(model, delays)
    return delays, upper - lower


def budgeted(heights_mv, budget):
    return np.asarray(heights_mv) - budget.voltage_mv


# ---------------------------------------------------------------------------
# Eye centre and width
# ---------------------------------------------------------------------------

def eye_centre(delays_ps, heights_mv, budget):
    """Delay of the largest smallest budgeted eye, the middle of its plateau."""
    smallest = budgeted(heights_mv, budget).min(axis=1)
    peak = int(np.argmax(smallest))
    flat = smallest >= smallest[peak] - FLAT_MV
    low, high = peak, peak
    while low > 0 and flat[low - 1]:
        low -= 1
    while high < len(flat) - 1 and flat[high + 1]:
        high += 1
    return float(delays_ps[low] + delays_ps[high]) / 2.0


def open_span(delays_ps, margin_mv, centre_ps):
    """Delays round the centre where the margin is positive, ends interpolated."""
    index = int(np.argmin(np.abs(delays_ps - centre_ps)))
    if margin_mv[index] <= 0:
        return 0.0
    low, high = index, index
    while low > 0 and margin_mv[low - 1] > 0:
        low -= 1
    while high < len(margin_mv) - 1 and margin_mv[high + 1] > 0:
        high += 1
    if low == 0 or high == len(margin_mv) - 1:
        raise ModelError("eye stays open to the end of the scan")
    left = np.interp(0.0, [margin_mv[low - 1], margin_mv[low]], delays_ps[low - 1:low + 1])
    right = np.interp(0.0, [margin_mv[high + 1], margin_mv[high]],
                      [delays_ps[high + 1], delays_ps[high]])
    return float(right - left)


def eye_widths(delays_ps, heights_mv, budget, centre_ps, ui_ps):
    """Open span of each budgeted eye less the timing budget, UI, never below zero."""
    margin = budgeted(heights_mv, budget)
    widths = [open_span(delays_ps, margin[:, eye], centre_ps) for eye in range(EYES)]
    return np.maximum(np.array(widths) - budget.timing_ps, 0.0) / ui_ps


# ---------------------------------------------------------------------------
# Error-rate estimate
# ---------------------------------------------------------------------------

def edge_slopes(model, delay_ps):
    """Steeper of each eye's two edges at the delay, mV/ps."""
    delays = [delay_ps - SLOPE_STEP_PS, delay_ps + SLOPE_STEP_PS]
    lower, upper = eye_edges(model, delays)
    rates = np.abs(np.stack([lower[1] - lower[0], upper[1] - upper[0]])) / (2 * SLOPE_STEP_PS)
    return rates.max(axis=0)


def noise_sigma(budget, slopes_mv_per_ps):
    """Voltage noise with the random jitter seen through the edge slope."""
    return np.hypot(budget.noise_mv_rms, slopes_mv_per_ps * budget.random_jitter_ps_rms)


def ber_log10(model, delay_ps):
    """log10 Q(h / 2 / sigma) per eye, the deterministic jitter taken off h.

    The deterministic jitter moves the sample within +-half its span, which
    closes the eye by the edge slope times the span. Static offsets are left
    to the voltage budget.
    """
    slopes = edge_slopes(model, delay_ps)
    sigma = noise_sigma(model.budget, slopes)
    if np.any(sigma <= 0):
        raise ModelError("neither noise nor jitter assumed, no error-rate estimate")
    heights = eye_heights(model, delay_ps) - slopes * model.budget.deterministic_jitter_ps
    return log_ndtr(-heights / 2.0 / sigma) / np.log(10.0)


# ---------------------------------------------------------------------------
# Symbols sent, and comparison with the transistors
# ---------------------------------------------------------------------------

def predict(model, levels, delay_ps, periodic=False):
    """Noise-free slicer-input voltage of each symbol, sampled delay_ps after its edge.

    delay_ps is one delay or one a symbol, as the two clock phases differ.
    Symbols before the first and after the last are zero, as the driver
    idles at zero differential, or the pattern repeats if periodic.
    """
    sent = amplitudes(levels)
    count = len(sent)
    delays = np.broadcast_to(np.asarray(delay_ps, dtype=float), (count,))
    offsets, p_table, cube_table, pair_table = kernel_tables(model.pulse, delays)
    source = np.arange(count)[:, None] - offsets[None, :]
    history = source_amplitudes(sent, source, periodic)
    older = source_amplitudes(sent, source - 1, periodic)
    linear = model.pulse.dc_at(delays) + (history * p_table + history ** 3 * cube_table
                                          + history ** 2 * older * pair_table).sum(axis=1)
    return model.compression.apply(linear)


def source_amplitudes(sent, source, periodic):
    """Amplitude of each source symbol, zero or wrapped outside the pattern."""
    count = len(sent)
    if periodic:
        return sent[np.mod(source, count)]
    inside = (source >= 0) & (source < count)
    return np.where(inside, sent[np.clip(source, 0, count - 1)], 0.0)


def eye_heights_on(values_mv, levels):
    """Lowest of a level less highest of the one below, on given symbols."""
    return measure.eye_heights(values_mv, levels)


def model_error_pct(model_heights_mv, transistor_heights_mv):
    """Worst |model - transistor| / transistor over the three eyes, percent."""
    model_heights = np.asarray(model_heights_mv, dtype=float)
    transistor = np.asarray(transistor_heights_mv, dtype=float)
    if model_heights.shape != (EYES,) or transistor.shape != (EYES,):
        raise ModelError("expected three eye heights from each side")
    if not np.all(np.isfinite(model_heights)) or not np.all(np.isfinite(transistor)):
        raise ModelError("eye height is not finite")
    if np.any(transistor <= 0):
        raise ModelError(f"transistor eye closed ({transistor.min():.3g} mV), no model error")
    return float(np.max(np.abs(model_heights - transistor) / transistor) * 100.0)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def cursor_name(offset):
    if offset < 0:
        return f"cursor_pre{-offset}_mv"
    if offset > 0:
        return f"cursor_post{offset}_mv"
    return "cursor_main_mv"


def summary(params, span_ui=SPAN_UI):
    model = build(params, span_ui)
    budget = model.budget
    delays, heights = scan(model)
    centre = eye_centre(delays, heights, budget)
    at_centre = eye_heights(model, centre)
    widths = eye_widths(delays, heights, budget, centre, model.ui_ps)
    ber = ber_log10(model, centre)

    figures = {
        "h0_share": h0_share(model.pulse, centre),
        "isi_share": isi_share(model.pulse, centre),
    }
    for offset, value in zip(*cursors(model.pulse, centre)):
        figures[cursor_name(int(offset))] = float(value)
    for eye in range(EYES):
        figures[f"eye{eye}_height_mv"] = float(at_centre[eye])
        figures[f"eye{eye}_budgeted_mv"] = float(at_centre[eye] - budget.voltage_mv)
        figures[f"eye{eye}_width_ui"] = float(widths[eye])
        figures[f"eye{eye}_ber_log10"] = float(ber[eye])
    figures.update({
        "eye_height_min_mv": float(at_centre.min()),
        "eye_width_min_ui": float(widths.min()),
        "eye_centre_ps": centre,
        "ber_log10_max": float(ber.max()),
        "noise_mv_rms": budget.noise_mv_rms,
        "random_jitter_ps_rms": budget.random_jitter_ps_rms,
        "deterministic_jitter_ps": budget.deterministic_jitter_ps,
        "voltage_budget_mv": budget.voltage_mv,
        "timing_budget_ps": budget.timing_ps,
        "dc_mv": float(model.pulse.dc_at(centre)),
        "pulse_residual_mv_rms": model.pulse.residual_mv_rms,
        "linear_peak_mv": model.pulse.linear_peak_mv,
        "transfer_peak_mv": float(max(-model.compression.low_mv, model.compression.high_mv)),
        "frontend_gain": model.compression.gain,
    })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="peak-distortion figures of one corner")
    parser.add_argument("params", help="parameter file written by the block runs")
    args = parser.parse_args(argv)
    try:
        figures = summary(ModelParams.from_json(args.params))
    except (ModelError, measure.MeasurementError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
