# ---------------------------------------------------------------------------
# lane.py    whole-lane bench: block runs, clock placement, PRBS7 run
# ---------------------------------------------------------------------------

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from cowlrx import driver, measure, prbs, spice

ROOT = spice.ROOT
UI = driver.UI
CLOCK_PERIOD = 2 * UI
FILL = 32                        # symbols that fill the ISI
CHECKED = prbs.PERIOD            # one full PRBS7 period
FLUSH = 16                       # symbols that flush the demultiplexers
SYMBOLS = FILL + CHECKED + FLUSH
SEED = 0x7F
START = 1.0e-9                   # first symbol edge at the driver
RESET_RELEASE = 0.6e-9
BIAS_CURRENT = 100e-6
CLOCK_RAMP = 10e-12 / 0.6
BIT_RATE = 2 / UI
# Slicer-input samples moved by under 0.3 mV against a 1 ps limit, at half
# the run time; 4 ps moved them by up to 2.6 mV.
MAX_STEP = 2e-12
NOMINAL_LSB = 3.5e-3
BEHAVIOURAL = ROOT / "benches" / "behavioural"

# waveforms of the lane run, by name, and the vectors that they read
LANE_PROBES = {"clk2g": "v(clk2g)", "slice_p": "v(xslice.slice_p)",
               "slice_n": "v(xslice.slice_n)", "clk0b": "v(xslice.clk0b)",
               "clk180b": "v(xslice.clk180b)",
               **{f"d{bit}": f"v(d{bit})" for bit in range(24)},
               "supply": "i(vdd)"}


# ---------------------------------------------------------------------------
# Netlist pieces
# ---------------------------------------------------------------------------

def code_bits(code, width):
    """Two's-complement bits, MSB first."""
    if not -(1 << (width - 1)) <= code < (1 << (width - 1)):
        raise ValueError(f"code {code} outside {width} bits")
    value = code & ((1 << width) - 1)
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def dac_ports(threshold, trim):
    bits = code_bits(threshold, 8) + code_bits(trim, 6)
    return " ".join("hi" if bit else "lo" for bit in bits)


def clock_sources(first_edge, name0="clk0", name180="clk180"):
    """8 GHz bench clocks through 50 ohm, clk0 crossing half supply at first_edge."""
    delay = first_edge - CLOCK_RAMP / 2
    while delay < 0:
        delay += CLOCK_PERIOD
    width = UI - CLOCK_RAMP
    return "\n".join([
        f"Vsrc0    src0    0  pulse(0 {{vdd}} {delay * 1e12:.3f}p {CLOCK_RAMP * 1e12:.3f}p "
        f"{CLOCK_RAMP * 1e12:.3f}p {width * 1e12:.3f}p {CLOCK_PERIOD * 1e12:.3f}p)",
        f"Vsrc180  src180  0  pulse(0 {{vdd}} {(delay + UI) * 1e12:.3f}p {CLOCK_RAMP * 1e12:.3f}p "
        f"{CLOCK_RAMP * 1e12:.3f}p {width * 1e12:.3f}p {CLOCK_PERIOD * 1e12:.3f}p)",
        f"Rsrc0    src0    {name0}    50",
        f"Rsrc180  src180  {name180}  50",
    ])


def supplies(node="vdd"):
    return "\n".join([
        f"Vdd      {node}  0  {{vdd}}",
        "Vfar     vdd_far  0  {vdd_far}",
        "Vhi      hi       0  {vdd}",
        "Vlo      lo       0  0",
        f"Iibias   {node}  ibias  {BIAS_CURRENT * 1e6:g}u",
    ])


class Bench:
    """One corner's runs, in one folder."""

    def __init__(self, folder, corner="tt", behavioural=False, channel="channel_8db",
                 vdd_far=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        cells = None if not behavioural else []
        self.setup = spice.Setup.from_environment(self.folder, corner, cells=cells)
        self.behavioural = behavioural
        self.channel = channel
        self.vdd_far = vdd_far if vdd_far is not None else self.setup.vdd
        self.levels = prbs.pam4_levels(SYMBOLS, SEED)
        self.figures = {}

    # deck around a body, with the cells of this bench
    def deck(self, body, title):
        includes = []
        if self.behavioural:
            includes += [BEHAVIOURAL / "models.sp"] + sorted(
                path for path in BEHAVIOURAL.glob("*.sp") if path.name != "models.sp")
        includes.append(ROOT / "circuits" / "rx_slice.sp")
        includes.append(ROOT / "benches" / f"{self.channel}.sp")
        text = "\n".join(f'.include "{path}"' for path in includes)
        cells = "" if self.behavioural else f'.include "{self.setup.netlist}"\n'
        return (f"{title}\n.include \"{self.setup.header}\"\n{cells}{text}\n"
                f".param vdd_far={self.vdd_far}\n{body}\n.end\n")

    def transient(self, name, lines, stop, probes, title):
        """Run a transient in its own folder and return the probed waveforms.

        probes maps each waveform's name to the ngspice vector that it reads.
        """
        vectors = " ".join(probes.values())
        body = "\n".join([*lines,
                          f".tran 1p {stop * 1e12:.0f}p 0 {MAX_STEP * 1e12:g}p",
                          ".control", "run", f"linearize {vectors}",
                          f"wrdata {name}.txt {vectors}", ".endc"])
        spice.run_ngspice(self.deck(body, title), self.folder / name, name)
        return measure.read_wrdata(self.folder / name / f"{name}.txt", list(probes))

    # -----------------------------------------------------------------------
    # Block runs
    # -----------------------------------------------------------------------

    def frontend(self):
        """Slicer-input waveform of the PRBS7 pattern, slicers idle as load."""
        # the slicers load the gain stage; their references sit at cm, as
        # the DACs put them at code zero
        loads = [f"Xsl{index} slice_p slice_n cm cm lo q{index} qb{index} vdd 0 slicer"
                 for index in range(6)]
        stop = START + SYMBOLS * UI + 0.3e-9
        lines = [
            supplies(),
            driver.netlist(self.levels, START),
            "Xdrv     dp dn vdd_far  far_end_driver",
            f"Xch      dp dn pad_p pad_n  {self.channel}",
            "Xterm    pad_p pad_n vdd  rx_term",
            "Xctle    pad_p pad_n ctle_p ctle_n ibias vdd 0  ctle",
            "Xgain    ctle_p ctle_n lo slice_p slice_n cm vdd 0  gain_stage",
            *loads,
        ]
        waves = self.transient("frontend", lines, stop,
                               {name: f"v({name})" for name in ("slice_p", "slice_n", "cm")},
                               "frontend block run")
        signal = waves["slice_p"] - waves["slice_n"]
        delay, best, _, _ = measure.eye_centre_delay(
            waves["time"], signal, self.levels, START, UI, FILL, CHECKED)
        index = np.arange(FILL, FILL + CHECKED)
        values = measure.sample(waves["time"], signal, START + index * UI + delay)
        self.eye_delay = delay
        self.thresholds = measure.eye_centres(values, self.levels[index])
        self.input_cm = float(np.mean((waves["slice_p"] + waves["slice_n"]) / 2))
        self.figures.update({
            "frontend_eye_min_mv": best * 1e3,
            "eye_centre_delay_ps": delay * 1e12,
            "frontend_input_cm_v": self.input_cm,
        })
        for eye, value in enumerate(self.thresholds):
            self.figures[f"eye{eye}_centre_mv"] = value * 1e3
        for level, value in enumerate(measure.level_means(values, self.levels[index])):
            self.figures[f"level{level}_mean_mv"] = value * 1e3
        return delay

    def clocks(self):
        """Clock buffer insertion delay and slicer clock-to-aperture delay."""
        # input steps from 24 ps before to 47 ps after each source edge,
        # which holds the buffer's insertion and the aperture at every corner
        cycles = 72
        offsets = (np.arange(cycles) - 24) * 1e-12
        first = 0.5e-9
        amplitude = 0.05
        points = ["0 0"]
        for cycle, offset in enumerate(offsets):
            sign = 1 if cycle % 2 == 0 else -1
            edge = first + (cycle + 3) * CLOCK_PERIOD + offset
            points.append(f"{(edge - 1e-12) * 1e12:.3f}p {-sign * amplitude:g}")
            points.append(f"{(edge + 1e-12) * 1e12:.3f}p {sign * amplitude:g}")
        loads = []
        for index in range(6):
            clock = "clk0b" if index < 3 else "clk180b"
            inputs = "inp inn" if index == 0 else "cmin cmin"
            loads.append(f"Xsl{index} {inputs} cmin cmin {clock} q{index} qb{index} "
                         f"vdd 0 slicer")
        stop = first + (cycles + 4) * CLOCK_PERIOD
        step = ", ".join(point.replace(" ", ", ") for point in points)
        lines = [
            supplies(),
            clock_sources(first),
            f"Vcm      cmin  0  {self.input_cm:.4f}",
            f"Bstep    inp   cmin  V = 0.5 * pwl(time, {step})",
            f"Bstepn   inn   cmin  V = -0.5 * pwl(time, {step})",
            "Xclock   clk0 clk180 clk0b clk180b vdd 0  clock_buffer",
            "Xdiv     clk0b clk180b lo c4a c4b c2 c1 vdd 0  divider",
            *loads,
        ]
        waves = self.transient("clocks", lines, stop,
                               {name: f"v({name})" for name in
                                ("clk0", "clk0b", "q0", "clk180", "clk180b")},
                               "clock buffer and aperture block run")
        time = waves["time"]
        half = self.setup.vdd / 2
        source = measure.crossings(time, waves["clk0"], half)
        buffered = measure.crossings(time, waves["clk0b"], half)
        source180 = measure.crossings(time, waves["clk180"], half)
        buffered180 = measure.crossings(time, waves["clk180b"], half)
        insertion = _paired_delay(source[4:], buffered)
        insertion180 = _paired_delay(source180[4:], buffered180)
        # decision of each cycle, read just before the next edge
        after = []
        for cycle, offset in enumerate(offsets):
            edge_time = first + (cycle + 3) * CLOCK_PERIOD
            pin = buffered[np.argmin(np.abs(buffered - (edge_time + insertion)))]
            value = measure.sample(time, waves["q0"], [pin + CLOCK_PERIOD - 5e-12])[0] > half
            sign = 1 if cycle % 2 == 0 else -1
            after.append(value == (sign > 0))
        if not after[0] or after[-1]:
            raise measure.MeasurementError("aperture lies outside the swept offsets")
        flip = after.index(False)
        if any(after[flip:]):
            raise measure.MeasurementError("aperture sweep is not monotonic")
        # the input moved at edge + offset; the pin crossed at edge + insertion
        crossing = (offsets[flip - 1] + offsets[flip]) / 2
        self.aperture = crossing - insertion
        self.insertion = insertion
        self.figures.update({
            "clock_insertion_ps": insertion * 1e12,
            "clock_skew_ps": (insertion180 - insertion) * 1e12,
            "slicer_aperture_ps": self.aperture * 1e12,
        })

    def threshold_map(self):
        """Codes at the measured eye centres, checked on the DAC and slicer together."""
        targets = self.thresholds
        # the DAC's ladders run from vdd, so its step follows the supply
        lsb = NOMINAL_LSB * self.setup.vdd / 0.7
        codes = [int(round(value / lsb)) for value in targets]
        for attempt in range(2):
            measured = self._ramp_thresholds(codes, targets, f"map{attempt}")
            errors = targets - measured
            steps = [int(round(error / lsb)) for error in errors]
            if not any(steps):
                break
            codes = [code + step for code, step in zip(codes, steps)]
        else:
            measured = self._ramp_thresholds(codes, targets, "map2")
        self.codes = codes
        for eye, (code, value) in enumerate(zip(codes, measured)):
            self.figures[f"code{eye}"] = code
            self.figures[f"code{eye}_threshold_mv"] = value * 1e3

    def _ramp_thresholds(self, codes, targets, name):
        cycles = 96
        span = 0.048
        first = 0.4e-9
        stop = first + cycles * CLOCK_PERIOD + 0.2e-9
        lines = [supplies(), clock_sources(first),
                 f"Vcm      cmin  0  {self.input_cm:.4f}",
                 "Xclock   clk0 clk180 clk0b clk180b vdd 0  clock_buffer"]
        for index, (code, target) in enumerate(zip(codes, targets)):
            low = target - span / 2
            lines += [
                f"Bin{index}  in{index}p  cmin  V = 0.5 * ({low:.5f} + {span:.5f} * "
                f"max(0, time - {first:g}) / {cycles * CLOCK_PERIOD:g})",
                f"Bin{index}n in{index}n  cmin  V = -0.5 * ({low:.5f} + {span:.5f} * "
                f"max(0, time - {first:g}) / {cycles * CLOCK_PERIOD:g})",
                f"Xdac{index} {dac_ports(code, 0)} cmin rp{index} rn{index} vdd 0 slicer_dac",
                f"Xsl{index} in{index}p in{index}n rp{index} rn{index} clk0b q{index} qb{index} "
                f"vdd 0 slicer",
            ]
        waves = self.transient(name, lines, stop,
                               {probe: f"v({probe})" for probe in ("clk0b", "q0", "q1", "q2")},
                               "threshold map block run")
        time = waves["time"]
        half = self.setup.vdd / 2
        edges = measure.crossings(time, waves["clk0b"], half)
        edges = edges[(edges > first + 20e-12) & (edges < stop - CLOCK_PERIOD)]
        measured = []
        for index, target in enumerate(targets):
            decisions = measure.sample(time, waves[f"q{index}"], edges + CLOCK_PERIOD - 5e-12) > half
            if decisions[0] or not decisions[-1]:
                raise measure.MeasurementError(
                    f"threshold of code {codes[index]} lies outside its ramp")
            flip = int(np.argmax(decisions))
            instant = (edges[flip - 1] + edges[flip]) / 2 + self.aperture
            ramp = target - span / 2 + span * max(0.0, instant - first) / (cycles * CLOCK_PERIOD)
            measured.append(ramp)
        return np.array(measured)

    # -----------------------------------------------------------------------
    # Whole lane
    # -----------------------------------------------------------------------

    def lane(self):
        thresholds = self.codes
        threshold_ports = []
        for slicer in range(5, -1, -1):
            bits = code_bits(thresholds[slicer % 3], 8)
            threshold_ports += ["hi" if bit else "lo" for bit in bits]
        trim_ports = ["lo"] * 36
        data_ports = [f"d{bit}" for bit in range(23, -1, -1)]
        first_edge = START + self.eye_delay - self.aperture - self.insertion
        stop = START + SYMBOLS * UI + 1.0e-9
        # ngspice puts braces round a node named as a parameter on an
        # instance line of a hundred nodes or more, so the supply is renamed
        lines = [
            supplies("vdd_slice"),
            driver.netlist(self.levels, START),
            clock_sources(first_edge),
            f"Vrst     rst_src  0  pwl(0 0 {RESET_RELEASE * 1e12:.0f}p 0 "
            f"{RESET_RELEASE * 1e12 + 20:.0f}p {{vdd}})",
            "Rrst     rst_src  rst_n  1k",
            "Xdrv     dp dn vdd_far  far_end_driver",
            f"Xch      dp dn pad_p pad_n  {self.channel}",
            "Xslice   pad_p pad_n clk0 clk180 ibias lo rst_n",
            "+ " + " ".join(trim_ports),
            "+ " + " ".join(threshold_ports),
            "+ " + " ".join(data_ports),
            "+ clk2g clk1g vdd_slice 0  rx_slice",
            *[f"Cload{bit} d{bit} 0 0.5f" for bit in range(24)],
            "Cload_clk2g clk2g 0 0.5f",
            "Cload_clk1g clk1g 0 0.5f",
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
        instants = np.sort(np.concatenate([
            measure.crossings(time, waves["clk0b"], half),
            measure.crossings(time, waves["clk180b"], half)])) + self.aperture
        symbol_index = np.round((instants - START - self.eye_delay) / UI).astype(int)
        keep = (symbol_index >= FILL) & (symbol_index < FILL + CHECKED)
        values = measure.sample(time, signal, instants[keep])
        heights = measure.eye_heights(values, self.levels[symbol_index[keep]])
        energy = measure.energy_per_bit(time, -waves["supply"], self.setup.vdd,
                                        START + FILL * UI, START + (FILL + CHECKED) * UI, BIT_RATE)
        self.figures.update({
            "symbol_errors": errors,
            "symbols_checked": checked,
            "received_lag_symbols": lag,
            "eye_height_min_mv": heights.min() * 1e3,
            "energy_pj_per_bit": energy * 1e12,
        })
        for eye, value in enumerate(heights):
            self.figures[f"eye{eye}_height_mv"] = value * 1e3


def _paired_delay(sources, outputs):
    """Median delay from each source edge to the next output edge."""
    delays = []
    for edge in sources:
        later = outputs[outputs > edge]
        if len(later):
            delays.append(later[0] - edge)
    if not delays:
        raise measure.MeasurementError("no buffered clock edge follows the source")
    return float(np.median(delays))


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the whole lane at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--behavioural", action="store_true")
    parser.add_argument("--channel", default="channel_8db")
    parser.add_argument("--vdd-far", type=float, default=None)
    parser.add_argument("--out", default=None)
    parser.add_argument("--stop-after", choices=["frontend", "clocks", "map"], default=None)
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or
                  ROOT / "build" / "lane" / (args.corner + ("_bhv" if args.behavioural else "")))
    bench = Bench(folder, args.corner, args.behavioural, args.channel, args.vdd_far)
    try:
        bench.frontend()
        if args.stop_after != "frontend":
            bench.clocks()
        if args.stop_after not in ("frontend", "clocks"):
            bench.threshold_map()
        if args.stop_after is None:
            bench.lane()
    except (spice.SimulationError, measure.MeasurementError) as error:
        for name, value in bench.figures.items():
            print(f"{name} = {value:g}")
        print(f"lane failed: {error}", file=sys.stderr)
        return 1
    for name, value in bench.figures.items():
        print(f"{name} = {value:g}")
    (folder / "figures.json").write_text(json.dumps(bench.figures, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
