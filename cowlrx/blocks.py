# ---------------------------------------------------------------------------
# blocks.py    block runs that set the model's parameters
# ---------------------------------------------------------------------------

import functools
import os
import re
from pathlib import Path

import numpy as np

from cowlrx import driver, jobs, measure, prbs, spice, training
from cowlrx.params import ModelParams, PrbsRun, Transfer

ROOT = spice.ROOT
UI = driver.UI
CLOCK_PERIOD = 2 * UI
FILL = 32                        # symbols that fill the ISI
CHECKED = prbs.PERIOD            # one full PRBS7 period
# The last checked symbol is sampled 165 to 176 ps after its driver edge,
# which the next two symbols reach, and the model gives it one precursor.
# Four leave a margin beyond the slowest corner.
FLUSH = 4
SYMBOLS = FILL + CHECKED + FLUSH
SEED = 0x7F
START = 1.0e-9                   # first symbol edge at the driver
# Nothing moves before the first symbol in the PRBS and transfer runs, which
# start at the operating point, so their first symbol comes sooner.
BLOCK_START = 0.2e-9
BIAS_GENERATOR = ROOT / "benches" / "ctle_bias.sp"
RC_CAL_DECK = ROOT / "benches" / "rc_cal.sp"
BOOST_BITS = 3
CLOCK_RAMP = 10e-12 / 0.6
# Slicer-input samples moved by under 0.3 mV against a 1 ps limit, at half
# the run time; 4 ps moved them by up to 2.6 mV.
MAX_STEP = 2e-12

# threshold-map run: one code a slicer, each crossed by its own slow ramp
MAP_CODES = (-112, -32, 64, -64, 32, 112)
MAP_CYCLES = 24
MAP_SPAN = 0.036
# Segments in time order by slicer, the outermost codes last. The input
# holds the first segment's start for MAP_SETTLE while the references
# settle under the slicers' kickback (time constant up to 4.5 ns).
MAP_ORDER = (4, 1, 2, 3, 5, 0)
MAP_SETTLE = 5e-9
# differential test current for the gain stage's output resistance
PROBE_CURRENT = 10e-6

# aperture sweeps: input steps from 24 ps before to 47 ps after each source
# edge hold the buffer's insertion and the aperture at every corner
SWEEP_FIRST_PS = -24
SWEEP_LAST_PS = 47
COARSE_STEP_PS = 7
SWEEP_GUARD_PS = 1


# ---------------------------------------------------------------------------
# Netlist pieces
# ---------------------------------------------------------------------------

def code_bits(code, width):
    """Two's-complement bits, MSB first."""
    if not -(1 << (width - 1)) <= code < (1 << (width - 1)):
        raise ValueError(f"code {code} outside {width} bits")
    value = code & ((1 << width) - 1)
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def dac_code_nodes(threshold, trim):
    """The DAC's code pins on the hi and lo nodes, each bit and its complement, in port order."""
    nodes = []
    for code, width in ((threshold, 8), (trim, 6)):
        bits = code_bits(code, width)
        nodes += ["hi" if bit else "lo" for bit in bits]
        nodes += ["lo" if bit else "hi" for bit in bits]
    return nodes


def boost_nodes(code):
    """The CTLE's boost pins on the hi and lo nodes, MSB first."""
    if not 0 <= code < (1 << BOOST_BITS):
        raise ValueError(f"boost code {code} outside {BOOST_BITS} bits")
    return ["hi" if (code >> bit) & 1 else "lo" for bit in range(BOOST_BITS - 1, -1, -1)]


def ctle_line(inputs, code, cell=None):
    """The CTLE instance from inputs to ctle_p and ctle_n at a boost code."""
    cell = cell or plain_cell
    return (f"Xctle    {inputs} ctle_p ctle_n ibias {' '.join(boost_nodes(code))} vdd 0  "
            f"{cell('ctle')}")


def clock_sources(first_edge, name0="clk0", name180="clk180", start_high=False):
    """8 GHz bench clocks through 50 ohm, clk0 rising through half supply at first_edge.

    With start_high both clocks are high at the operating point, so that the
    slicers evaluate there and each decision follows a precharge of the run's
    own. From the operating point in precharge, with the precharge devices at
    zero VDS, the first edge stalled the time step at ff_cold.
    """
    delay = first_edge - CLOCK_RAMP / 2
    while delay < 0:
        delay += CLOCK_PERIOD
    width = UI - CLOCK_RAMP
    low, high = ("{vdd}", "0") if start_high else ("0", "{vdd}")
    shift = UI if start_high else 0.0
    timing = f"{CLOCK_RAMP * 1e12:.3f}p {CLOCK_RAMP * 1e12:.3f}p {width * 1e12:.3f}p {CLOCK_PERIOD * 1e12:.3f}p"
    return "\n".join([
        f"Vsrc0    src0    0  pulse({low} {high} {(delay + shift) * 1e12:.3f}p {timing})",
        f"Vsrc180  src180  0  pulse({low} {high} {(delay + UI + shift) * 1e12:.3f}p {timing})",
        f"Rsrc0    src0    {name0}    50",
        f"Rsrc180  src180  {name180}  50",
    ])


def supplies(node="vdd", bias_node=None):
    """Bench supplies; the CTLE's bias generator is powered from bias_node, node if None."""
    return "\n".join([
        f"Vdd      {node}  0  {{vdd}}",
        "Vfar     vdd_far  0  {vdd_far}",
        "Vhi      hi       0  {vdd}",
        "Vlo      lo       0  0",
        f'.include "{BIAS_GENERATOR}"',
        f"Xbias    ibias  {bias_node or node}  0  ctle_bias",
    ])


def pwl(times, values):
    return "pwl(" + " ".join(f"{t * 1e12:.3f}p {v:.6g}" for t, v in zip(times, values)) + ")"


def differential_source(name, positive, negative, centre, times, values, ohms, farads=0.0):
    """Ideal differential source about centre, through a block's measured output impedance."""
    plus = [centre + value / 2 for value in values]
    minus = [centre - value / 2 for value in values]
    lines = [
        f"V{name}p  {name}sp  0  {pwl(times, plus)}",
        f"V{name}n  {name}sn  0  {pwl(times, minus)}",
        f"R{name}p  {name}sp  {positive}  {ohms:.1f}",
        f"R{name}n  {name}sn  {negative}  {ohms:.1f}",
    ]
    if farads:
        lines += [f"C{name}p  {positive}  0  {farads * 1e15:.3f}f",
                  f"C{name}n  {negative}  0  {farads * 1e15:.3f}f"]
    return "\n".join(lines)


def plain_cell(name, index=0):
    return name


def front_end(channel, code, cell=plain_cell):
    return "\n".join([
        f"Xch      dp dn pad_p pad_n  {channel}",
        f"Xterm    pad_p pad_n vdd  {cell('rx_term')}",
        ctle_line("pad_p pad_n", code, cell),
        f"Xgain    ctle_p ctle_n lo slice_p slice_n cm vdd 0  {cell('gain_stage')}",
    ])


def idle_slicers(reference="cm", cell=plain_cell):
    # the references sit at cm, as the DACs put them at code zero
    return [f"Xsl{index} slice_p slice_n {reference} {reference} lo q{index} qb{index} vdd 0 "
            f"{cell('slicer', index)}" for index in range(6)]


# ---------------------------------------------------------------------------
# Runs of one corner
# ---------------------------------------------------------------------------

class BlockRuns:
    """The block runs of one corner, each in its own folder under one bench folder."""

    def __init__(self, folder, corner="tt", vdd_far=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.setup = spice.Setup.from_environment(self.folder, corner)
        self.figures = {}
        if vdd_far is None:
            vdd_far = float(os.environ.get("SIGNOFF_VDD_FAR", self.setup.vdd))
        self.vdd_far = vdd_far
        self.figures["vdd_far_v"] = vdd_far
        self.levels = prbs.pam4_levels(SYMBOLS, SEED)
        self.extra_includes = []

    def cell(self, name, index=0):
        """Subcircuit that stands for instance index of a cell in this bench's runs."""
        return plain_cell(name, index)

    # deck around a body, with the cells of this bench
    def deck(self, body, title, channels=("channel_8db",)):
        includes = [ROOT / "circuits" / "rx_slice.sp", *self.extra_includes]
        includes += [ROOT / "benches" / f"{channel}.sp" for channel in channels]
        text = "\n".join(f'.include "{path}"' for path in includes)
        return (f"{title}\n.include \"{self.setup.header}\"\n"
                f".include \"{self.setup.netlist}\"\n{text}\n"
                f".param vdd_far={self.vdd_far}\n{body}\n.end\n")

    def transient(self, name, lines, stop, probes, title, channels=("channel_8db",),
                  max_step=MAX_STEP, options=""):
        """Run a transient in its own folder and return the probed waveforms.

        probes maps each waveform's name to the ngspice vector that it reads.
        """
        vectors = " ".join(probes.values())
        body = "\n".join([*lines, options,
                          f".tran 1p {stop * 1e12:.0f}p 0 {max_step * 1e12:g}p",
                          ".control", "run", f"linearize {vectors}",
                          f"wrdata {name}.txt {vectors}", ".endc"])
        spice.run_ngspice(self.deck(body, title, channels), self.folder / name, name)
        return measure.read_wrdata(self.folder / name / f"{name}.txt", list(probes))

    # -----------------------------------------------------------------------
    # Boost code from the replica RC, set by the logic's own step
    # -----------------------------------------------------------------------

    def calibrate(self):
        """Boost code that the logic's calibration step finds on this bench's replica RC.

        The calibration cell's own deck gives the two flips, straight and
        swapped, with this bench's copy of the cell, and the logic counts
        them against clk1g and looks the code up.
        """
        lines = spice.deck_body(RC_CAL_DECK).splitlines()
        placed = [index for index, line in enumerate(lines) if line.split()[:1] == ["Xcal"]]
        if len(placed) != 1:
            raise measure.MeasurementError(f"{RC_CAL_DECK}: expected one Xcal instance")
        lines[placed[0]] = re.sub(r"\S+\s*$", self.cell("rc_cal"), lines[placed[0]])
        folder = self.folder / "rc_cal"
        log = spice.run_ngspice(self.deck("\n".join(lines), "RC calibration block run",
                                          channels=()), folder, "rc_cal")
        found = spice.figures(log)
        flips = []
        for name in ("rc_cal_flip_ns", "rc_cal_flip_swapped_ns"):
            if len(found.get(name, [])) != 1:
                raise measure.MeasurementError(f"{folder}: {name} not printed once")
            flips.append(found[name][0])
        result = training.calibrate(flips, folder / "logic")
        self.boost_code = training.trained_boost(result)
        self.rc_flip_ns = tuple(flips)
        self.figures.update({"rc_flip_ns": flips[0], "rc_flip_swapped_ns": flips[1],
                             "rc_count_sum": result["rc_sum"], "boost_code": self.boost_code})
        return self.boost_code

    # -----------------------------------------------------------------------
    # Pulse response from a full-swing PRBS7 run
    # -----------------------------------------------------------------------

    def prbs(self, channel="channel_8db"):
        """Slicer-input waveform of the PAM4 PRBS7 pattern, slicers idle as load."""
        # the pulse fit reads no sample past the checked symbols
        stop = BLOCK_START + (FILL + CHECKED) * UI + 50e-12
        lines = [
            supplies(),
            driver.netlist(self.levels, BLOCK_START),
            "Xdrv     dp dn vdd_far  far_end_driver",
            front_end(channel, self.boost_code, self.cell),
            *idle_slicers(cell=self.cell),
        ]
        waves = self.transient(f"prbs_{channel}", lines, stop,
                               {name: f"v({name})" for name in ("slice_p", "slice_n", "cm")},
                               "PRBS7 pulse-response block run", channels=(channel,))
        signal = waves["slice_p"] - waves["slice_n"]
        cm = float(np.mean((waves["slice_p"] + waves["slice_n"]) / 2))
        return {"time_ps": waves["time"] * 1e12, "slicer_mv": signal * 1e3,
                "levels": self.levels.astype(int), "start_ps": BLOCK_START * 1e12,
                "fill": FILL, "count": CHECKED}, cm

    # -----------------------------------------------------------------------
    # Slicer inputs with cal high, as the offset step sees them
    # -----------------------------------------------------------------------

    def cal_inputs(self, centre_ps, channel="channel_8db"):
        """Slicer input at each PRBS7 position, sampled as the slicers sample, with cal high.

        The far end sends the pattern through the channel, as nothing holds
        it quiet during the offset step, and the six slicers run on the
        clocks that the lane places, their references on the DAC's network
        at code zero. Both phase groups sample the same nets, so every
        slicer's table is this one.
        """
        first_edge = BLOCK_START + centre_ps * 1e-12 - self.aperture - self.insertion
        stop = BLOCK_START + (FILL + CHECKED) * UI + centre_ps * 1e-12 + 20e-12
        lines = [
            supplies(),
            driver.netlist(self.levels, BLOCK_START),
            "Xdrv     dp dn vdd_far  far_end_driver",
            clock_sources(first_edge),
            f"Xclock   clk0 clk180 clk0b clk180b vdd 0  {self.cell('clock_buffer')}",
            f"Xch      dp dn pad_p pad_n  {channel}",
            f"Xterm    pad_p pad_n vdd  {self.cell('rx_term')}",
            ctle_line("pad_p pad_n", self.boost_code, self.cell),
            f"Xgain    ctle_p ctle_n hi slice_p slice_n cm vdd 0  {self.cell('gain_stage')}",
        ]
        for slicer in range(6):
            clock = "clk0b" if slicer < 3 else "clk180b"
            lines += [
                differential_source(f"ref{slicer}", f"rp{slicer}", f"rn{slicer}", self.dac_cm,
                                    [0.0], [self.dac_threshold[128]], self.rdac / 2, self.cdac),
                f"Xsl{slicer} slice_p slice_n rp{slicer} rn{slicer} {clock} q{slicer} "
                f"qb{slicer} vdd 0 {self.cell('slicer', slicer)}",
            ]
        probes = {node: f"v({node})" for node in ("slice_p", "slice_n", "clk0b", "clk180b")}
        waves = self.transient(f"cal_{channel}", lines, stop, probes,
                               "slicer inputs with cal high", channels=(channel,))
        values_mv = symbol_samples(waves, self.setup.vdd / 2, self.aperture,
                                   BLOCK_START + centre_ps * 1e-12)
        self.figures["cal_input_pp_mv"] = float(np.ptp(values_mv))
        self.figures["cal_input_mean_mv"] = float(np.mean(values_mv))
        return values_mv

    # -----------------------------------------------------------------------
    # Large-signal transfer of CTLE and gain stage
    # -----------------------------------------------------------------------

    def transfer(self):
        """Settled slicer-input level of each PAM4 level at the pads.

        Each level is held for 1 or 2 ns in the order +a, -a, +a, -a, so that
        the running mean is zero at each sample and the coupling capacitors
        hold their operating-point charge there.
        """
        hold = int(round(1e-9 / UI))
        pattern = [3, 0, 0, 3, 3, 0, 2, 1, 1, 2, 2, 1]
        levels = np.repeat(pattern, hold)
        # samples 1 ns into each 2 ns hold
        samples = {3: 4, 0: 2, 2: 10, 1: 8}
        stop = BLOCK_START + (max(samples.values()) + 0.1) * 1e-9
        lines = [
            supplies(),
            driver.netlist(levels, BLOCK_START),
            "Xdrv     dp dn vdd_far  far_end_driver",
            "Cpad_p   dp  0  {150f*cscale}",
            "Cpad_n   dn  0  {150f*cscale}",
            f"Xterm    dp dn vdd  {self.cell('rx_term')}",
            ctle_line("dp dn", self.boost_code, self.cell),
            f"Xgain    ctle_p ctle_n lo slice_p slice_n cm vdd 0  {self.cell('gain_stage')}",
            *idle_slicers(cell=self.cell),
        ]
        waves = self.transient("transfer", lines, stop,
                               {name: f"v({name})" for name in ("dp", "dn", "slice_p", "slice_n")},
                               "large-signal transfer block run", channels=())
        pad, out = [], []
        for level in range(4):
            instant = BLOCK_START + samples[level] * 1e-9
            pad.append(measure.sample(waves["time"], waves["dp"] - waves["dn"], [instant])[0])
            out.append(measure.sample(waves["time"], waves["slice_p"] - waves["slice_n"],
                                      [instant])[0])
        self.figures["frontend_dc_gain"] = (out[3] - out[0]) / (pad[3] - pad[0])
        return {"pad_mv": np.array(pad) * 1e3, "slicer_mv": np.array(out) * 1e3}

    # -----------------------------------------------------------------------
    # DAC maps from operating points, on the real gain stage's cm
    # -----------------------------------------------------------------------

    def operating_point(self):
        """The gain stage's common mode and its differential output resistance at 4 GHz."""
        body = "\n".join([
            supplies(),
            driver.netlist([], START),
            "Xdrv     dp dn vdd_far  far_end_driver",
            f"Xterm    dp dn vdd  {self.cell('rx_term')}",
            ctle_line("dp dn", self.boost_code, self.cell),
            f"Xgain    ctle_p ctle_n lo slice_p slice_n cm vdd 0  {self.cell('gain_stage')}",
            *idle_slicers(cell=self.cell),
            "Ipads    dp dn  dc 0 ac 1m",
            "Iprobe   slice_n slice_p  dc 0 ac 0",
            ".control",
            "op",
            "let cmv = v(cm)",
            'echo "cm $&cmv"',
            "ac dec 20 10k 1g",
            "let gain = mag((v(slice_p) - v(slice_n)) / (v(dp) - v(dn)))",
            "meas ac mid find gain at=100meg",
            "let edge = mid / sqrt(2)",
            "meas ac corner when gain=edge cross=1",
            'echo "highpass $&corner"',
            "alter @ipads[acmag] = 0",
            f"alter @iprobe[acmag] = {PROBE_CURRENT:g}",
            "ac lin 1 4g 4g",
            f"let rout = mag(v(slice_p) - v(slice_n)) / {PROBE_CURRENT:g}",
            'echo "rout $&rout"',
            ".endc",
        ])
        folder = self.folder / "operating_point"
        log = spice.run_ngspice(self.deck(body, "front-end operating point", channels=()),
                                folder, "operating_point")
        table = _tagged_lines(log)
        for key in ("cm", "rout", "highpass"):
            if len(table.get(key, [])) != 1:
                raise measure.MeasurementError(f"{folder}: {key} not printed")
        self.cm = table["cm"][0][0]
        self.rout = table["rout"][0][0]
        self.highpass = table["highpass"][0][0]
        if not 10 < self.rout < 1e5:
            raise measure.MeasurementError(f"gain stage output resistance {self.rout:g} ohm")
        if not 1e4 < self.highpass < 1e8:
            raise measure.MeasurementError(f"high-pass corner {self.highpass:g} Hz")
        self.figures.update({"gain_stage_cm_v": self.cm, "gain_stage_rout_ohm": self.rout,
                             "highpass_corner_khz": self.highpass / 1e3})
        return self.cm, self.rout

    def dac_maps(self):
        """Reference difference of every code, from the weight of each bit.

        The reference slicer's inputs sit at the gain stage's operating point,
        from a source that stands for that node at DC. One operating point is
        solved for code zero, for each bit alone and for check codes, because
        every solve falls back to gmin stepping after an inverter flip and a
        full sweep takes minutes. The check codes bound the superposition
        error.
        """
        codes = dac_probe_codes()
        sources = []
        for label, width in (("thr", 8), ("trim", 6)):
            sources += [f"V{label}{bit}  {label}{bit}  0  dc 0" for bit in range(width)]
            sources += [f"V{label}_b{bit}  {label}_b{bit}  0  dc {{vdd}}" for bit in range(width)]
        thr_ports = " ".join(f"thr{bit}" for bit in range(7, -1, -1))
        thr_ports += " " + " ".join(f"thr_b{bit}" for bit in range(7, -1, -1))
        trim_ports = " ".join(f"trim{bit}" for bit in range(5, -1, -1))
        trim_ports += " " + " ".join(f"trim_b{bit}" for bit in range(5, -1, -1))
        # the ladder's capacitance takes the slicers' kickback, so the
        # reference's impedance is read at 4 GHz as well as at DC
        control = [".control", "op", "let rdiff0 = v(refp) - v(refn)", 'set rd0 = "$&rdiff0"',
                   "let dacm = (v(refp) + v(refn)) / 2", 'echo "dacm $&dacm"',
                   "alter irefprobe dc = 1e-7", "op",
                   "let rdac = (v(refp) - v(refn) - $rd0) / 1e-7", 'echo "rdac $&rdac"',
                   "alter irefprobe dc = 0", "ac lin 1 4g 4g",
                   "let zdac = mag(v(refp) - v(refn)) / 1e-7", 'echo "zdac $&zdac"',
                   "destroy all"]
        for index, (threshold, trim) in enumerate(codes):
            for label, code, width in (("thr", threshold, 8), ("trim", trim, 6)):
                for bit, value in enumerate(reversed(code_bits(code, width))):
                    control += [f"alter v{label}{bit} dc = {self.setup.vdd * value:g}",
                                f"alter v{label}_b{bit} dc = {self.setup.vdd * (1 - value):g}"]
            control += ["op", "let out = v(refp) - v(refn)", f'echo "code {index} $&out"',
                        "destroy all"]
        control.append(".endc")
        body = "\n".join([
            supplies(),
            f"Vcm      cmx  0  {self.cm:.5f}",
            *sources,
            f"Xdac     {thr_ports} {trim_ports} refp refn vdd 0  {self.cell('slicer_dac')}",
            f"Xslref   cmx cmx refp refn lo qr qbr vdd 0 {self.cell('slicer')}",
            "Irefprobe refn refp  dc 0 ac 1e-7",
            *control,
        ])
        folder = self.folder / "dac_maps"
        log = spice.run_ngspice(self.deck(body, "DAC maps from operating points", channels=()),
                                folder, "dac_maps")
        table = _tagged_lines(log)
        if len(table.get("rdac", [])) != 1:
            raise measure.MeasurementError(f"{folder}: rdac not printed")
        if len(table.get("zdac", [])) != 1:
            raise measure.MeasurementError(f"{folder}: zdac not printed")
        if len(table.get("dacm", [])) != 1:
            raise measure.MeasurementError(f"{folder}: dacm not printed")
        self.dac_cm = table["dacm"][0][0]
        if not 0.2 * self.setup.vdd < self.dac_cm < 0.8 * self.setup.vdd:
            raise measure.MeasurementError(f"DAC output common mode of {self.dac_cm:.3f} V")
        self.rdac = table["rdac"][0][0]
        zdac = table["zdac"][0][0]
        if not 100 < self.rdac < 1e7 or not 0 < zdac < self.rdac:
            raise measure.MeasurementError(
                f"DAC output impedance {self.rdac:g} ohm at DC, {zdac:g} ohm at 4 GHz")
        # one pole: each side's capacitance from the differential magnitude at 4 GHz
        self.cdac = 2 * np.sqrt(1 / zdac ** 2 - 1 / self.rdac ** 2) / (2 * np.pi * 4e9)
        values = _indexed(table.get("code", []), len(codes), "DAC code")
        thr, trim, error = maps_from_bit_weights(codes, values)
        self.figures.update({"dac_rout_ohm": self.rdac, "dac_cout_ff": self.cdac * 1e15,
                             "dac_cm_v": self.dac_cm,
                             "dac_superposition_error_mv": error * 1e3,
                             "dac_thr_max_mv": thr[-1] * 1e3, "dac_thr_min_mv": thr[0] * 1e3})
        self.dac_threshold = thr
        self.dac_trim = trim
        return thr, trim

    # -----------------------------------------------------------------------
    # Clock insertion and slicer aperture
    # -----------------------------------------------------------------------

    def clocks(self, centre=0.0):
        """Clock buffer insertion delay and slicer clock-to-aperture delay.

        The input steps come from an ideal source through the gain stage's
        measured output resistance, so the aperture is read against the
        slicer pins' own crossing of centre, which is slicer 0's threshold.
        A coarse sweep over the whole window finds the flip, and a sweep in
        1 ps steps across it gives the aperture.
        """
        coarse = self.aperture_sweep("clocks_coarse", coarse_offsets(), centre)
        # both ends of the window and monotonic decisions
        aperture_from_sweep(coarse["lead"], coarse["caught"])
        fine = self.aperture_sweep("clocks", fine_offsets(coarse["offsets"], coarse["caught"]),
                                   centre)
        self.aperture = aperture_from_sweep(fine["lead"], fine["caught"])
        insertion = float(np.median(coarse["delay0"] + fine["delay0"]))
        insertion180 = float(np.median(coarse["delay180"] + fine["delay180"]))
        self.insertion = insertion
        self.figures.update({
            "clock_insertion_ps": insertion * 1e12,
            "clock_skew_ps": (insertion180 - insertion) * 1e12,
            "slicer_aperture_ps": self.aperture * 1e12,
        })
        return insertion, self.aperture

    def aperture_sweep(self, name, offsets, centre):
        """One run of slicer 0's decisions on input steps offsets[k] ps after cycle k's source edge.

        The step rises at even offsets and falls at odd ones, as in one sweep
        of 1 ps steps, so consecutive offsets must differ by an odd number.
        """
        if len(offsets) < 2 or any((later - earlier) % 2 == 0 or later < earlier
                                   for earlier, later in zip(offsets, offsets[1:])):
            raise ValueError(f"offsets {offsets} do not rise by odd steps")
        # nothing moves before the first clock edge
        first = 0.1e-9
        amplitude = 0.05
        times, values = [0.0], [centre]
        edges = [first + (cycle + 3) * CLOCK_PERIOD for cycle in range(len(offsets))]
        signs = [1 if offset % 2 == 0 else -1 for offset in offsets]
        for edge, offset, sign in zip(edges, offsets, signs):
            times += [edge + offset * 1e-12 - 1e-12, edge + offset * 1e-12 + 1e-12]
            values += [centre - sign * amplitude, centre + sign * amplitude]
        loads = []
        for index in range(6):
            clock = "clk0b" if index < 3 else "clk180b"
            inputs = "inp inn" if index == 0 else "cmin cmin"
            references = "rp rn" if index == 0 else "cmin cmin"
            loads.append(f"Xsl{index} {inputs} {references} {clock} q{index} qb{index} "
                         f"vdd 0 {self.cell('slicer', index)}")
        # the last decision is read a period after its clock pin
        stop = edges[-1] + CLOCK_PERIOD + 50e-12
        lines = [
            supplies(),
            clock_sources(first),
            f"Vcm      cmin  0  {self.cm:.4f}",
            differential_source("step", "inp", "inn", self.cm, times, values, self.rout / 2),
            differential_source("ref", "rp", "rn", self.dac_cm, [0.0], [self.dac_threshold[128]],
                                self.rdac / 2, self.cdac),
            f"Xclock   clk0 clk180 clk0b clk180b vdd 0  {self.cell('clock_buffer')}",
            f"Xdiv     clk0b clk180b lo p0 p90 p180 p270 p45 p135 p225 p315 c2 c1 vdd 0  "
            f"{self.cell('divider')}",
            *loads,
        ]
        waves = self.transient(name, lines, stop,
                               {node: f"v({node})" for node in
                                ("clk0", "clk0b", "q0", "clk180", "clk180b", "inp", "inn")},
                               "clock buffer and aperture block run", channels=())
        time = waves["time"]
        half = self.setup.vdd / 2
        source = measure.crossings(time, waves["clk0"], half)
        buffered = measure.crossings(time, waves["clk0b"], half)
        source180 = measure.crossings(time, waves["clk180"], half)
        buffered180 = measure.crossings(time, waves["clk180b"], half)
        delay0 = edge_delays(source[4:], buffered)
        delay180 = edge_delays(source180[4:], buffered180)
        insertion = float(np.median(delay0))
        signal = waves["inp"] - waves["inn"] - centre
        lead, caught = [], []
        for edge, offset, sign in zip(edges, offsets, signs):
            pin = buffered[np.argmin(np.abs(buffered - (edge + insertion)))]
            crossing = _crossing_near(time, signal, edge + offset * 1e-12, sign > 0)
            value = measure.sample(time, waves["q0"], [pin + CLOCK_PERIOD - 5e-12])[0] > half
            lead.append(crossing - pin)
            caught.append(value == (sign > 0))
        return {"offsets": list(offsets), "lead": lead, "caught": caught,
                "delay0": delay0, "delay180": delay180}

    # -----------------------------------------------------------------------
    # Threshold map through the slicers
    # -----------------------------------------------------------------------

    def threshold_map(self):
        """Slicer thresholds at six codes, fitted onto the DAC maps.

        Each slicer holds one code through the DAC's measured output
        resistance, and the input ramps slowly across each expected threshold
        in turn, from an ideal source through the gain stage's output
        resistance. A fit of offset, gain and cubic term carries the six
        thresholds onto every code.
        """
        references = self.dac_threshold[np.array(MAP_CODES) + 128][list(MAP_ORDER)]
        # An outer threshold moves out by twice the references' common mode
        # over the inputs', so each ramp is centred there.
        widening = 2 * (self.dac_cm - self.cm)
        segments = [(slicer, reference, reference + np.sign(reference) * widening, MAP_SPAN)
                    for slicer, reference in zip(MAP_ORDER, references)]
        measured = self.threshold_ramps("threshold_map", segments, MAP_CYCLES, self.aperture,
                                        settle=MAP_SETTLE)
        coefficients = fit_threshold_map(references, measured)
        self.figures["threshold_gain"] = coefficients[1]
        self.figures["threshold_offset_mv"] = coefficients[0] * 1e3
        residual = measured - threshold_curve(coefficients, references)
        self.figures["threshold_fit_residual_mv"] = float(np.max(np.abs(residual))) * 1e3
        thr_map = threshold_curve(coefficients, self.dac_threshold)
        trim_map = threshold_curve(coefficients, self.dac_trim) - coefficients[0]
        return thr_map * 1e3, trim_map * 1e3

    def threshold_ramps(self, name, segments, cycles, aperture, settle=0.0):
        """Threshold of each segment's slicer, from a rising ramp about the segment's centre.

        segments holds (slicer, reference, centre, span) in time order. A
        slicer's reference moves to its next value at the start of the
        segment after its own. It settles through the DAC's output network
        (about 3 ns at tt), so a slicer's segments must lie several apart.
        The first segment starts settle after the clocks, a whole number of
        clock periods.
        """
        first = 0.4e-9
        segment = cycles * CLOCK_PERIOD
        # The ramps jump between segments a quarter period away from any
        # clock edge, and over 16 ps, because a 2 ps jump stalled the time
        # step at the next clock edge at ff_cold.
        jump = first + settle + CLOCK_PERIOD / 4
        times, values = ramp_points(segments, jump, segment, settle > 0)
        stop = first + settle + len(segments) * segment + 0.3e-9

        held = reference_steps(segments, jump, segment)
        lines = [supplies(), clock_sources(first, start_high=True),
                 differential_source("ramp", "inp", "inn", self.cm, times, values, self.rout / 2),
                 f"Xclock   clk0 clk180 clk0b clk180b vdd 0  {self.cell('clock_buffer')}"]
        for slicer in sorted(held):
            clock = "clk0b" if slicer < 3 else "clk180b"
            lines += [
                differential_source(f"ref{slicer}", f"rp{slicer}", f"rn{slicer}", self.dac_cm,
                                    *held[slicer], self.rdac / 2, self.cdac),
                f"Xsl{slicer} inp inn rp{slicer} rn{slicer} {clock} q{slicer} qb{slicer} vdd 0 "
                f"{self.cell('slicer', slicer)}",
            ]
        probes = {node: f"v({node})" for node in
                  ("clk0b", "clk180b", "inp", "inn", *(f"q{slicer}" for slicer in sorted(held)))}
        waves = self.transient(name, lines, stop, probes, "threshold map block run", channels=())
        time = waves["time"]
        half = self.setup.vdd / 2
        signal = waves["inp"] - waves["inn"]
        measured = []
        for index, (slicer, _, _, _) in enumerate(segments):
            clock = "clk0b" if slicer < 3 else "clk180b"
            edges = measure.crossings(time, waves[clock], half)
            begin = jump + index * segment
            edges = edges[(edges > begin + CLOCK_PERIOD / 2) & (edges < begin + segment - 10e-12)]
            decisions = measure.sample(time, waves[f"q{slicer}"], edges + CLOCK_PERIOD - 5e-12) > half
            inputs = measure.sample(time, signal, edges + aperture)
            try:
                measured.append(threshold_from_ramp(inputs, decisions))
            except measure.MeasurementError as error:
                raise measure.MeasurementError(f"{name} segment {index}, slicer {slicer}: "
                                               f"{error}") from None
        return np.array(measured)

    # -----------------------------------------------------------------------
    # DAC settling
    # -----------------------------------------------------------------------

    def settling(self):
        """Time for a full-scale threshold step to settle within half a step."""
        thr_ports, complement_ports = [], []
        lines = [supplies(), f"Vcm      cmx  0  {self.cm:.4f}"]
        for bit in range(7, -1, -1):
            high, low = ("0", "{vdd}") if bit == 7 else ("{vdd}", "0")
            lines += [f"Vthr{bit}  sthr{bit}  0  pulse({low} {high} 1n 100p 100p 60n 120n)",
                      f"Rthr{bit}  sthr{bit}  thr{bit}  1k",
                      f"Vthr_b{bit}  sthr_b{bit}  0  pulse({high} {low} 1n 100p 100p 60n 120n)",
                      f"Rthr_b{bit}  sthr_b{bit}  thr_b{bit}  1k"]
            thr_ports.append(f"thr{bit}")
            complement_ports.append(f"thr_b{bit}")
        lines += [
            f"Xdac     {' '.join(thr_ports)} {' '.join(complement_ports)} "
            f"{' '.join(dac_code_nodes(0, 0)[16:])} refp refn vdd 0  {self.cell('slicer_dac')}",
            f"Xsl      cmx cmx refp refn lo q qb vdd 0 {self.cell('slicer')}",
        ]
        stop = 46e-9
        # Trapezoidal integration stalls on the full-scale code edge at
        # ff_cold, so this run uses gear, and the codes change in 100 ps,
        # since 20 ps edges stalled gear there too.
        waves = self.transient("settling", lines, stop,
                               {"refp": "v(refp)", "refn": "v(refn)"},
                               "DAC settling block run", channels=(), max_step=5e-12,
                               options=".options method=gear")
        step = abs(self.dac_threshold[-1] - self.dac_threshold[0]) / 255
        settle = settling_time(waves["time"], waves["refp"] - waves["refn"], 1e-9, step / 2)
        self.figures["dac_settle_ns"] = settle * 1e9
        return settle


    # -----------------------------------------------------------------------
    # Model parameters
    # -----------------------------------------------------------------------

    def model_params(self, channels=("channel_8db",)):
        """Every block run of the corner, and the model's parameters of each channel.

        Each run starts once the runs whose results it reads have returned.
        The chain up to the threshold map is the longest, so it is listed
        first and each of its runs takes the worker that its input has just
        freed.
        """
        # the noise module builds on this one's netlist pieces
        from cowlrx import noise

        noise_estimates = functools.partial(noise.estimates, self)
        prbs_runs = [(f"prbs_{channel}", functools.partial(self.prbs, channel), ("boost",))
                     for channel in channels]
        runs = [
            # name             call                  inputs
            ("boost",           self.calibrate,       ()),
            ("operating_point", self.operating_point, ("boost",)),
            ("dac_maps",        self.dac_maps,        ("operating_point",)),
            ("clocks",          self.clocks,          ("operating_point", "dac_maps")),
            ("threshold_map",   self.threshold_map,   ("operating_point", "dac_maps", "clocks")),
            *prbs_runs,
            ("transfer",        self.transfer,        ("boost",)),
            ("settling",        self.settling,        ("operating_point", "dac_maps")),
            ("noise",           noise_estimates,      ("operating_point",)),
        ]
        done = jobs.run(runs)

        thr_map, trim_map = done["threshold_map"]
        estimates = done["noise"]
        results = {}
        for channel in channels:
            prbs_run, _ = done[f"prbs_{channel}"]
            results[channel] = ModelParams(
                corner=self.setup.corner, vdd_v=self.setup.vdd, ui_ps=UI * 1e12,
                prbs=PrbsRun(**prbs_run), transfer=Transfer(**done["transfer"]),
                boost_code=self.boost_code, rc_flip_ns=self.rc_flip_ns,
                thr_map_mv=thr_map, trim_map_mv=trim_map,
                insertion_ps=self.insertion * 1e12, aperture_ps=self.aperture * 1e12,
                settle_ns=done["settling"] * 1e9,
                frontend_noise_mv_rms=estimates.frontend_mv_rms,
                slicer_noise_mv_rms=estimates.slicer_mv_rms,
                sources={**estimates.sources,
                         "prbs": f"PRBS7 block run through {channel}",
                         "thr_map_mv": "DAC bit weights by operating point, slicer fit by ramps"})
            results[channel].to_json(self.folder / f"params_{channel}.json")
        return results


# ---------------------------------------------------------------------------
# Measurements on the block runs
# ---------------------------------------------------------------------------

LOG_TAGS = ("cm", "rout", "highpass", "rdac", "zdac", "dacm", "code")


def sampling_instants(waves, half, aperture, first_centre):
    """Every slicer's sampling instant, both phases in time order, and the index of
    the symbol each one samples, symbol 0 being sampled at first_centre."""
    time = waves["time"]
    instants = np.sort(np.concatenate([measure.crossings(time, waves["clk0b"], half),
                                       measure.crossings(time, waves["clk180b"], half)]))
    instants = instants + aperture
    return instants, np.round((instants - first_centre) / UI).astype(int)


def symbol_samples(waves, half, aperture, first_centre):
    """Slicer input in mV at the sampling instant of each checked symbol, by PRBS7 position.

    Every position of the period must be sampled exactly once.
    """
    instants, index = sampling_instants(waves, half, aperture, first_centre)
    keep = (index >= FILL) & (index < FILL + CHECKED)
    positions = index[keep] % prbs.PERIOD
    if sorted(positions.tolist()) != list(range(prbs.PERIOD)):
        raise measure.MeasurementError(f"{keep.sum()} sampling instants cover "
                                       f"{len(set(positions.tolist()))} of {prbs.PERIOD} "
                                       "PRBS7 positions once each")
    values = np.empty(prbs.PERIOD)
    values[positions] = measure.sample(waves["time"], waves["slice_p"] - waves["slice_n"],
                                       instants[keep]) * 1e3
    return values


def _tagged_lines(log):
    """Lines 'tag number [number]' of a log, by tag."""
    table = {}
    for line in log.splitlines():
        tokens = line.split()
        if len(tokens) < 2 or tokens[0] not in LOG_TAGS:
            continue
        try:
            table.setdefault(tokens[0], []).append([float(token) for token in tokens[1:]])
        except ValueError:
            raise measure.MeasurementError(f"unparsed line: {line.strip()}") from None
    return table


def _indexed(rows, count, name):
    """Values of rows (index, value), every index below count exactly once."""
    values = {}
    for row in rows:
        if len(row) != 2:
            raise measure.MeasurementError(f"{name} row has {len(row)} fields")
        index = int(round(row[0]))
        if index in values:
            raise measure.MeasurementError(f"{name} {index} printed twice")
        values[index] = row[1]
    if sorted(values) != list(range(count)):
        raise measure.MeasurementError(f"{name}: {len(values)} of {count} values printed")
    return np.array([values[index] for index in range(count)])


DAC_CHECK_CODES = [(-128, 0), (127, 0), (-1, 0), (85, 0), (-86, 0), (0, -32), (0, 31), (100, -20)]


def dac_probe_codes():
    """Code zero, each bit alone, then the check codes, as (threshold, trim) pairs."""
    codes = [(0, 0)]
    codes += [(code_value(bit, 8), 0) for bit in range(8)]
    codes += [(0, code_value(bit, 6)) for bit in range(6)]
    return codes + DAC_CHECK_CODES


def code_value(bit, width):
    """Signed code with one bit set."""
    return -(1 << bit) if bit == width - 1 else 1 << bit


def maps_from_bit_weights(codes, values):
    """Threshold and trim maps from the weight of each bit, and the check codes' worst error."""
    values = np.asarray(values, dtype=float)
    if len(values) != len(codes) or len(codes) < 15:
        raise measure.MeasurementError("DAC bit runs are incomplete")
    zero = values[0]
    thr_weights = values[1:9] - zero
    trim_weights = values[9:15] - zero

    def predict(threshold, trim):
        bits_thr = list(reversed(code_bits(threshold, 8)))
        bits_trim = list(reversed(code_bits(trim, 6)))
        return zero + np.dot(bits_thr, thr_weights) + np.dot(bits_trim, trim_weights)

    error = max((abs(predict(*code) - value) for code, value in zip(codes[15:], values[15:])),
                default=0.0)
    lsb = abs(predict(127, 0) - predict(-128, 0)) / 255
    if error > lsb / 2:
        raise measure.MeasurementError(
            f"DAC superposition error {error * 1e3:.2f} mV exceeds half a step")
    thr = np.array([predict(code, 0) for code in range(-128, 128)])
    trim = np.array([predict(0, code) for code in range(-32, 32)]) - zero
    return thr, trim, error


def edge_delays(sources, outputs):
    """Delay from each source edge to the next output edge."""
    delays = []
    for edge in sources:
        later = outputs[outputs > edge]
        if len(later):
            delays.append(float(later[0] - edge))
    if not delays:
        raise measure.MeasurementError("no buffered clock edge follows the source")
    return delays


def _crossing_near(time, signal, instant, rising):
    """Zero crossing of the input step nearest an instant."""
    window = (time > instant - 20e-12) & (time < instant + 40e-12)
    found = measure.crossings(time[window], signal[window], 0.0, rising=rising)
    if len(found) != 1:
        raise measure.MeasurementError(f"input step near {instant * 1e12:.1f} ps not found")
    return found[0]


def aperture_from_sweep(input_lead, caught):
    """Aperture from decisions against the input crossing's time after the clock pin.

    input_lead[k] is the input's zero crossing less the clock pin's crossing
    in cycle k, swept upward; caught[k] says whether the decision took the new
    value. The aperture lies between the last caught and the first missed.
    """
    input_lead = np.asarray(input_lead, dtype=float)
    caught = list(caught)
    if len(caught) != len(input_lead) or len(caught) < 2:
        raise measure.MeasurementError("aperture sweep is empty")
    if not np.all(np.diff(input_lead) > 0):
        raise measure.MeasurementError("aperture sweep is not in rising order")
    if not caught[0] or caught[-1]:
        raise measure.MeasurementError("aperture lies outside the swept offsets")
    flip = caught.index(False)
    if any(caught[flip:]):
        raise measure.MeasurementError("aperture sweep is not monotonic")
    return float((input_lead[flip - 1] + input_lead[flip]) / 2)


def coarse_offsets(first=SWEEP_FIRST_PS, last=SWEEP_LAST_PS, step=COARSE_STEP_PS):
    """Offsets of the coarse aperture sweep in ps, both ends of the window included."""
    if step % 2 == 0:
        raise ValueError("the coarse step must be odd")
    offsets = list(range(first, last, step))
    if (last - offsets[-1]) % 2 == 0:
        offsets.append(last - 1)
    return offsets + [last]


def fine_offsets(offsets, caught, guard=SWEEP_GUARD_PS, first=SWEEP_FIRST_PS, last=SWEEP_LAST_PS):
    """1 ps offsets from the coarse sweep's last caught to its first missed, widened by guard."""
    caught = list(caught)
    if len(caught) != len(offsets) or not caught or not caught[0] or caught[-1]:
        raise measure.MeasurementError("aperture lies outside the coarse sweep")
    flip = caught.index(False)
    return list(range(max(offsets[flip - 1] - guard, first),
                      min(offsets[flip] + guard, last) + 1))


def ramp_points(segments, jump, segment, held=False):
    """Differential input as pwl points, rising across each segment's span in turn.

    segments holds (slicer, reference, centre, span) in time order, and
    segment k runs from jump + k * segment. With held, the input stays at
    the first segment's start until that segment begins.
    """
    if not segments:
        raise measure.MeasurementError("threshold ramps hold no segment")
    times, values = [0.0], [segments[0][2] - segments[0][3] / 2]
    for index, (_, _, centre, span) in enumerate(segments):
        begin = jump + index * segment
        if index or held:
            times.append(begin + 8e-12)
            values.append(centre - span / 2)
        times.append(begin + segment - 8e-12)
        values.append(centre + span / 2)
    return times, values


def reference_steps(segments, jump, segment):
    """Each slicer's reference as pwl points, stepping at the end of its previous segment.

    segments holds (slicer, reference, centre, span) in time order, and
    segment k runs from jump + k * segment.
    """
    held, last = {}, {}
    for index, (slicer, reference, _, _) in enumerate(segments):
        if slicer not in held:
            held[slicer] = ([0.0], [reference])
        elif reference != held[slicer][1][-1]:
            change = jump + (last[slicer] + 1) * segment
            held[slicer][0].extend([change - 8e-12, change + 8e-12])
            held[slicer][1].extend([held[slicer][1][-1], reference])
        last[slicer] = index
    return held


def threshold_from_ramp(inputs, decisions):
    """Input at which a rising ramp first turns the decisions to one, and stays."""
    decisions = np.asarray(decisions, dtype=bool)
    inputs = np.asarray(inputs, dtype=float)
    if len(decisions) < 2 or len(inputs) != len(decisions):
        raise measure.MeasurementError("threshold ramp holds too few decisions")
    if not np.all(np.diff(inputs) > 0):
        raise measure.MeasurementError("threshold ramp is not rising")
    if decisions[0] or not decisions[-1]:
        raise measure.MeasurementError("threshold lies outside its ramp")
    flip = int(np.argmax(decisions))
    if not decisions[flip:].all():
        raise measure.MeasurementError("threshold ramp decisions are not monotonic")
    return float((inputs[flip - 1] + inputs[flip]) / 2)


def fit_threshold_map(references, thresholds):
    """Offset, gain and cubic term of threshold against reference difference."""
    references = np.asarray(references, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if len(references) < 4 or len(references) != len(thresholds):
        raise measure.MeasurementError("threshold map needs four or more points")
    basis = np.column_stack([np.ones_like(references), references, references ** 3])
    coefficients, *_ = np.linalg.lstsq(basis, thresholds, rcond=None)
    if coefficients[1] <= 0:
        raise measure.MeasurementError("threshold falls as the code rises")
    return coefficients


def threshold_curve(coefficients, references):
    references = np.asarray(references, dtype=float)
    return coefficients[0] + coefficients[1] * references + coefficients[2] * references ** 3


def settling_time(time, signal, step_time, tolerance):
    """Last time after a step that the signal lies outside tolerance of its final value."""
    after = time > step_time
    if np.count_nonzero(after) < 2:
        raise measure.MeasurementError("no samples after the step")
    final = signal[-1]
    outside = after & (np.abs(signal - final) > tolerance)
    # the last tenth of the run must lie inside, or the final value is no final value
    tail = time > time[-1] - (time[-1] - step_time) / 10
    if np.any(outside & tail):
        raise measure.MeasurementError("the step had not settled by the end of the run")
    if not outside.any():
        return 0.0
    return float(time[outside][-1] - step_time)
