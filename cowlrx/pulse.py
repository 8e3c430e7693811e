# ---------------------------------------------------------------------------
# pulse.py    pulse response and third-order kernels of the front end
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from cowlrx.compression import fit as fit_compression
from cowlrx.params import ModelError

SPAN_UI = 30                     # cursors after the driver edge, tail near 1 mV at 20 UI
LATENCY_UI = 1                   # channel and front end take over one UI
LATENCY_SHARE = 0.05             # largest response at the end of the latency, of the peak
PHASE_STEP_PS = 1.0

# third-order kernels over the main lobe and its undershoot, 125 to 375 ps
KERNEL_FIRST_UI = 2
KERNEL_LAST_UI = 5


def amplitudes(levels):
    """Symbol amplitude of each level: -1, -1/3, +1/3, +1."""
    return (2.0 * np.asarray(levels, dtype=float) - 3.0) / 3.0


@dataclass(frozen=True)
class Pulse:
    """Slicer response to the symbols, in linear slicer millivolts.

    Symbol j of amplitude a_j, sent after a_(j-1), adds
    a_j p(t) + a_j^3 c(t) + a_j^2 a_(j-1) q(t) at t after its driver edge.
    p is the pulse response, c the cube kernel and q the pair kernel. The
    fitted offset dc_mv is kept per sampling phase (phase_ps, within one UI).
    linear_peak_mv is the largest linear response that the fit saw, to be
    held against the range of the transfer points.
    """

    ui_ps: float
    delay_ps: np.ndarray
    p_mv: np.ndarray
    phase_ps: np.ndarray
    dc_mv: np.ndarray
    cube_mv: np.ndarray
    pair_mv: np.ndarray
    residual_mv_rms: float = 0.0
    linear_peak_mv: float = 0.0
    unknowns: int = 0

    @classmethod
    def from_samples(cls, ui_ps, delay_ps, p_mv, dc_mv=0.0, cube_mv=None, pair_mv=None):
        p_mv = np.asarray(p_mv, dtype=float)
        zero = np.zeros_like(p_mv)
        return cls(ui_ps=float(ui_ps), delay_ps=np.asarray(delay_ps, dtype=float), p_mv=p_mv,
                   phase_ps=np.array([0.0]), dc_mv=np.array([float(dc_mv)]),
                   cube_mv=zero if cube_mv is None else np.asarray(cube_mv, dtype=float),
                   pair_mv=zero if pair_mv is None else np.asarray(pair_mv, dtype=float))

    @property
    def end_ps(self):
        return float(self.delay_ps[-1])

    def _sample(self, table, delay_ps):
        return np.interp(delay_ps, self.delay_ps, table, left=0.0, right=0.0)

    def at(self, delay_ps):
        """p at each delay, zero before the edge and after the fitted span."""
        return self._sample(self.p_mv, delay_ps)

    def cube_at(self, delay_ps):
        return self._sample(self.cube_mv, delay_ps)

    def pair_at(self, delay_ps):
        return self._sample(self.pair_mv, delay_ps)

    def dc_at(self, delay_ps):
        phase = np.mod(delay_ps, self.ui_ps)
        if len(self.phase_ps) == 1:
            return np.full(np.shape(phase), self.dc_mv[0])
        return np.interp(phase, self.phase_ps, self.dc_mv, period=self.ui_ps)


# ---------------------------------------------------------------------------
# Fit from the PRBS run
# ---------------------------------------------------------------------------

def shifted(sent, symbols, offsets):
    """Amplitude of the symbol offsets before each one, zero before the first."""
    history = symbols[:, None] - offsets[None, :]
    return np.where(history >= 0, sent[np.maximum(history, 0)], 0.0)


def design_matrix(sent, symbols, span_ui):
    """Offset, pulse cursors, then cube and pair kernel cursors, one row a symbol."""
    linear = shifted(sent, symbols, np.arange(LATENCY_UI, span_ui))
    kernel = np.arange(KERNEL_FIRST_UI, KERNEL_LAST_UI + 1)
    newer = shifted(sent, symbols, kernel)
    older = shifted(sent, symbols, kernel + 1)
    return np.column_stack([np.ones(len(symbols)), linear, newer ** 3, newer ** 2 * older])


def fit_pulse(params, span_ui=SPAN_UI, compression=None, step_ps=PHASE_STEP_PS):
    """Least-squares pulse and kernels from the full-swing PAM4 waveform.

    At each phase, x_n = f^-1(y(start + n UI + phase)) = dc + sum over k of
    a_(n-k) p_k + a_(n-k)^3 c_k + a_(n-k)^2 a_(n-k-1) q_k over the analysed
    window. Symbols before the first are zero, as the driver idles at zero
    differential.
    """
    run = params.prbs
    ui = params.ui_ps
    if span_ui <= KERNEL_LAST_UI + 1:
        raise ModelError(f"span of {span_ui} UI does not cover the kernels to "
                         f"{KERNEL_LAST_UI + 1} UI")
    compression = compression or fit_compression(params.transfer)
    phases = np.arange(0.0, ui, step_ps)
    symbols = np.arange(run.fill, run.fill + run.count)
    design = design_matrix(amplitudes(run.levels), symbols, span_ui)

    # linear response at every symbol and phase
    instants = run.start_ps + symbols[:, None] * ui + phases[None, :]
    if instants.min() < run.time_ps[0] or instants.max() > run.time_ps[-1]:
        raise ModelError(f"analysed window runs from {instants.min():.1f} to "
                         f"{instants.max():.1f} ps, waveform from {run.time_ps[0]:.1f} "
                         f"to {run.time_ps[-1]:.1f} ps")
    linear = compression.invert(np.interp(instants, run.time_ps, run.slicer_mv))

    solution, _, rank, _ = np.linalg.lstsq(design, linear, rcond=None)
    if rank < design.shape[1]:
        raise ModelError(f"pattern of {run.count} symbols fixes only {rank} of "
                         f"{design.shape[1]} unknowns")
    residual = linear - design @ solution

    # tables by offset and phase, zero where nothing was fitted
    kernels = KERNEL_LAST_UI + 1 - KERNEL_FIRST_UI
    p_table = np.zeros((span_ui, len(phases)))
    cube_table = np.zeros_like(p_table)
    pair_table = np.zeros_like(p_table)
    p_table[LATENCY_UI:] = solution[1:span_ui + 1 - LATENCY_UI]
    cube_table[KERNEL_FIRST_UI:KERNEL_LAST_UI + 1] = solution[-2 * kernels:-kernels]
    pair_table[KERNEL_FIRST_UI:KERNEL_LAST_UI + 1] = solution[-kernels:]
    pulse = Pulse(ui_ps=ui,
                  delay_ps=(np.arange(span_ui)[:, None] * ui + phases[None, :]).ravel(),
                  p_mv=p_table.ravel(), phase_ps=phases, dc_mv=solution[0],
                  cube_mv=cube_table.ravel(), pair_mv=pair_table.ravel(),
                  residual_mv_rms=float(np.sqrt(np.mean(residual ** 2))),
                  linear_peak_mv=float(np.abs(linear).max()), unknowns=design.shape[1])
    check_shape(pulse)
    return pulse


def check_shape(pulse):
    """The response must start after the latency and peak inside the kernels' reach."""
    peak = int(np.argmax(np.abs(pulse.p_mv)))
    first = pulse.at(LATENCY_UI * pulse.ui_ps)
    if abs(first) > LATENCY_SHARE * abs(pulse.p_mv[peak]):
        raise ModelError(f"pulse is {first:.3g} mV at {LATENCY_UI} UI, "
                         f"the response starts within the latency")
    if not KERNEL_FIRST_UI * pulse.ui_ps <= pulse.delay_ps[peak] < KERNEL_LAST_UI * pulse.ui_ps:
        raise ModelError(f"pulse peaks at {pulse.delay_ps[peak]:.1f} ps, outside the kernels")


# ---------------------------------------------------------------------------
# Cursors
# ---------------------------------------------------------------------------

def cursor_table(pulse, delays_ps):
    """Offsets k and p at delay + k UI for each delay, one row a delay.

    Negative k are precursors, the symbols sent after the one sampled.
    """
    delays = np.atleast_1d(np.asarray(delays_ps, dtype=float))
    reach = int(np.ceil(pulse.end_ps / pulse.ui_ps)) + 1
    offsets = np.arange(-reach, reach + 1)
    return offsets, pulse.at(delays[:, None] + offsets[None, :] * pulse.ui_ps)


def kernel_tables(pulse, delays_ps):
    """Offsets, and p, c and q at delay + k UI for each delay, one row a delay."""
    offsets, p_table = cursor_table(pulse, delays_ps)
    delays = np.atleast_1d(np.asarray(delays_ps, dtype=float))
    times = delays[:, None] + offsets[None, :] * pulse.ui_ps
    return offsets, p_table, pulse.cube_at(times), pulse.pair_at(times)


def cursors(pulse, delay_ps):
    """Offsets and p of every cursor whose sample lies on the fitted span."""
    offsets, table = cursor_table(pulse, delay_ps)
    times = delay_ps + offsets * pulse.ui_ps
    keep = (times >= pulse.delay_ps[0]) & (times <= pulse.end_ps)
    return offsets[keep], table[0, keep]


def main_cursor(pulse, delay_ps):
    return float(pulse.at(delay_ps))


def dc_level(pulse, delay_ps):
    """Settled linear response to a constant unit amplitude: the sum of all samples of p."""
    return float(cursor_table(pulse, delay_ps)[1].sum())


def h0_share(pulse, delay_ps):
    return main_cursor(pulse, delay_ps) / _positive_dc_level(pulse, delay_ps)


def isi_share(pulse, delay_ps):
    """Sum of |p| of every other sample, as a share of the DC level."""
    offsets, table = cursor_table(pulse, delay_ps)
    others = np.abs(table[0, offsets != 0]).sum()
    return float(others) / _positive_dc_level(pulse, delay_ps)


def _positive_dc_level(pulse, delay_ps):
    level = dc_level(pulse, delay_ps)
    if level <= 0:
        raise ModelError(f"pulse sums to {level:.3g} mV at {delay_ps:g} ps")
    return level
