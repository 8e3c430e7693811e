# ---------------------------------------------------------------------------
# noise.py    slicer and front-end noise estimates from .noise runs
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from cowlrx import blocks, driver, measure, spice

# slicer transient
FIRST_EDGE = 0.3e-9
WINDOW_EDGE = 2                  # clk0b rising edge, the first after the run's own precharge
LATCH_DROP = 0.25                # latch-node fall that closes the window, share of vdd
OUTPUT_STEP = 0.1e-12
MAX_STEP = 0.25e-12

# noise sweeps
LOW_HZ = 1e3
HIGH_HZ = 300e9
POINTS_PER_DECADE = 40
# The hold resistors carry no noise of their own. Through 1 ohm the drains'
# current reads as volts across them, and the drains move by under 0.1 mV.
HOLD_OHMS = 1.0
CLOCK_HIGH = 0.95                # clk0b at the operating point, share of vdd
HOLD_TOLERANCE = 1e-3


@dataclass(frozen=True)
class Estimates:
    frontend_mv_rms: float
    slicer_mv_rms: float
    sources: dict


# ---------------------------------------------------------------------------
# Logs, spectra and integrals
# ---------------------------------------------------------------------------

def printed(log, names):
    """Values of lines 'name number' in a log, each name exactly once."""
    values = {}
    for line in log.splitlines():
        tokens = line.split()
        if not tokens or tokens[0] not in names:
            continue
        if len(tokens) != 2:
            raise measure.MeasurementError(f"unparsed line: {line.strip()}")
        try:
            value = float(tokens[1])
        except ValueError:
            raise measure.MeasurementError(f"unparsed line: {line.strip()}") from None
        if tokens[0] in values:
            raise measure.MeasurementError(f"{tokens[0]} printed twice")
        values[tokens[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasurementError(f"not printed: {', '.join(missing)}")
    return values


def check_solver(log, source="log"):
    """The run must have used the default sparse solver, since KLU breaks .noise."""
    solvers = {line.strip() for line in log.splitlines() if "Direct Linear Solver" in line}
    if not solvers:
        raise measure.MeasurementError(f"{source}: no solver named")
    if any("SPARSE" not in line for line in solvers):
        raise measure.MeasurementError(f"{source}: {sorted(solvers)[0]}")


def read_spectrum(path, names):
    """Frequency and one density column per name, from an ngspice wrdata file."""
    columns = measure.read_wrdata(path, names)
    frequency = columns.pop("time")
    if frequency[0] <= 0:
        raise measure.MeasurementError(f"{path}: frequency starts at {frequency[0]:g} Hz")
    for name, values in columns.items():
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise measure.MeasurementError(f"{path}: {name} holds a zero or undefined density")
    return frequency, columns


def band_rms(frequency, density, low, high):
    """Root of the integral of density squared from low to high.

    The density (V/sqrt(Hz)) is interpolated on log axes at the band edges,
    which must lie inside the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(frequency) < 2 or len(power) != len(frequency):
        raise measure.MeasurementError("noise spectrum holds fewer than two points")
    if not np.all(np.diff(frequency) > 0):
        raise measure.MeasurementError("noise spectrum frequency is not increasing")
    if not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise measure.MeasurementError("noise spectrum holds a zero or undefined density")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise measure.MeasurementError(
            f"band {low:g} to {high:g} Hz lies outside the sweep "
            f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    inside = (frequency > low) & (frequency < high)
    edges = np.exp(np.interp(np.log([low, high]), np.log(frequency), np.log(power)))
    grid = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([[edges[0]], power[inside], [edges[1]]])
    return float(np.sqrt(np.trapezoid(values, grid)))


def window_bandwidth(window):
    """One-sided noise bandwidth of a rectangular integration window."""
    if not window > 0:
        raise measure.MeasurementError(f"integration window {window:g} s")
    return 1.0 / (2.0 * window)


def integration_window(time, clock, latch_cm, vdd, after):
    """Start and end of the first integration after a time.

    It opens as the clock pin rises through half the supply and closes as the
    latch nodes' common mode falls LATCH_DROP of the supply below the supply,
    about a PMOS threshold, where the load pair turns on and regeneration
    takes over.
    """
    rising = measure.crossings(time, clock, vdd / 2)
    rising = rising[rising > after]
    if not len(rising):
        raise measure.MeasurementError("no clock edge opens an integration window")
    start = rising[0]
    falling = measure.crossings(time, latch_cm, vdd * (1 - LATCH_DROP), rising=False)
    falling = falling[falling > start]
    if not len(falling):
        raise measure.MeasurementError("the latch nodes do not fall after the clock edge")
    end = falling[0]
    if end - start > blocks.UI:
        raise measure.MeasurementError(
            f"integration window {(end - start) * 1e12:.1f} ps outlasts the clock's high phase")
    return float(start), float(end)


# ---------------------------------------------------------------------------
# Slicer in its integration phase
# ---------------------------------------------------------------------------

def _slicer_lines(runs, clocks):
    """Slicer 0 at cm through the gain stage's impedance, on the real clock buffer."""
    half = runs.rout / 2
    lines = [blocks.supplies(), clocks,
             "Xclock   clk0 clk180 clk0b clk180b vdd 0  clock_buffer",
             f"Vcm      cmx  0  {runs.cm:.5f}",
             "Vin      inx  cmx  dc 0 ac 1"]
    # Vin drives inp alone. The slicer is symmetric, so the half of it that
    # is common mode gives no difference of drain currents.
    # The impedances stand in for the gain stage, whose noise is counted in
    # the front end's run, so they carry none here.
    for name in ("inp", "inn", "refp", "refn"):
        source = "inx" if name == "inp" else "cmx"
        lines.append(f"R{name:<7} {source}  {name}  {half:.1f}  noisy=0")
    lines.append("Xsl0     inp inn refp refn clk0b q0 qb0 vdd 0 slicer")
    for index in range(1, 6):
        clock = "clk0b" if index < 3 else "clk180b"
        lines.append(f"Xsl{index}     cmx cmx cmx cmx {clock} q{index} qb{index} vdd 0 slicer")
    return lines


def slicer_window(runs):
    """Integration window and mid-window node voltages from a transient of the slicer."""
    # half a period past the window's clock edge, where the window has closed
    stop = FIRST_EDGE + (WINDOW_EDGE - 0.5) * blocks.CLOCK_PERIOD
    names = ("clk", "xp", "xn", "setb", "resetb")
    vectors = "v(clk0b) v(xsl0.xp) v(xsl0.xn) v(xsl0.setb) v(xsl0.resetb)"
    lines = _slicer_lines(runs, blocks.clock_sources(FIRST_EDGE, start_high=True))
    body = "\n".join([*lines,
                      f".tran {OUTPUT_STEP * 1e12:g}p {stop * 1e12:.0f}p 0 {MAX_STEP * 1e12:g}p",
                      ".control", "run", f"linearize {vectors}",
                      f"wrdata slicer_window.txt {vectors}", ".endc"])
    folder = runs.folder / "slicer_window"
    spice.run_ngspice(runs.deck(body, "slicer integration window", channels=()), folder,
                      "slicer_window")
    waves = measure.read_wrdata(folder / "slicer_window.txt", names)
    time = waves["time"]
    vdd = runs.setup.vdd
    latch = (waves["setb"] + waves["resetb"]) / 2
    after = FIRST_EDGE + (WINDOW_EDGE - 1.5) * blocks.CLOCK_PERIOD
    start, end = integration_window(time, waves["clk"], latch, vdd, after)
    middle = (start + end) / 2
    drains = float(measure.sample(time, (waves["xp"] + waves["xn"]) / 2, [middle])[0])
    latch_mid = float(measure.sample(time, latch, [middle])[0])
    if not 0 < drains < latch_mid:
        raise measure.MeasurementError(
            f"drains at {drains:.3f} V and latch nodes at {latch_mid:.3f} V mid-window")
    return {"start": start, "end": end, "drains": drains, "latch": latch_mid}


def dc_clocks(vdd):
    """clk0 high, so slicer 0 sits in its integration phase, and clk180 low."""
    return "\n".join([
        f"Vsrc0    src0    0  dc {vdd:g}",
        "Vsrc180  src180  0  dc 0",
        "Rsrc0    src0    clk0    50",
        "Rsrc180  src180  clk180  50",
    ])


def slicer_noise(runs):
    """Input-referred rms noise of slicer 0 over its integration window's noise bandwidth.

    The drains are held at their mid-window voltage and the latch nodes at
    theirs, since with the clock high and nothing held the latch has no DC
    state but a decided or metastable one. The noise is read as the
    difference of the drains' currents and referred to the slicer pins.
    """
    if not hasattr(runs, "rout"):
        runs.operating_point()
    window = slicer_window(runs)
    holds = [f"Vhxp     hxp     0  dc {window['drains']:.5f}",
             f"Vhxn     hxn     0  dc {window['drains']:.5f}",
             f"Vhlatch  hlatch  0  dc {window['latch']:.5f}",
             f"Rhxp     hxp     xsl0.xp      {HOLD_OHMS:g}  noisy=0",
             f"Rhxn     hxn     xsl0.xn      {HOLD_OHMS:g}  noisy=0",
             f"Rhsetb   hlatch  xsl0.setb    {HOLD_OHMS:g}  noisy=0",
             f"Rhresetb hlatch  xsl0.resetb  {HOLD_OHMS:g}  noisy=0"]
    sweep = f"dec {POINTS_PER_DECADE} {LOW_HZ:g} {HIGH_HZ:g}"
    control = [".control", "op",
               "let clock = v(clk0b)",
               "let drains = (v(xsl0.xp) + v(xsl0.xn)) / 2",
               "let tail = -(i(vhxp) + i(vhxn))",
               'echo "clock $&clock"', 'echo "drains $&drains"', 'echo "tail $&tail"',
               f"noise v(xsl0.xp, xsl0.xn) vin {sweep}",
               "setplot noise1",
               "wrdata slicer_noise.txt inoise_spectrum",
               f"ac {sweep}",
               "let pins = mag(v(inp) - v(inn))",
               "wrdata slicer_pins.txt pins",
               ".endc"]
    lines = _slicer_lines(runs, dc_clocks(runs.setup.vdd)) + holds + control
    folder = runs.folder / "slicer_noise"
    log = spice.run_ngspice(runs.deck("\n".join(lines), "slicer integration-phase noise",
                                      channels=()), folder, "slicer_noise")
    check_solver(log, folder)
    state = printed(log, ("clock", "drains", "tail"))
    if state["clock"] < CLOCK_HIGH * runs.setup.vdd:
        raise measure.MeasurementError(f"slicer clock at {state['clock']:.3f} V, tail not on")
    if abs(state["drains"] - window["drains"]) > HOLD_TOLERANCE:
        raise measure.MeasurementError(f"drains at {state['drains']:.4f} V, not held")
    if state["tail"] <= 0:
        raise measure.MeasurementError(f"tail current {state['tail']:g} A")

    frequency, spectra = read_spectrum(folder / "slicer_noise.txt", ["inoise"])
    pin_frequency, pins = read_spectrum(folder / "slicer_pins.txt", ["pins"])
    # the two sweeps step by slightly different factors
    if not (np.isclose(pin_frequency[0], frequency[0], rtol=1e-3)
            and pin_frequency[-1] >= frequency[-1]):
        raise measure.MeasurementError(f"{folder}: the ac sweep does not cover the noise sweep")
    gain = np.interp(np.log(frequency), np.log(pin_frequency), pins["pins"])
    density = spectra["inoise"] * gain
    window_s = window["end"] - window["start"]
    bandwidth = window_bandwidth(window_s)
    rms = band_rms(frequency, density, LOW_HZ, bandwidth)
    flat = float(np.interp(np.log(1e9), np.log(frequency), density))
    runs.figures.update({
        "slicer_noise_mv_rms": rms * 1e3,
        "slicer_window_ps": window_s * 1e12,
        "slicer_noise_bandwidth_ghz": bandwidth / 1e9,
        "slicer_noise_density_nv": flat * 1e9,
        "slicer_noise_drains_v": window["drains"],
        "slicer_noise_tail_ua": state["tail"] * 1e6,
    })
    return rms, window_s


# ---------------------------------------------------------------------------
# Front end on its linear path
# ---------------------------------------------------------------------------

def frontend_noise(runs, bandwidth, channel="channel_8db"):
    """Differential rms noise at the slicer inputs from LOW_HZ to bandwidth.

    The far-end driver's 50 ohm sides, the channel with its pads, the
    termination, CTLE and gain stage all add their own noise, and the six
    slicers load the gain stage.
    """
    body = "\n".join([
        blocks.supplies(),
        driver.netlist([], blocks.START),
        "Xdrv     dp dn vdd_far  far_end_driver",
        blocks.front_end(channel, runs.boost_code),
        *blocks.idle_slicers(),
        "Ifar     dp dn  dc 0 ac 1m",
        ".control",
        f"noise v(slice_p, slice_n) ifar dec {POINTS_PER_DECADE} {LOW_HZ:g} {HIGH_HZ:g}",
        "setplot noise1",
        "wrdata frontend_noise.txt onoise_spectrum",
        ".endc",
    ])
    folder = runs.folder / "frontend_noise"
    log = spice.run_ngspice(runs.deck(body, "front-end noise", channels=(channel,)), folder,
                            "frontend_noise")
    check_solver(log, folder)
    frequency, spectra = read_spectrum(folder / "frontend_noise.txt", ["onoise"])
    rms = band_rms(frequency, spectra["onoise"], LOW_HZ, bandwidth)
    runs.figures.update({
        "frontend_noise_mv_rms": rms * 1e3,
        "frontend_noise_density_nv": float(np.interp(np.log(1e9), np.log(frequency),
                                                     spectra["onoise"])) * 1e9,
    })
    return rms


def estimates(runs, channel="channel_8db"):
    """Both noise figures of the corner, in mV rms at the slicer inputs, with their sources."""
    slicer, window = slicer_noise(runs)
    bandwidth = window_bandwidth(window)
    frontend = frontend_noise(runs, bandwidth, channel)
    band = f"{LOW_HZ / 1e3:g} kHz to {bandwidth / 1e9:.0f} GHz"
    return Estimates(
        frontend_mv_rms=frontend * 1e3, slicer_mv_rms=slicer * 1e3,
        sources={
            "frontend_noise_mv_rms":
                f"estimate, .noise of driver, {channel}, termination, CTLE and gain stage "
                f"with six slicers as load, differential at the slicer inputs, {band}",
            "slicer_noise_mv_rms":
                f"estimate, .noise of slicer 0 with the clock high and drains held at mid-window, "
                f"input-referred at its pins, {band}, the noise bandwidth of its "
                f"{window * 1e12:.1f} ps integration window in a transient",
        })
