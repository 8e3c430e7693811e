# ---------------------------------------------------------------------------
# mismatch.py    slicer offset over mismatch seeds, before and after trim
# ---------------------------------------------------------------------------

import argparse
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cowlrx import cell_copies, driver, jobs, logic_sim, measure, noise, prbs, spice
from cowlrx.blocks import dac_code_nodes

ROOT = spice.ROOT
SEEDS = 16
DELVT_SIGMA_V = 0.010            # threshold-voltage spread of one device
# The gain stage comes last, so each seed's slicer and DAC keep their draws.
MISMATCH_CELLS = ("slicer", "slicer_dac", "gain_stage")
BENCH_CELLS = ["gain_stage", "slicer", "slicer_dac", "clock_buffer"]
UI = driver.UI
CLOCK_PERIOD = 2 * UI
CLOCK_RAMP = 10e-12 / 0.6        # 10 ps from 20 to 80 percent, as the lane's clocks

# stimulus
SOURCE_FF = 8                    # the other five slicers on the same nets
NETWORK_HZ = 4e9                 # the gain stage's output network, as the lane's
OUTPUT_FF = 0.8                  # demultiplexer input, as benches/slicer.sp
EDGE = 10e-12
INPUT_CHANGE = 80e-12            # after the source clock edge, as benches/slicer.sp
DISTURB_MV = 300                 # outer level at the slicer inputs in the lane runs
FIRST_EDGE = 0.1e-9
# With doubled wire loads a 2 ps step stalled the untrimmed search at a clock
# edge at ff_cold; 1 ps ran through, as did gear.
MAX_STEP = 1e-12
SLICERS_PER_PHASE = 3            # as in the slice, one buffer phase a group

# level integrators of the in-circuit search
LEVEL_FARAD = 1e-12
LEVEL_LEAK_OHM = 1e12
UPDATE_START = 85e-12            # after the source edge that made the decision
UPDATE_RAMP = 5e-12
UPDATE_FLAT = 20e-12
DECISION_READ = CLOCK_PERIOD + 2e-12
LEVEL_TOLERANCE_MV = 0.02

# trim
TRIM_CODES = range(-32, 32)
THRESHOLD_ENDS = (-128, 127)
TRIM_ENDS = (TRIM_CODES[0], TRIM_CODES[-1])
# threshold ends at the calibrated trim, trim ends at threshold 0
END_KINDS = [("threshold", code) for code in THRESHOLD_ENDS] + \
            [("trim", code) for code in TRIM_ENDS]
GAIN_CODE = 16                   # second trim code of the untrimmed run, for the gain
GAIN_RANGE = (0.2, 5.0)          # beyond it the two searches went wrong
SUPERPOSITION_CODES = (0, 1, 2, 4, 8, 16, -32)
SUPERPOSITION_TOLERANCE_MV = 0.5
NOMINAL_THRESHOLD_LSB_MV = 3.98   # threshold map handed to the logic, unused by offset_cal
SETTLE_NS = 30                   # the specification's DAC settling
CAL_MAX_CYCLES = 3000
# A seed repeated in the last run votes on its own noise, so with noise its
# copies may settle a code or two apart. The first copy's code is used.
REPEAT_CODES = 2
SLICERS = 6
OFFSET_TIMEOUT_CODE = 4          # offset_cal's failure code for its time-out

# delvtrand check
CHECK_DELVT_V = 0.010
CHECK_CURRENT_A = 1e-6
CHECK_TOLERANCE_MV = 0.2


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Search:
    """Successive approximation of one threshold, each test after a disturbance or not."""
    first_step_mv: float
    steps: int
    disturbed: bool = True

    def step_mv(self, index):
        return self.first_step_mv / 2 ** index

    @property
    def reach_mv(self):
        return sum(self.step_mv(index) for index in range(self.steps))

    @property
    def cycles(self):
        return len(cycle_contents(self))


UNTRIMMED_SEARCH = Search(first_step_mv=64, steps=9)
# The trimmed search starts from the offset moved by the trim map, which
# missed it by at most 0.75 mV over the corners. It ends on the same last step
# and tests the same last levels as a search of wider reach, so it finds the
# same threshold.
TRIMMED_SEARCH = Search(first_step_mv=2, steps=4)
# The range ends need no history of either sign, so their tests a and b
# alternate without disturbances, at less than half the cycles. A threshold
# end's start missed it by up to 78 mV over the corners, a trim end's by 6 mV.
THRESHOLD_END_SEARCH = Search(first_step_mv=64, steps=6, disturbed=False)
TRIM_END_SEARCH = Search(first_step_mv=8, steps=3, disturbed=False)


# ---------------------------------------------------------------------------
# Mismatch draws
# ---------------------------------------------------------------------------

def draw_delvt(seed, count):
    return np.random.default_rng(seed).normal(0.0, DELVT_SIGMA_V, count)


def annotate(netlist_text, seed, cells=MISMATCH_CELLS):
    """Copies of the cells for one seed, named cell_sN, delvtrand on every device.

    One generator of the seed draws the devices, cell by cell in the order of
    cells, then in the netlist's order.
    """
    try:
        found = cell_copies.subcircuits(netlist_text)
        missing = [cell for cell in cells if cell not in found]
        if missing:
            raise BenchError(f"netlist lacks the subcircuits {', '.join(missing)}")
        rng = np.random.default_rng(seed)
        parts, count = [], 0
        for name in cells:
            lines, values = cell_copies.mismatched_cell(found[name], f"{name}_s{seed}", rng,
                                                        DELVT_SIGMA_V)
            parts.append("\n".join(lines))
            count += len(values)
    except cell_copies.CopyError as error:
        raise BenchError(str(error)) from None
    if not count:
        raise BenchError(f"no transistor in the subcircuits {', '.join(cells)}")
    return "\n".join(parts) + "\n", count


# ---------------------------------------------------------------------------
# Gain stage at its operating point
# ---------------------------------------------------------------------------

def gain_stage_deck(suffixes, vdd):
    """Common mode and output network of one gain stage a suffix, each on its own nodes,
    then the slicer input and output network with cal high.

    The stages share only ideal supplies, so one ac run probes them all.
    """
    lines = ["Vdd vdd 0 {vdd}", "Vcal cal 0 0", "Vin in 0 {vdd/2}"]
    control = [".control", "op"]
    for suffix in suffixes:
        lines += [f"Xgain{suffix} in in cal outp{suffix} outn{suffix} cm{suffix} vdd 0 "
                  f"gain_stage{suffix}",
                  f"Iprobe{suffix} outn{suffix} outp{suffix} dc 0 ac 1"]
        control.append(f'echo "cm{suffix} = $&v(cm{suffix})"')
    control += admittances(suffixes, "")
    control += [f"alter vcal dc = {vdd:g}", "op"]
    for suffix in suffixes:
        control += [f"let calin{suffix} = v(outp{suffix}) - v(outn{suffix})",
                    f'echo "calin{suffix} = $&calin{suffix}"']
    control += admittances(suffixes, "cal")
    return "\n".join(lines + control + [".endc"])


def admittances(suffixes, prefix):
    """Half the differential output admittance of each stage at NETWORK_HZ."""
    control = [f"ac lin 1 {NETWORK_HZ:g} {NETWORK_HZ:g}"]
    for suffix in suffixes:
        name = f"{prefix}{suffix}"
        control += [f"let yside{name} = 2/(v(outp{suffix}) - v(outn{suffix}))",
                    f"let {prefix}gs{suffix} = real(yside{name})",
                    f'echo "{prefix}gs{suffix} = $&{prefix}gs{suffix}"',
                    f"let {prefix}bs{suffix} = imag(yside{name})",
                    f'echo "{prefix}bs{suffix} = $&{prefix}bs{suffix}"']
    return control


def output_network(found, suffix, vdd, prefix=""):
    """Common mode (V), and each side's resistance (ohm) and capacitance to ground (F).

    Each side of the output is the parallel equivalent of half the
    differential admittance. The prefix cal reads the network with cal high.
    """
    names = ("cm", f"{prefix}gs", f"{prefix}bs")
    try:
        cm, conductance, susceptance = (found[f"{name}{suffix}"][0] for name in names)
    except (KeyError, IndexError, TypeError) as error:
        raise measure.MeasurementError(f"gain stage run lacks {error}") from None
    if not np.all(np.isfinite([cm, conductance, susceptance])):
        raise measure.MeasurementError(f"gain stage{suffix} gave a value not finite")
    if not 0.2 * vdd < cm < 0.8 * vdd:
        raise measure.MeasurementError(f"gain stage{suffix} common mode of {cm:.3f} V")
    if not 1e-5 < conductance < 0.1 or susceptance < 0:
        raise measure.MeasurementError(f"gain stage{suffix} output network is not a resistor "
                                       "and a capacitor")
    return cm, 1 / conductance, susceptance / (2 * np.pi * NETWORK_HZ)


def cal_input_mv(found, suffix, vdd):
    """The slicer input in mV that a gain stage presents with cal high."""
    try:
        value = found[f"calin{suffix}"][0]
    except (KeyError, IndexError, TypeError):
        raise measure.MeasurementError(f"gain stage run lacks calin{suffix}") from None
    if not isinstance(value, float) or not np.isfinite(value) or abs(value) > vdd:
        raise measure.MeasurementError(f"gain stage{suffix} gave a slicer input of {value} V "
                                       "with cal high")
    return value * 1e3


# ---------------------------------------------------------------------------
# Decisions
# ---------------------------------------------------------------------------

def search_levels(decisions, start_mv, search):
    """Levels tested by one search and its final estimate, from its decisions.

    A decision of 1 means the input was above the threshold, so the next test
    is lower.
    """
    decisions = [int(bool(value)) for value in decisions]
    if len(decisions) != search.steps:
        raise measure.MeasurementError(
            f"{len(decisions)} decisions for a search of {search.steps} steps")
    levels = [start_mv]
    for index, decision in enumerate(decisions):
        levels.append(levels[-1] - search.step_mv(index) * (2 * decision - 1))
    if len(set(decisions)) == 1:
        raise measure.MeasurementError(
            f"threshold lies beyond {search.reach_mv:g} mV of {start_mv:g} mV")
    return levels


def offset_and_hysteresis(after_high_mv, after_low_mv):
    """Offset as the mean of the thresholds after a 1 and after a 0."""
    return (after_high_mv + after_low_mv) / 2, (after_low_mv - after_high_mv) / 2


def worst_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("no finite value to take the worst of")
    return float(np.max(np.abs(values)))


def trim_map_mv(bit_outputs_mv, gain):
    """Threshold shift of every trim code, from the outputs at the single-bit codes.

    bit_outputs_mv maps each code of SUPERPOSITION_CODES to the DAC's
    differential output. The ladders are linear, so a code's output is code 0
    plus the change of each bit it sets.
    """
    missing = [code for code in SUPERPOSITION_CODES if code not in bit_outputs_mv]
    if missing:
        raise measure.MeasurementError(f"no DAC output at codes {missing}")
    zero = bit_outputs_mv[0]
    weights = [bit_outputs_mv[1 << bit] - zero for bit in range(5)] + [bit_outputs_mv[-32] - zero]
    shifts = []
    for code in TRIM_CODES:
        bits = code & 0x3F
        shifts.append(gain * sum(weights[bit] for bit in range(6) if bits >> bit & 1))
    return np.array(shifts)


def trim_start_mv(offset_mv, gain, zero_mv, end_mv):
    """Where a trim end's search starts, by the threshold gain at code 0."""
    return offset_mv + gain * (end_mv - zero_mv)


def threshold_start_mv(trimmed_mv, zero_pair, end_pair, cm):
    """Where a threshold end's search starts.

    At an end code only one device of each pair conducts, so the threshold
    moves by the DAC output's change, widened on both sides by twice the
    amount that the references' common mode lies above the inputs'.
    """
    change = differential_mv(end_pair) - differential_mv(zero_pair)
    widening = 2 * ((end_pair[0] + end_pair[1]) / 2 - cm) * 1e3
    return trimmed_mv + change + np.sign(change) * widening


def range_ends(found, offsets_mv):
    """Each seed's thresholds at the threshold ends and its trim's reach, in mV.

    found holds the end searches' pairs of thresholds, four a seed in the
    order of end_settings. A trim's reach is measured from the seed's
    untrimmed threshold.
    """
    seeds = len(offsets_mv)
    try:
        values = np.array([list(pair) for pair in found], dtype=float)
    except (TypeError, ValueError):
        raise measure.MeasurementError("an end search gave no pair of thresholds") from None
    if values.shape != (len(END_KINDS) * seeds, 2) or not np.all(np.isfinite(values)):
        raise measure.MeasurementError(
            f"end searches gave {len(found)} pairs for {seeds} seeds, or a value not finite")
    means = values.mean(axis=1).reshape(seeds, len(END_KINDS))
    ends = {}
    for column, (kind, code) in enumerate(END_KINDS):
        reference = np.zeros(seeds) if kind == "threshold" else np.asarray(offsets_mv, float)
        ends[kind, code] = means[:, column] - reference
    return ends


def end_settings(trim_code):
    """Threshold and trim codes of one seed's end searches, in END_KINDS order."""
    return [(code, trim_code) if kind == "threshold" else (0, code) for kind, code in END_KINDS]


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

class Bench:
    """One corner's runs in one folder."""

    def __init__(self, folder, corner="tt", logic_build=logic_sim.BUILD_DIR):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.setup = spice.Setup.from_environment(self.folder, corner, cells=BENCH_CELLS)
        self.logic_build = Path(logic_build)
        self.vdd = self.setup.vdd
        self.figures = {}
        netlist = self.setup.netlist.read_text()
        for seed in range(SEEDS):
            text, self.devices = annotate(netlist, seed)
            self.seed_file(seed).write_text(text)

    def seed_file(self, seed):
        return self.folder / f"seed{seed}.spice"

    def run(self, name, body, title, seeds=()):
        copies = "".join(f'.include "{self.seed_file(seed)}"\n' for seed in seeds)
        deck = spice.assemble(self.setup, copies + body, title)
        return spice.run_ngspice(deck, self.folder / name, name)

    # -----------------------------------------------------------------------
    # Model and common mode
    # -----------------------------------------------------------------------

    def check_delvtrand(self):
        """Threshold of one NMOS and one PMOS with and without a drawn shift."""
        lines = ["Vg  g  0  0", "Vs  s  0  {vdd}"]
        probes = []
        for kind, model, source in (("n", "nmos_slvt", "0"), ("p", "pmos_slvt", "s")):
            for label, value in (("ref", 0.0), ("shift", CHECK_DELVT_V)):
                drain = f"d{kind}{label}"
                gate = "g" if kind == "n" else "gp"
                lines.append(f"Vd{kind}{label} {drain} {source} "
                             f"{'0.05' if kind == 'n' else '-0.05'}")
                extra = f" delvtrand={value}" if value else ""
                lines.append(f"N{kind}{label} {drain} {gate} {source} {source} {model} "
                             f"l=20n nfin=4{extra}")
                probes.append((kind, label))
        lines.append("Bgp gp 0 V = v(s) - v(g)")
        lines += [".control", f"dc vg 0 {self.vdd} 0.2m"]
        for kind, label in probes:
            sign = "-" if kind == "n" else ""
            lines += [f"let vt_{kind}{label} = -1",
                      f"let id_{kind}{label} = {sign}i(vd{kind}{label})",
                      f"meas dc vt_{kind}{label} when id_{kind}{label}={CHECK_CURRENT_A}",
                      f'echo "vt_{kind}{label} = $&vt_{kind}{label}"']
        lines.append(".endc")
        found = spice.required_figures(self.run("delvt", "\n".join(lines), "delvtrand check"))
        shifts = []
        for kind in "np":
            try:
                reference = found[f"vt_{kind}ref"][0]
                shifted = found[f"vt_{kind}shift"][0]
            except KeyError as error:
                raise measure.MeasurementError(f"delvtrand check lacks {error}") from None
            if reference <= 0 or shifted <= 0:
                raise measure.MeasurementError("delvtrand check found no threshold")
            shifts.append((reference - shifted) * 1e3)
        # a positive delvtrand lowers |Vth| in this model
        error = max(abs(shift - CHECK_DELVT_V * 1e3) for shift in shifts)
        self.figures["delvtrand_nmos_shift_mv"] = shifts[0]
        self.figures["delvtrand_pmos_shift_mv"] = shifts[1]
        if error > CHECK_TOLERANCE_MV:
            raise measure.MeasurementError(
                f"delvtrand of {CHECK_DELVT_V * 1e3:g} mV moved the threshold by "
                f"{shifts[0]:.3f} and {shifts[1]:.3f} mV")

    def common_mode(self):
        """The nominal gain stage's output common mode, and its output network with
        cal low and high."""
        found = spice.required_figures(self.run("cm", gain_stage_deck([""], self.vdd),
                                                "gain stage common mode"))
        self.cm, self.source_ohm, self.source_f = output_network(found, "", self.vdd)
        _, self.cal_ohm, cal_f = output_network(found, "", self.vdd, "cal")
        self.figures["input_cm_mv"] = self.cm * 1e3
        self.figures["source_ohm"] = self.source_ohm
        self.figures["source_ff"] = self.source_f * 1e15
        self.figures["cal_source_ohm"] = self.cal_ohm
        self.figures["cal_source_ff"] = cal_f * 1e15

    def seed_inputs(self):
        """Each seed's own gain stage: its output common mode and network, and the
        slicer input that it presents with cal high, which the trims calibrate on."""
        suffixes = [f"_s{seed}" for seed in range(SEEDS)]
        found = spice.required_figures(self.run("cm_seeds", gain_stage_deck(suffixes, self.vdd),
                                                "gain stage common mode of each seed",
                                                range(SEEDS)))
        self.inputs = [output_network(found, suffix, self.vdd) for suffix in suffixes]
        self.cal_inputs = [cal_input_mv(found, suffix, self.vdd) for suffix in suffixes]
        self.figures["cal_input_max_mv"] = worst_magnitude(self.cal_inputs)
        self.figures["cal_input_sigma_mv"] = float(np.std(self.cal_inputs, ddof=1))
        for seed, value in enumerate(self.cal_inputs):
            self.figures[f"seed{seed}_cal_input_mv"] = value
        offsets = [(cm - self.cm) * 1e3 for cm, _, _ in self.inputs]
        self.figures["input_cm_seed_min_mv"] = min(offsets)
        self.figures["input_cm_seed_max_mv"] = max(offsets)
        self.figures["input_cm_seed_sigma_mv"] = float(np.std(offsets, ddof=1))
        for seed, offset in enumerate(offsets):
            self.figures[f"seed{seed}_input_cm_mv"] = offset

    # -----------------------------------------------------------------------
    # DAC operating points
    # -----------------------------------------------------------------------

    def dac_outputs(self, seed, codes, name):
        """refp and refn of one seed's DAC at each trim code, threshold 0."""
        settings = self.dac_settings(seed, [(0, code) for code in codes], name)
        return {trim: pair for (_, trim), pair in settings.items()}

    def dac_settings(self, seed, settings, name):
        """refp and refn of one seed's DAC at each pair of threshold and trim codes."""
        lines = ["Vdd vdd 0 {vdd}"]
        lines += [f"Vthr{bit} h{bit} 0 0" for bit in range(8)]
        lines += [f"Vthr_b{bit} hb{bit} 0 {{vdd}}" for bit in range(8)]
        lines += [f"Vtrim{bit} t{bit} 0 0" for bit in range(6)]
        lines += [f"Vtrim_b{bit} tb{bit} 0 {{vdd}}" for bit in range(6)]
        lines.append("Xdac h7 h6 h5 h4 h3 h2 h1 h0 hb7 hb6 hb5 hb4 hb3 hb2 hb1 hb0 "
                     "t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 refp refn vdd 0 "
                     f"slicer_dac_s{seed}")
        lines.append(".control")
        for index, (threshold, trim) in enumerate(settings):
            for label, bits, width in (("thr", threshold & 0xFF, 8), ("trim", trim & 0x3F, 6)):
                for bit in range(width):
                    high = bits >> bit & 1
                    lines += [f"alter v{label}{bit} dc = {self.vdd if high else 0}",
                              f"alter v{label}_b{bit} dc = {0 if high else self.vdd}"]
            lines += ["op", f'echo "refp{index} = $&v(refp)"', f'echo "refn{index} = $&v(refn)"',
                      "destroy all"]
        lines.append(".endc")
        # SPARSE left one seed's DAC at a false operating point, a former
        # code inverter's output at 50 mV with its input at 0, and the
        # nominal DAC at another, refn at -28 V. KLU with a hundred gmin
        # steps finds the true one, and sooner.
        options = ".options klu gminsteps=100\n"
        found = spice.required_figures(self.run(name, options + "\n".join(lines),
                                                f"DAC operating points of seed {seed}", [seed]))
        outputs = {}
        for index, setting in enumerate(settings):
            try:
                outputs[setting] = (found[f"refp{index}"][0], found[f"refn{index}"][0])
            except KeyError:
                raise measure.MeasurementError(
                    f"seed {seed}: no DAC output at threshold and trim codes {setting}") from None
        return outputs

    def dac_maps(self):
        """Each seed's DAC at the trim codes of the superposition."""
        self.dac = []
        for seed in range(SEEDS):
            outputs = self.dac_outputs(seed, SUPERPOSITION_CODES, f"dac{seed}")
            check_bit_weights({code: differential_mv(pair) for code, pair in outputs.items()},
                              seed)
            self.dac.append(outputs)

    def dac_network(self):
        """Output resistance and capacitances of the nominal DAC at code 0."""
        lines = ["Vdd vdd 0 {vdd}", "Vlo lo 0 0", "Vhi hi 0 {vdd}",
                 f"Xdac {' '.join(dac_code_nodes(0, 0))} refp refn vdd 0 slicer_dac",
                 "Ip 0 refp dc 0 ac 1", "In 0 refn dc 0 ac -1",
                 ".control", "op",
                 "ac lin 1 1k 1k", "let rd = real(v(refp) - v(refn))",
                 'echo "rd = $&rd"',
                 "ac lin 1 2g 2g", "let cd = imag(1/(v(refp) - v(refn)))",
                 'echo "cd = $&cd"',
                 "alter in acmag = 1",
                 "ac lin 1 2g 2g", "let cc = imag(1/v(refp))",
                 'echo "cc = $&cc"',
                 ".endc"]
        found = spice.required_figures(self.run("dacz", ".options klu gminsteps=100\n"
                                                + "\n".join(lines), "DAC output network"))
        omega = 2 * np.pi * 2e9
        try:
            differential_ohm = found["rd"][0]
            differential_f = found["cd"][0] / omega
            common_f = found["cc"][0] / omega
        except KeyError as error:
            raise measure.MeasurementError(f"DAC output network lacks {error}") from None
        # each side as R to its own operating point, C to ground and C across
        self.ref_ohm = differential_ohm / 2
        self.ref_ground_f = common_f
        self.ref_across_f = differential_f - common_f / 2
        if self.ref_ohm <= 0 or self.ref_ground_f <= 0 or self.ref_across_f < 0:
            raise measure.MeasurementError("DAC output network is not a resistor and capacitors")
        self.figures["dac_out_kohm"] = self.ref_ohm * 1e-3
        self.figures["dac_out_ground_ff"] = self.ref_ground_f * 1e15
        self.figures["dac_out_across_ff"] = self.ref_across_f * 1e15

    # -----------------------------------------------------------------------
    # Threshold searches on the transistors
    # -----------------------------------------------------------------------

    def search(self, name, copies, search):
        """Thresholds after a 1 and after a 0 of each copy, in mV.

        Each copy is a dict of seed, refp and refn (the DAC's operating point,
        V) and start_mv. The DACs stand in as their own operating points
        behind their measured output network, because their static devices
        took three quarters of the run time. Each seed's gain stage stands in
        the same way, as its common mode behind its output network.
        """
        cycles = search.cycles
        lines = ["Vdd vdd 0 {vdd}", clock_sources(FIRST_EDGE)]
        buffers = -(-len(copies) // (2 * SLICERS_PER_PHASE))
        lines += [f"Xck{index} clk0 clk180 ck0_{index} ck180_{index} vdd 0 clock_buffer"
                  for index in range(buffers)]
        for group in range(2):
            lines += self.schedule(group, search)

        for index, copy in enumerate(copies):
            group = index % (2 * SLICERS_PER_PHASE) // SLICERS_PER_PHASE
            clock = f"ck{180 * group}_{index // (2 * SLICERS_PER_PHASE)}"
            start = copy["start_mv"] * 1e-3
            cm, source_ohm, source_f = self.inputs[copy["seed"]]
            signal = (f"v(sa{group})*v(la{index}) + v(sb{group})*v(lb{index}) "
                      f"+ {DISTURB_MV * 1e-3}*v(dis{group})")
            for loop in "ab":
                node = f"l{loop}{index}"
                lines += [f"C{node} {node} 0 {LEVEL_FARAD:g}",
                          f"R{node} {node} {node}_0 {LEVEL_LEAK_OHM:g}",
                          f"V{node} {node}_0 0 {start:.6f}",
                          f"B{node} 0 {node} I = -v(w{loop}{group})"
                          f"*tanh(40*(v(q{index}) - 0.5*v(vdd)))"]
            lines += [
                f"Bip{index} sp{index} 0 V = {cm:.6f} + 0.5*({signal})",
                f"Bin{index} sn{index} 0 V = {cm:.6f} - 0.5*({signal})",
                f"Rip{index} sp{index} inp{index} {source_ohm:.1f}",
                f"Rin{index} sn{index} inn{index} {source_ohm:.1f}",
                f"Cip{index} inp{index} 0 {SOURCE_FF * 1e-15 + source_f:.4e}",
                f"Cin{index} inn{index} 0 {SOURCE_FF * 1e-15 + source_f:.4e}",
                f"Vrp{index} rsp{index} 0 {copy['refp']:.6f}",
                f"Vrn{index} rsn{index} 0 {copy['refn']:.6f}",
                f"Rrp{index} rsp{index} refp{index} {self.ref_ohm:.1f}",
                f"Rrn{index} rsn{index} refn{index} {self.ref_ohm:.1f}",
                f"Crp{index} refp{index} 0 {self.ref_ground_f:.4e}",
                f"Crn{index} refn{index} 0 {self.ref_ground_f:.4e}",
                f"Crx{index} refp{index} refn{index} {self.ref_across_f:.4e}",
                f"Xsl{index} inp{index} inn{index} refp{index} refn{index} {clock} "
                f"q{index} qb{index} vdd 0 slicer_s{copy['seed']}",
                f"Cq{index} q{index} 0 {OUTPUT_FF}f",
                f"Cqb{index} qb{index} 0 {OUTPUT_FF}f",
            ]

        # the output latches start at the lead-in's decision, not midway
        lines += [f".ic v(q{index})=0 v(qb{index})={self.vdd}" for index in range(len(copies))]

        stop = FIRST_EDGE + cycles * CLOCK_PERIOD + UI + 20e-12
        vectors = " ".join(f"v({probe})" for probe in probe_names(len(copies)))
        lines += [f".tran 1p {stop * 1e12:.0f}p 0 {MAX_STEP * 1e12:g}p",
                  ".control", "run", f"linearize {vectors}", f"wrdata {name}.txt {vectors}",
                  ".endc"]
        seeds = sorted({copy["seed"] for copy in copies})
        self.run(name, "\n".join(lines), f"slicer threshold search {name}", seeds)
        waves = read_waves(self.folder / name / f"{name}.txt", len(copies))
        return [self.read_search(waves, index, copy["start_mv"], search)
                for index, copy in enumerate(copies)]

    def schedule(self, group, search):
        """Disturbance, selection and update sources of one clock phase."""
        edges = source_edges(search, group)
        contents = cycle_contents(search)
        disturb = {"+": 1, "-": -1}
        sources = []
        for label, value in (("dis", disturb), ("sa", {"a": 1}), ("sb", {"b": 1})):
            points = [(0.0, value.get(contents[0], 0))]
            for cycle in range(1, search.cycles):
                old, new = value.get(contents[cycle - 1], 0), value.get(contents[cycle], 0)
                if old != new:
                    change = edges[cycle - 1] + INPUT_CHANGE
                    points += [(change, old), (change + EDGE, new)]
            sources.append(pwl_source(f"V{label}{group}", f"{label}{group}", points))
        area = UPDATE_FLAT + UPDATE_RAMP
        for loop in "ab":
            points = [(0.0, 0.0)]
            tests = [cycle for cycle, content in enumerate(contents) if content == loop]
            for step, cycle in enumerate(tests):
                height = search.step_mv(step) * 1e-3 * LEVEL_FARAD / area
                begin = edges[cycle] + UPDATE_START
                points += [(begin, 0.0), (begin + UPDATE_RAMP, height),
                           (begin + UPDATE_RAMP + UPDATE_FLAT, height),
                           (begin + 2 * UPDATE_RAMP + UPDATE_FLAT, 0.0)]
            sources.append(pwl_source(f"Vw{loop}{group}", f"w{loop}{group}", points))
        return sources

    def read_search(self, waves, index, start_mv, search):
        """The two thresholds of one copy, after a 1 and after a 0."""
        group = index % (2 * SLICERS_PER_PHASE) // SLICERS_PER_PHASE
        return tuple(loop_threshold(waves["time"], waves[f"q{index}"],
                                    decision_instants(search, group, loop), self.vdd, start_mv,
                                    search, waves[f"l{loop}{index}"][-1] * 1e3)
                     for loop in "ab")


def clock_sources(first_edge):
    """8 GHz clocks through 50 ohm, high at the start, clk0 rising at first_edge.

    A slicer whose first evaluation began from the operating point's
    precharge, with its precharge devices at exactly zero VDS, stalled the run
    at that edge at ff_cold. Starting in evaluation, every evaluation follows
    a precharge of the run's own.
    """
    ramp = CLOCK_RAMP
    shape = f"{ramp * 1e12:.3f}p {ramp * 1e12:.3f}p {(UI - ramp) * 1e12:.3f}p"
    lines = []
    for name, delay in (("0", first_edge - UI - ramp / 2), ("180", first_edge - ramp / 2)):
        if delay < 0:
            raise BenchError(f"first clock edge at {first_edge * 1e12:g} ps is too early")
        lines += [f"Vsrc{name} src{name} 0 pulse({{vdd}} 0 {delay * 1e12:.3f}p {shape} "
                  f"{CLOCK_PERIOD * 1e12:.3f}p)",
                  f"Rsrc{name} src{name} clk{name} 50"]
    return "\n".join(lines)


def cycle_contents(search):
    """Each cycle's input, a disturbance of either sign or a test."""
    tests = ["+", "a", "-", "b"] if search.disturbed else ["a", "b"]
    return ["-"] + tests * search.steps


def source_edges(search, group):
    return FIRST_EDGE + np.arange(search.cycles) * CLOCK_PERIOD + group * UI


def decision_instants(search, group, loop):
    """Instants at which the tests' decisions are read, just after the next source edge."""
    tests = [cycle for cycle, content in enumerate(cycle_contents(search)) if content == loop]
    return source_edges(search, group)[tests] + DECISION_READ


def probe_names(count):
    return [f"{kind}{index}" for index in range(count) for kind in ("q", "la", "lb")]


def read_waves(path, count):
    return measure.read_wrdata(path, probe_names(count))


def loop_threshold(time_s, output_v, instants, vdd, start_mv, search, final_mv):
    """One search's threshold from its slicer output, checked against its level."""
    outputs = measure.sample(time_s, output_v, instants)
    if np.any(np.abs(outputs - vdd / 2) < 0.4 * vdd):
        raise measure.MeasurementError("a decision was not resolved when read")
    levels = search_levels(outputs > vdd / 2, start_mv, search)
    if abs(final_mv - levels[-1]) > LEVEL_TOLERANCE_MV:
        raise measure.MeasurementError(f"level ended at {final_mv:.3f} mV, its decisions "
                                       f"give {levels[-1]:.3f} mV")
    return levels[-1]


def differential_mv(pair):
    return (pair[0] - pair[1]) * 1e3


def check_bit_weights(outputs_mv, seed):
    """Each bit's step against binary ratios to the next-to-top bit.

    A false operating point of one leg shows as a bit far off its weight.
    """
    zero = outputs_mv[0]
    reference = (outputs_mv[16] - zero) / 16
    for code in SUPERPOSITION_CODES[1:]:
        weight = (outputs_mv[code] - zero) / code
        if reference <= 0 or abs(weight / reference - 1) > 0.1:
            raise measure.MeasurementError(
                f"seed {seed}: trim code {code} gives {weight:.3f} mV a code, "
                f"code 16 {reference:.3f}")


def pwl_source(name, node, points):
    values = " ".join(f"{time_s * 1e12:.3f}p {value:.6g}" for time_s, value in points)
    return f"{name} {node} 0 pwl({values})"


# ---------------------------------------------------------------------------
# Calibration by the logic
# ---------------------------------------------------------------------------

def calibration_noise(bench):
    """The slicer's own integration-phase noise in mV rms, for the calibration votes.

    The slicer sees the nominal gain stage's output resistance with cal high,
    and that network's own noise is not counted.
    """
    runs = NoiseRuns(bench)
    rms, window = noise.slicer_noise(runs)
    bench.figures["cal_noise_mv_rms"] = rms * 1e3
    bench.figures["cal_noise_window_ps"] = window * 1e12
    return rms * 1e3


class NoiseRuns:
    """What noise.slicer_noise reads of a block run, on this bench's corner and cells."""

    def __init__(self, bench):
        self.folder = bench.folder / "noise"
        self.setup = bench.setup
        self.cm = bench.cm
        self.rout = 2 * bench.cal_ohm
        self.figures = {}

    def deck(self, body, title, channels=()):
        if channels:
            raise BenchError(f"the mismatch bench holds no channel for {title}")
        # the block runs' supplies name the far end's, which drives nothing here
        return spice.assemble(self.setup, f".param vdd_far={self.setup.vdd}\n{body}", title)


def scenario(name, offsets_mv, maps_mv, seed, noise_rms_mv, cal_inputs_mv=None):
    """An offset_cal scenario for six slicers, each seeing its cal_inputs_mv
    while cal is high, or 0 where none are given."""
    if not np.isfinite(noise_rms_mv) or noise_rms_mv < 0:
        raise measure.MeasurementError(f"calibration noise of {noise_rms_mv} mV rms")
    levels = prbs.pam4_levels(prbs.PERIOD)
    symbols_mv = [float(value) for value in prbs.level_volts(levels, 0.6) * 1e3]
    thresholds = [NOMINAL_THRESHOLD_LSB_MV * code for code in range(-128, 128)]
    cases = {
        "name": name, "period": prbs.PERIOD, "levels": [int(level) for level in levels],
        "symbols_mv": [symbols_mv, symbols_mv],
        "thr_map_mv": [thresholds] * SLICERS,
        "trim_map_mv": [[float(value) for value in row] for row in maps_mv],
        "slicer_offset_mv": [float(value) for value in offsets_mv],
        "frontend_offset_mv": 0.0, "noise_rms_mv": float(noise_rms_mv),
        "settle_ns": float(SETTLE_NS), "cal_short": True, "silent_from_ns": None,
        "seed": seed, "max_cycles": CAL_MAX_CYCLES, "check_cycles": 0,
    }
    if cal_inputs_mv is not None:
        cases["cal_input_mv"] = [[float(value)] * prbs.PERIOD for value in cal_inputs_mv]
    return cases


def run_members(first, count):
    """Seeds on the six slicers of one logic run. The last run repeats its own seeds."""
    return [first + slot % min(SLICERS, count - first) for slot in range(SLICERS)]


def calibrate(offsets_mv, maps_mv, noise_rms_mv, folder, build_dir, cal_inputs_mv=None):
    """Trim code of each seed from the offset_cal logic, six seeds a run, noisy votes,
    and whether each seed's offset step failed.

    A seed fails when its trim saturates, as its own die's step would, and
    every seed of a run that timed out fails.
    """
    if not logic_sim.executable(build_dir, "offset_cal").exists():
        raise logic_sim.LogicSimError(f"no offset_cal simulator in {build_dir}")
    if not logic_sim.is_current(build_dir):
        raise logic_sim.LogicSimError(f"the logic build in {build_dir} is older than rtl/")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    count = len(offsets_mv)
    inputs = [0.0] * count if cal_inputs_mv is None else list(cal_inputs_mv)
    if len(inputs) != count:
        raise measure.MeasurementError(f"{len(inputs)} cal inputs for {count} seeds")
    codes, failed = [], []
    for first in range(0, count, SLICERS):
        members = run_members(first, count)
        path = folder / f"cal{first}.json"
        cases = scenario(f"offset_cal_seeds_{first}",
                         [offsets_mv[member] for member in members],
                         [maps_mv[member] for member in members], first, noise_rms_mv,
                         [inputs[member] for member in members])
        path.write_text(json.dumps(cases))
        result = logic_sim.run(path, folder / f"cal{first}_result.json", folder / f"cal{first}",
                               top="offset_cal", build_dir=build_dir)
        trims = result.get("trim")
        if not isinstance(trims, list) or len(trims) != SLICERS:
            raise logic_sim.LogicSimError(f"{path.name}: result holds no six trim codes")
        ended = result.get("done") is True or result.get("fail") is True
        if not ended:
            raise logic_sim.LogicSimError(f"{path.name}: the offset step neither ended nor failed")
        timed_out = result["fail"] and result.get("fail_code") == OFFSET_TIMEOUT_CODE
        for slot, member in enumerate(members):
            if member == len(codes):
                codes.append(int(trims[slot]))
                failed.append(bool(timed_out or trims[slot] in TRIM_ENDS))
            elif abs(trims[slot] - codes[member]) > (REPEAT_CODES if noise_rms_mv else 0):
                raise logic_sim.LogicSimError(f"seed {member} trimmed to {codes[member]} "
                                              f"and {trims[slot]} in one run")
    return codes, failed


# ---------------------------------------------------------------------------
# One corner
# ---------------------------------------------------------------------------

def run_corner(bench):
    bench.check_delvtrand()
    bench.common_mode()
    bench.seed_inputs()
    bench.dac_network()
    bench.dac_maps()
    figures = bench.figures

    # untrimmed, and a second trim code for the threshold gain
    step_codes = (0, GAIN_CODE)
    copies, dac_mv, spans = [], [], []
    for seed in range(SEEDS):
        dac_mv.append({code: differential_mv(pair) for code, pair in bench.dac[seed].items()})
        spans.append(dac_mv[seed][GAIN_CODE] - dac_mv[seed][0])
        for code, start in zip(step_codes, (0.0, spans[seed])):
            refp, refn = bench.dac[seed][code]
            copies.append({"seed": seed, "refp": refp, "refn": refn, "start_mv": start})
    found = bench.search("untrimmed", copies, UNTRIMMED_SEARCH)
    offsets, hysteresis, gains, maps = [], [], [], []
    for seed in range(SEEDS):
        offset, spread = offset_and_hysteresis(*found[2 * seed])
        stepped, _ = offset_and_hysteresis(*found[2 * seed + 1])
        gain = (stepped - offset) / spans[seed]
        if not GAIN_RANGE[0] < gain < GAIN_RANGE[1]:
            raise measure.MeasurementError(f"seed {seed}: threshold gain of {gain:.3f}")
        offsets.append(offset)
        hysteresis.append(spread)
        gains.append(gain)
        maps.append(trim_map_mv(dac_mv[seed], gain))

    codes, failed = calibrate(offsets, maps, calibration_noise(bench), bench.folder / "logic",
                              bench.logic_build, bench.cal_inputs)

    # trimmed, each DAC at its own code, and the DAC at each end of both ranges
    copies = []
    end_copies = {"threshold": [], "trim": []}
    sum_errors = []
    for seed, code in enumerate(codes):
        settings = [(0, code)] + end_settings(code)
        outputs = bench.dac_settings(seed, settings, f"dac{seed}_trim")
        refp, refn = outputs[0, code]
        shift_mv = maps[seed][code - TRIM_CODES[0]]
        sum_errors.append(differential_mv((refp, refn)) - differential_mv(bench.dac[seed][0])
                          - shift_mv / gains[seed])
        copies.append({"seed": seed, "refp": refp, "refn": refn,
                       "start_mv": offsets[seed] + shift_mv})
        zero_mv = differential_mv(bench.dac[seed][0])
        for (kind, _), setting in zip(END_KINDS, settings[1:]):
            pair = outputs[setting]
            if kind == "threshold":
                start = threshold_start_mv(offsets[seed] + shift_mv, (refp, refn), pair,
                                           bench.inputs[seed][0])
            else:
                start = trim_start_mv(offsets[seed], gains[seed], zero_mv, differential_mv(pair))
            end_copies[kind].append({"seed": seed, "refp": pair[0], "refn": pair[1],
                                     "start_mv": start})
    if worst_magnitude(sum_errors) > SUPERPOSITION_TOLERANCE_MV:
        raise measure.MeasurementError(
            f"a trimmed DAC output lies {worst_magnitude(sum_errors):.3f} mV from its bits' sum")
    found = bench.search("trimmed", copies, TRIMMED_SEARCH)
    trimmed = [offset_and_hysteresis(*pair)[0] for pair in found]
    threshold_ends = bench.search("threshold_ends", end_copies["threshold"],
                                  THRESHOLD_END_SEARCH)
    trim_ends = bench.search("trim_ends", end_copies["trim"], TRIM_END_SEARCH)
    ends = range_ends([pair for seed in range(SEEDS)
                       for pair in threshold_ends[2 * seed:2 * seed + 2]
                       + trim_ends[2 * seed:2 * seed + 2]], offsets)

    figures["offset_untrimmed_max_mv"] = worst_magnitude(offsets)
    figures["offset_untrimmed_sigma_mv"] = float(np.std(offsets, ddof=1))
    figures["offset_untrimmed_mean_mv"] = float(np.mean(offsets))
    figures["offset_trimmed_max_mv"] = worst_magnitude(trimmed)
    figures["offset_trimmed_mean_mv"] = float(np.mean(trimmed))
    figures["hysteresis_max_mv"] = worst_magnitude(hysteresis)
    figures["threshold_gain_min"] = min(gains)
    figures["threshold_gain_max"] = max(gains)
    figures["trim_superposition_error_max_mv"] = worst_magnitude(sum_errors)
    figures["trim_saturated_seeds"] = sum(code in TRIM_ENDS for code in codes)
    figures["cal_failed_seeds"] = sum(failed)

    # ranges at the slicer input, by direct search at the end codes
    bottom, top = THRESHOLD_ENDS
    figures["threshold_range_input_top_min_mv"] = float(np.min(ends["threshold", top]))
    figures["threshold_range_input_bottom_max_mv"] = float(np.max(ends["threshold", bottom]))
    bottom, top = TRIM_ENDS
    figures["trim_range_input_top_min_mv"] = float(np.min(ends["trim", top]))
    figures["trim_range_input_bottom_max_mv"] = float(np.max(ends["trim", bottom]))
    figures["threshold_end_search_steps"] = THRESHOLD_END_SEARCH.steps
    figures["trim_end_search_steps"] = TRIM_END_SEARCH.steps
    for seed in range(SEEDS):
        figures[f"seed{seed}_offset_mv"] = offsets[seed]
        figures[f"seed{seed}_trim_code"] = codes[seed]
        figures[f"seed{seed}_trimmed_mv"] = trimmed[seed]
        figures[f"seed{seed}_threshold_gain"] = gains[seed]
        for kind, code in END_KINDS:
            side = "top" if code > 0 else "bottom"
            figures[f"seed{seed}_{kind}_range_input_{side}_mv"] = float(ends[kind, code][seed])
    figures["devices_per_seed"] = bench.devices
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="slicer offset over mismatch seeds at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    parser.add_argument("--logic-build", default=str(logic_sim.BUILD_DIR))
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or
                  ROOT / "build" / "mismatch" / args.corner)
    try:
        bench = Bench(folder, args.corner, Path(args.logic_build))
        figures = run_corner(bench)
    except (BenchError, spice.SimulationError, measure.MeasurementError,
            logic_sim.LogicSimError) as error:
        print(f"slicer mismatch failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_seconds"] = jobs.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    (Path(folder) / "figures.json").write_text(json.dumps(figures, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
