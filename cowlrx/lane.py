# ---------------------------------------------------------------------------
# lane.py    whole lane on the codes the logic trained
# ---------------------------------------------------------------------------

import sys

import numpy as np

from cowlrx import bench, blocks, driver, measure, pda, training
from cowlrx.blocks import (CHECKED, CLOCK_PERIOD, FILL, START, UI, clock_sources, code_bits,
                           supplies)
from cowlrx.params import ModelError
from cowlrx.spice import SUPPLY_GROUPS

RESET_RELEASE = 0.6e-9
# The clk2g capture that reads the last checked symbol comes 0.70 to 0.73 ns
# after the checked symbols' end at the four corners, so the run stops at
# least 0.12 ns after it.
CAPTURE_WAIT = 0.85e-9
BIT_RATE = 2 / UI
# The ammeters share one node with the supply, so their sum departs from
# its current by the solver's tolerance only.
SPLIT_TOLERANCE = 1e-3

# waveforms of the lane run, by name, and the vectors that they read
LANE_PROBES = {"clk2g": "v(clk2g)", "slice_p": "v(xslice.slice_p)",
               "slice_n": "v(xslice.slice_n)", "clk0b": "v(xslice.clk0b)",
               "clk180b": "v(xslice.clk180b)",
               **{f"d{bit}": f"v(d{bit})" for bit in range(24)},
               "supply": "i(vdd)",
               **{f"supply_{group}": f"i(vsup_{group})" for group in SUPPLY_GROUPS}}


def code_ports(codes, width, complement=False):
    """Port nodes of six slicers' codes, highest slicer and bit first, or their complements."""
    high, low = ("lo", "hi") if complement else ("hi", "lo")
    ports = []
    for slicer in range(5, -1, -1):
        ports += [high if bit else low for bit in code_bits(codes[slicer], width)]
    return ports


class Lane(blocks.BlockRuns):
    """Block runs, model, training and the whole transistor deck of one corner."""

    def train(self, params):
        self.model = pda.build(params)
        summary = pda.summary(params)
        self.centre_ps = summary["eye_centre_ps"]
        for name in ("eye_centre_ps", "h0_share", "isi_share", "eye_width_min_ui"):
            self.figures[f"model_{name}"] = summary[name]
        for eye in range(3):
            self.figures[f"model_eye{eye}_budgeted_mv"] = summary[f"eye{eye}_budgeted_mv"]
        self.figures["model_pda_eye_min_mv"] = min(summary[f"eye{eye}_budgeted_mv"]
                                                   for eye in range(3))
        self.cal_input_mv = self.cal_inputs(self.centre_ps)
        case = self.scenario(params)
        result = training.run(case, self.folder / "training")
        self.trim, self.thr = training.trained_codes(result)
        self.figures["cal_data_offset_max_mv"] = max(
            abs(self.offset_after_trim_mv(params, slicer)) for slicer in range(6))
        # the block runs were made at the code of the calibration alone
        boost = training.trained_boost(result)
        if boost != self.boost_code:
            raise training.TrainingError(f"training set boost code {boost}, the block runs "
                                         f"{self.boost_code}")
        self.figures["training_us"] = training.training_us(result)
        for slicer in range(6):
            self.figures[f"slicer{slicer}_trim_code"] = self.trim[slicer]
            self.figures[f"slicer{slicer}_thr_code"] = self.thr[slicer]
            self.figures[f"slicer{slicer}_threshold_mv"] = self.threshold_mv(params, slicer)

    def scenario(self, params):
        return training.scenario(self.model, params, "nominal", self.centre_ps,
                                 rc_flip_ns=params.rc_flip_ns, cal_input_mv=self.cal_input_mv)

    def offset_after_trim_mv(self, params, slicer):
        """Slicer's threshold at its trained trim and threshold code 0, less that of
        the nominal slicer untrimmed, by the model's map."""
        return params.trim_map_mv[self.trim[slicer] + 32] - params.trim_map_mv[32]

    def threshold_mv(self, params, slicer):
        """Slicer's threshold at its trained codes, by the model's maps."""
        return (params.thr_map_mv[self.thr[slicer] + 128]
                + params.trim_map_mv[self.trim[slicer] + 32])

    # -----------------------------------------------------------------------
    # Whole lane
    # -----------------------------------------------------------------------

    def lane(self):
        code_lines = [code_ports(self.trim, 6), code_ports(self.trim, 6, complement=True),
                      code_ports(self.thr, 8), code_ports(self.thr, 8, complement=True)]
        data_ports = [f"d{bit}" for bit in range(23, -1, -1)]
        first_edge = START + self.centre_ps * 1e-12 - self.aperture - self.insertion
        stop = START + (FILL + CHECKED) * UI + CAPTURE_WAIT
        # ngspice puts braces round a node named as a parameter on an
        # instance line of a hundred nodes or more, so the supply is renamed.
        lines = [
            # bias generator on the CTLE's meter
            supplies("vdd_slice", bias_node="vdd_ctle"),
            *[f"Vsup_{group:<7} vdd_slice  vdd_{group}  0" for group in SUPPLY_GROUPS],
            driver.netlist(self.levels, START),
            clock_sources(first_edge),
            f"Vrst     rst_src  0  pwl(0 0 {RESET_RELEASE * 1e12:.0f}p 0 "
            f"{RESET_RELEASE * 1e12 + 20:.0f}p {{vdd}})",
            "Rrst     rst_src  rst_n  1k",
            "Xdrv     dp dn vdd_far  far_end_driver",
            "Xch      dp dn pad_p pad_n  channel_8db",
            "Xslice   pad_p pad_n clk0 clk180 ibias lo rst_n",
            *["+ " + " ".join(ports) for ports in code_lines],
            "+ " + " ".join(data_ports),
            "+ clk2g clk1g",
            # the replica held in reset, as after training
            "+ " + " ".join(blocks.boost_nodes(self.boost_code)) + " hi lo rc_flip",
            "+ " + " ".join(f"vdd_{group}" for group in SUPPLY_GROUPS)
            + f" 0  {self.cell('rx_slice')}",
            *[f"Cload{bit} d{bit} 0 0.5f" for bit in range(24)],
            "Cload_clk2g clk2g 0 0.5f",
            "Cload_clk1g clk1g 0 0.5f",
            "Cload_flip rc_flip 0 0.5f",
        ]
        waves = self.transient("lane", lines, stop, LANE_PROBES, "whole lane PRBS7 run")
        self.evaluate(waves)

    def evaluate(self, waves):
        time = waves["time"]
        half = self.setup.vdd / 2
        captures = measure.crossings(time, waves["clk2g"], half)
        captures = captures[captures > RESET_RELEASE + 0.5e-9]
        words = np.column_stack([measure.sample(time, waves[f"d{bit}"], captures) > half
                                 for bit in range(24)]).astype(int)
        received = measure.words_to_levels(words)
        errors, checked, lag = measure.compare(received, self.levels, FILL, CHECKED)

        # slicer inputs at each slicer's sampling instant
        signal = waves["slice_p"] - waves["slice_n"]
        instants, symbol_index = blocks.sampling_instants(waves, half, self.aperture,
                                                          START + self.centre_ps * 1e-12)
        keep = (symbol_index >= FILL) & (symbol_index < FILL + CHECKED)
        index = symbol_index[keep]
        values_mv = measure.sample(time, signal, instants[keep]) * 1e3
        levels = self.levels[index]
        heights = measure.eye_heights(values_mv, levels)
        window = (START + FILL * UI, START + (FILL + CHECKED) * UI)
        energy = measure.energy_per_bit(time, -waves["supply"], self.setup.vdd, *window,
                                        BIT_RATE)
        self.figures.update({
            "symbol_errors": errors,
            "symbols_checked": checked,
            "received_lag_symbols": lag,
            "eye_height_min_mv": heights.min(),
            "energy_pj_per_bit": energy * 1e12,
        })
        for eye, value in enumerate(heights):
            self.figures[f"eye{eye}_height_mv"] = value

        # the model on the very symbols compared, at the same instants
        delays_ps = np.full(len(self.levels), self.centre_ps)
        delays_ps[index] = (instants[keep] - START - index * UI) * 1e12
        predicted = pda.predict(self.model, self.levels, delays_ps)[index]
        agreement = compare_with_model(predicted, values_mv, levels)
        timing, _, _, _ = measure.eye_centre_delay(time, signal, self.levels, START, UI,
                                                   FILL, CHECKED)
        predicted_timing = model_eye_centre_ps(self.model, self.levels, FILL, CHECKED)
        agreement["timing_centre_error_ps"] = abs(timing * 1e12 - predicted_timing)
        agreement["transistor_eye_centre_ps"] = timing * 1e12
        agreement["model_data_eye_centre_ps"] = predicted_timing
        self.figures.update(agreement)
        self.energy_by_block(waves, window)

    def energy_by_block(self, waves, window):
        """Energy and power of each block group, from its own supply pin over the same window."""
        parts = {group: waves[f"supply_{group}"] for group in SUPPLY_GROUPS
                 if f"supply_{group}" in waves}
        total, split = measure.energy_split(waves["time"], -waves["supply"], parts,
                                            SUPPLY_GROUPS, self.setup.vdd, *window, BIT_RATE,
                                            SPLIT_TOLERANCE)
        for group, energy in split.items():
            self.figures[f"energy_{group}_pj_per_bit"] = energy * 1e12
            self.figures[f"power_{group}_mw"] = energy * BIT_RATE * 1e3
        self.figures["energy_no_term_pj_per_bit"] = (total - split["term"]) * 1e12
        self.figures["energy_split_error_pct"] = (sum(split.values()) / total - 1) * 100


def model_eye_centre_ps(model, levels, first, count, step_ps=1.0):
    """Timing centre of the model's noise-free eye on the symbols compared, found as the lane's is."""
    index = np.arange(first, first + count)
    delays = np.arange(0.0, model.ui_ps * 8, step_ps)
    worst = np.array([measure.eye_heights(pda.predict(model, levels, delay)[index],
                                          levels[index]).min() for delay in delays])
    return float(measure.plateau_centre(delays, worst, 1.0))


def compare_with_model(predicted_mv, measured_mv, levels):
    """Model against transistors on the same symbols: eyes, level means and eye centres.

    A closed transistor eye gives no model_error_pct, so its row fails.
    """
    model_heights = measure.eye_heights(predicted_mv, levels)
    heights = measure.eye_heights(measured_mv, levels)
    figures = {f"model_eye{eye}_height_mv": value for eye, value in enumerate(model_heights)}
    try:
        figures["model_error_pct"] = pda.model_error_pct(model_heights, heights)
    except ModelError as error:
        print(f"no model agreement figure: {error}", file=sys.stderr)
    figures["level_mean_error_mv"] = float(np.max(np.abs(
        measure.level_means(predicted_mv, levels) - measure.level_means(measured_mv, levels))))
    figures["eye_centre_error_mv"] = float(np.max(np.abs(
        measure.eye_centres(predicted_mv, levels) - measure.eye_centres(measured_mv, levels))))
    return figures


def run(lane):
    params = lane.model_params()["channel_8db"]
    lane.train(params)
    lane.lane()


def main(argv=None):
    return bench.main("lane", run, argv, runs_class=Lane)


if __name__ == "__main__":
    sys.exit(main())
