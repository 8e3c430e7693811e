# ---------------------------------------------------------------------------
# lane_mismatch.py    whole lane with every transistor mismatched
# ---------------------------------------------------------------------------

import sys

import numpy as np

from cowlrx import bench, cell_copies, lane, measure, spice, training
from cowlrx.blocks import (CHECKED, FILL, MAP_CYCLES, MAP_SPAN, ROOT, START, UI,
                           dac_code_nodes, supplies)

SEED = 1
DELVT_SIGMA_V = 0.010            # threshold-voltage spread of one device
SLICERS = 6

# one code a slicer near where it works, beside its offset at code zero
MAP_CODES = (-56, -24, 56, -56, 24, 56)
OFFSET_SPAN = 0.24               # covers 4.6 sigma of the mismatch bench's offsets
GAIN_SPREAD = 0.4                # threshold gain of 0.6 to 1.4 a slicer
FINE_MARGIN = 0.012
DAC_ZERO_AGREEMENT = 0.5e-3      # copy 0's zero here against the DAC map run
DAC_ZERO_LIMIT = 0.02            # beyond it a DAC copy sits at a false operating point

TRIM_MODES = ("trained", "zero")


# ---------------------------------------------------------------------------
# Threshold ramps and maps of the slicers
# ---------------------------------------------------------------------------

def coarse_segments(references, zeros):
    """Wide ramps about each slicer's offset and mapped code, gain and offset unknown."""
    segments = []
    for slicer in range(SLICERS):
        segments.append((slicer, zeros[slicer], zeros[slicer], OFFSET_SPAN))
    for slicer in range(SLICERS):
        span = 2 * GAIN_SPREAD * abs(references[slicer] - zeros[slicer]) + OFFSET_SPAN
        segments.append((slicer, references[slicer], references[slicer], span))
    return segments


def fine_segments(coarse, found, cycles):
    """Narrow ramps about the thresholds of a coarse pass."""
    segments = []
    for (slicer, reference, _, span), threshold in zip(coarse, found):
        step = span / cycles
        segments.append((slicer, reference, threshold, max(MAP_SPAN, 2 * step + FINE_MARGIN)))
    return segments


def slicer_gains(references, zeros, offsets, thresholds):
    """Each slicer's threshold gain, from its offset and one mapped code."""
    rise = np.asarray(references, dtype=float) - np.asarray(zeros, dtype=float)
    if np.any(np.abs(rise) < 1e-3):
        raise measure.MeasurementError("a mapped code lies on its slicer's own zero")
    gains = (np.asarray(thresholds, dtype=float) - np.asarray(offsets, dtype=float)) / rise
    if np.any(gains <= 0):
        raise measure.MeasurementError("a slicer's threshold falls as its code rises")
    return gains


def slicer_maps(gains, dac_threshold, dac_trim):
    """Threshold and trim maps of each slicer, zero at code zero, in volts.

    Each slicer's offset stands apart, so no offset skews the maps. Left
    out: the gain mismatch of each slicer's own DAC (every slicer takes DAC
    copy 0's bit weights), the curvature of each slicer's threshold against
    its reference, and the trim's interaction with the threshold code.
    """
    steps = np.asarray(dac_threshold, dtype=float) - dac_threshold[128]
    thr = np.array([gain * steps for gain in gains])
    trim = np.array([gain * np.asarray(dac_trim, dtype=float) for gain in gains])
    return thr, trim


# ---------------------------------------------------------------------------
# Margins in the lane
# ---------------------------------------------------------------------------

def threshold_margin(values_mv, levels, threshold_mv, eye):
    """Least distance of a slicer's samples from its threshold, negative for a wrong decision.

    The slicer of an eye must decide 1 for every level above the eye and 0
    for every level at or below it.
    """
    values_mv = np.asarray(values_mv, dtype=float)
    levels = np.asarray(levels)
    above = values_mv[levels > eye]
    below = values_mv[levels <= eye]
    if len(above) == 0 or len(below) == 0:
        raise measure.MeasurementError(f"eye {eye} has no sample on one side")
    return float(min(above.min() - threshold_mv, threshold_mv - below.max()))


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

class MismatchLane(lane.Lane):
    """The lane and every block run of it on one seed's mismatched transistors."""

    def __init__(self, folder, corner="tt", vdd_far=None, trims="trained"):
        super().__init__(folder, corner, vdd_far)
        if trims not in TRIM_MODES:
            raise ValueError(f"trims {trims}: one of {', '.join(TRIM_MODES)}")
        self.trims = trims
        self.copies = None

    def make_copies(self, seed=SEED, sigma_v=DELVT_SIGMA_V):
        self.copies = cell_copies.copy_slice(self.setup.netlist.read_text(),
                                             (ROOT / "circuits" / "rx_slice.sp").read_text(),
                                             seed, sigma_v)
        path = self.folder / "mismatch_cells.spice"
        path.write_text(self.copies.text)
        self.extra_includes.append(path)
        self.figures["mismatch_seed"] = seed
        self.figures["mismatch_sigma_mv"] = sigma_v * 1e3
        self.figures["mismatch_devices"] = sum(len(values) for values in self.copies.delvt.values())
        self.figures["trims_zeroed"] = int(self.trims == "zero")

    def cell(self, name, index=0):
        if self.copies is None:
            raise cell_copies.CopyError("the mismatched copies are not made yet")
        try:
            return self.copies.names[(name, index)]
        except KeyError:
            raise cell_copies.CopyError(f"no copy of {name} instance {index}") from None

    # -----------------------------------------------------------------------
    # Each slicer's offset
    # -----------------------------------------------------------------------

    def dac_zeros(self):
        """Output of each slicer's DAC copy at code zero, its slicer as load."""
        lines = [supplies(), f"Vcm      cmx  0  {self.cm:.5f}"]
        code_zero = " ".join(dac_code_nodes(0, 0))
        for slicer in range(SLICERS):
            lines += [f"Xdac{slicer}  {code_zero} rp{slicer} rn{slicer} vdd 0  "
                      f"{self.cell('slicer_dac', slicer)}",
                      f"Xsl{slicer}   cmx cmx rp{slicer} rn{slicer} lo q{slicer} qb{slicer} vdd 0 "
                      f"{self.cell('slicer', slicer)}"]
        lines += [".control", "op"]
        for slicer in range(SLICERS):
            lines += [f"let zero{slicer} = v(rp{slicer}) - v(rn{slicer})",
                      f'echo "zero{slicer} = $&zero{slicer}"']
        lines.append(".endc")
        log = spice.run_ngspice(self.deck("\n".join(lines), "DAC copies at code zero", channels=()),
                                self.folder / "dac_zeros", "dac_zeros")
        found = spice.required_figures(log, "dac_zeros")
        zeros = []
        for slicer in range(SLICERS):
            values = found.get(f"zero{slicer}", [])
            if len(values) != 1:
                raise measure.MeasurementError(f"dac_zeros: zero{slicer} printed {len(values)} times")
            zeros.append(values[0])
        zeros = np.array(zeros)
        if abs(zeros[0] - self.dac_threshold[128]) > DAC_ZERO_AGREEMENT:
            raise measure.MeasurementError(
                f"DAC copy 0 gives {zeros[0] * 1e3:.3f} mV at code zero here and "
                f"{self.dac_threshold[128] * 1e3:.3f} mV in the DAC map run")
        if np.any(np.abs(zeros - self.dac_threshold[128]) > DAC_ZERO_LIMIT):
            raise measure.MeasurementError(f"a DAC copy's zero lies far from copy 0's: "
                                           f"{np.round(zeros * 1e3, 2)} mV")
        self.dac_zero = zeros
        for slicer in range(SLICERS):
            self.figures[f"slicer{slicer}_dac_zero_mv"] = zeros[slicer] * 1e3
        return zeros

    def clocks(self, centre=0.0):
        """Coarse thresholds first, so the aperture's input steps straddle slicer 0's."""
        zeros = self.dac_zeros()
        self.map_references = self.dac_threshold[np.array(MAP_CODES) + 128]
        self.coarse = coarse_segments(self.map_references, zeros)
        # the aperture is not known yet, and at the ramps' rate its few
        # picoseconds move no threshold by more than the fine pass's margin
        self.coarse_thresholds = self.threshold_ramps("threshold_coarse", self.coarse,
                                                      MAP_CYCLES, 0.0)
        self.figures["aperture_step_centre_mv"] = self.coarse_thresholds[0] * 1e3
        return super().clocks(centre=self.coarse_thresholds[0])

    def threshold_map(self):
        """Each slicer's offset and gain; the shared map is slicer 0's."""
        segments = fine_segments(self.coarse, self.coarse_thresholds, MAP_CYCLES)
        found = self.threshold_ramps("threshold_fine", segments, MAP_CYCLES, self.aperture)
        self.offsets = found[:SLICERS]
        gains = slicer_gains(self.map_references, self.dac_zero, self.offsets, found[SLICERS:])
        self.thr_maps, self.trim_maps = slicer_maps(gains, self.dac_threshold, self.dac_trim)
        for slicer in range(SLICERS):
            self.figures[f"slicer{slicer}_offset_mv"] = self.offsets[slicer] * 1e3
            self.figures[f"slicer{slicer}_threshold_gain"] = gains[slicer]
        self.figures["slicer_offset_max_mv"] = float(np.max(np.abs(self.offsets))) * 1e3
        return (self.thr_maps[0] + self.offsets[0]) * 1e3, self.trim_maps[0] * 1e3

    # -----------------------------------------------------------------------
    # Training and lane
    # -----------------------------------------------------------------------

    def scenario(self, params):
        case = training.scenario(self.model, params, "nominal", self.centre_ps,
                                 rc_flip_ns=params.rc_flip_ns,
                                 slicer_offset_mv=self.offsets * 1e3,
                                 cal_input_mv=self.cal_input_mv)
        case["thr_map_mv"] = [[float(value) for value in row] for row in self.thr_maps * 1e3]
        case["trim_map_mv"] = [[float(value) for value in row] for row in self.trim_maps * 1e3]
        return case

    def offset_after_trim_mv(self, params, slicer):
        return float((self.offsets[slicer] + self.trim_maps[slicer][self.trim[slicer] + 32]
                      - self.trim_maps[slicer][32]) * 1e3)

    def threshold_mv(self, params, slicer):
        return float(self.thr_maps[slicer][self.thr[slicer] + 128] * 1e3
                     + self.trim_maps[slicer][self.trim[slicer] + 32] * 1e3
                     + self.offsets[slicer] * 1e3)

    def lane(self):
        if self.trims == "zero":
            self.trim = [0] * SLICERS
        for slicer in range(SLICERS):
            self.figures[f"slicer{slicer}_lane_threshold_mv"] = self.threshold_mv(None, slicer)
        super().lane()

    def evaluate(self, waves):
        """The lane's figures, and each slicer's margin on its own phase's samples.

        The margin sets the slicer's threshold from the block runs (offset
        and map at the codes in force) against the lane's slicer-input
        samples, since a decision that is right by a few mV counts the same
        as one right by a hundred in symbol_errors.
        """
        super().evaluate(waves)
        time = waves["time"]
        half = self.setup.vdd / 2
        signal_mv = (waves["slice_p"] - waves["slice_n"]) * 1e3
        margins = []
        for group, clock in enumerate(("clk0b", "clk180b")):
            instants = measure.crossings(time, waves[clock], half) + self.aperture
            index = np.round((instants - START - self.centre_ps * 1e-12) / UI).astype(int)
            keep = (index >= FILL) & (index < FILL + CHECKED)
            values = measure.sample(time, signal_mv, instants[keep])
            levels = self.levels[index[keep]]
            for eye in range(3):
                slicer = 3 * group + eye
                margin = threshold_margin(values, levels,
                                          self.figures[f"slicer{slicer}_lane_threshold_mv"], eye)
                self.figures[f"slicer{slicer}_margin_mv"] = margin
                margins.append(margin)
        self.figures["slicer_margin_min_mv"] = min(margins)


def run(runs):
    runs.make_copies()
    lane.run(runs)


def main(argv=None):
    options = [("--trims", {"choices": TRIM_MODES, "default": "trained",
                            "help": "trims of the lane run: as trained, or all zero"})]
    return bench.main("lane_mismatch", run, argv, runs_class=MismatchLane, options=options)


if __name__ == "__main__":
    sys.exit(main())
