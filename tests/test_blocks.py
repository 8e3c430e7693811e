# ---------------------------------------------------------------------------
# test_blocks.py    known-answer tests of the block-run measurements
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from cowlrx import blocks, lane, measure, spice, training, wires


def captured_transient(runs, monkeypatch, call):
    """The deck lines, stop time and probes of the one transient that call makes."""
    captured = {}

    def transient(name, lines, stop, probes, title, **settings):
        captured.update(lines="\n".join(lines).splitlines(), stop=stop, probes=probes)
        raise measure.MeasurementError("captured")

    monkeypatch.setattr(runs, "transient", transient)
    with pytest.raises(measure.MeasurementError, match="captured"):
        call()
    return captured


# ---------------------------------------------------------------------------
# Aperture and threshold ramps
# ---------------------------------------------------------------------------

def test_aperture_between_last_caught_and_first_missed():
    lead = np.arange(-10, 10) * 1e-12
    caught = lead < 3.5e-12
    assert blocks.aperture_from_sweep(lead, caught) == pytest.approx(3.5e-12)


def test_aperture_outside_sweep_fails():
    lead = np.arange(5) * 1e-12
    with pytest.raises(measure.MeasurementError, match="outside"):
        blocks.aperture_from_sweep(lead, [True] * 5)
    with pytest.raises(measure.MeasurementError, match="outside"):
        blocks.aperture_from_sweep(lead, [False] * 5)


def test_aperture_not_monotonic_fails():
    lead = np.arange(5) * 1e-12
    with pytest.raises(measure.MeasurementError, match="monotonic"):
        blocks.aperture_from_sweep(lead, [True, False, True, False, False])


def test_coarse_sweep_holds_both_ends_in_odd_steps():
    offsets = blocks.coarse_offsets()
    assert offsets == [-24, -17, -10, -3, 4, 11, 18, 25, 32, 39, 46, 47]
    assert blocks.coarse_offsets(-24, 47, 9)[-3:] == [39, 46, 47]
    with pytest.raises(ValueError):
        blocks.coarse_offsets(-24, 47, 8)


def test_fine_sweep_spans_the_coarse_flip_with_guard():
    offsets = blocks.coarse_offsets()
    caught = [offset < 15 for offset in offsets]
    assert blocks.fine_offsets(offsets, caught) == list(range(10, 20))
    caught = [offset < 47 for offset in offsets]
    assert blocks.fine_offsets(offsets, caught) == [45, 46, 47]
    caught = [offset < -20 for offset in offsets]
    assert blocks.fine_offsets(offsets, caught) == list(range(-24, -15))


@pytest.mark.parametrize("caught", [[True] * 12, [False] * 12, [True] * 11])
def test_fine_sweep_without_a_coarse_flip_fails(caught):
    with pytest.raises(measure.MeasurementError, match="outside"):
        blocks.fine_offsets(blocks.coarse_offsets(), caught)


def sweep_result(offsets, flip_ps, delay_ps=9.0, skew_ps=0.5):
    """Sweep of a slicer that takes steps up to flip_ps after the source edge."""
    return {"offsets": list(offsets), "lead": [(offset - delay_ps) * 1e-12 for offset in offsets],
            "caught": [offset < flip_ps for offset in offsets],
            "delay0": [delay_ps * 1e-12] * 3, "delay180": [(delay_ps + skew_ps) * 1e-12] * 3}


def clock_runs(tmp_path, monkeypatch, coarse_flip_ps, fine_flip_ps):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    runs = blocks.BlockRuns(tmp_path, "tt")
    sweeps = []

    def aperture_sweep(name, offsets, centre):
        flip = coarse_flip_ps if name == "clocks_coarse" else fine_flip_ps
        sweeps.append(list(offsets))
        return sweep_result(offsets, flip)

    monkeypatch.setattr(runs, "aperture_sweep", aperture_sweep)
    return runs, sweeps


def test_clocks_read_the_aperture_from_the_fine_sweep(tmp_path, monkeypatch):
    runs, sweeps = clock_runs(tmp_path, monkeypatch, 14.6, 14.6)
    insertion, aperture = runs.clocks()
    assert sweeps == [blocks.coarse_offsets(), list(range(10, 20))]
    assert aperture == pytest.approx(5.5e-12)
    assert insertion == pytest.approx(9e-12)
    assert runs.figures["clock_skew_ps"] == pytest.approx(0.5)


@pytest.mark.parametrize("fine_flip_ps", [9.5, 20.5])
def test_clocks_fail_when_the_aperture_leaves_the_fine_sweep(tmp_path, monkeypatch, fine_flip_ps):
    runs, _ = clock_runs(tmp_path, monkeypatch, 14.6, fine_flip_ps)
    with pytest.raises(measure.MeasurementError, match="outside"):
        runs.clocks()


def test_aperture_sweep_needs_odd_steps(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    runs = blocks.BlockRuns(tmp_path, "tt")
    for offsets in ([0, 2, 3], [3, 2], [0]):
        with pytest.raises(ValueError):
            runs.aperture_sweep("clocks", offsets, 0.0)


def test_aperture_sweep_steps_at_each_offset_rising_at_even_ones(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    runs = blocks.BlockRuns(tmp_path, "tt")
    runs.cm, runs.rout, runs.dac_cm, runs.rdac, runs.cdac = 0.35, 400.0, 0.35, 8e4, 80e-15
    runs.dac_threshold = np.zeros(256)
    captured = captured_transient(runs, monkeypatch, lambda: runs.aperture_sweep("clocks", [-3, 4, 11], 0.0))
    source = next(line for line in captured["lines"] if line.startswith("Vstepp"))
    points = source[source.index("pwl(") + 4:-1].replace("p", "").split()
    times = np.array(points[0::2], dtype=float)
    values = np.array(points[1::2], dtype=float) - 0.35
    edges = 100 + (np.arange(3) + 3) * 125 + np.array([-3, 4, 11])
    assert times[1:] == pytest.approx(np.ravel(np.column_stack([edges - 1, edges + 1])))
    assert np.sign(values[2::2]) == pytest.approx([-1, 1, -1])
    assert captured["stop"] == pytest.approx((100 + 5 * 125 + 125 + 50) * 1e-12)


def test_threshold_from_rising_ramp():
    inputs = np.linspace(-0.02, 0.02, 41) + 0.1
    decisions = inputs > 0.1035
    assert blocks.threshold_from_ramp(inputs, decisions) == pytest.approx(0.1035, abs=0.6e-3)


def test_threshold_ramp_errors():
    inputs = np.linspace(0, 1, 5)
    with pytest.raises(measure.MeasurementError, match="outside"):
        blocks.threshold_from_ramp(inputs, [1, 1, 1, 1, 1])
    with pytest.raises(measure.MeasurementError, match="monotonic"):
        blocks.threshold_from_ramp(inputs, [0, 1, 0, 1, 1])
    with pytest.raises(measure.MeasurementError, match="rising"):
        blocks.threshold_from_ramp(inputs[::-1], [0, 0, 1, 1, 1])


def test_threshold_fit_recovers_offset_gain_and_cubic():
    references = np.array(blocks.MAP_CODES) * 3.5e-3
    coefficients = (2e-3, 1.02, -0.1)
    thresholds = blocks.threshold_curve(coefficients, references)
    fitted = blocks.fit_threshold_map(references, thresholds)
    assert fitted == pytest.approx(coefficients, rel=1e-9, abs=1e-12)


def test_threshold_fit_refuses_falling_map():
    references = np.linspace(-0.3, 0.3, 6)
    with pytest.raises(measure.MeasurementError, match="falls"):
        blocks.fit_threshold_map(references, -references)


# ---------------------------------------------------------------------------
# DAC maps from bit weights
# ---------------------------------------------------------------------------

def _ideal_dac(threshold, trim):
    return 1e-4 + 3.5e-3 * threshold + 3.0e-3 * trim


def test_maps_from_bit_weights():
    codes = blocks.dac_probe_codes()
    values = [_ideal_dac(*code) for code in codes]
    thr, trim, error = blocks.maps_from_bit_weights(codes, values)
    assert thr[0] == pytest.approx(_ideal_dac(-128, 0))
    assert thr[255] == pytest.approx(_ideal_dac(127, 0))
    assert thr[128] == pytest.approx(1e-4)
    assert trim[0] == pytest.approx(-32 * 3.0e-3)
    assert trim[63] == pytest.approx(31 * 3.0e-3)
    assert error == pytest.approx(0, abs=1e-12)


def test_bit_weights_with_bad_check_code_fail():
    codes = blocks.dac_probe_codes()
    values = [_ideal_dac(*code) for code in codes]
    values[-1] += 2.0e-3
    with pytest.raises(measure.MeasurementError, match="superposition"):
        blocks.maps_from_bit_weights(codes, values)


def test_probe_codes_set_one_bit_each():
    codes = blocks.dac_probe_codes()
    assert codes[0] == (0, 0)
    assert [code[0] for code in codes[1:9]] == [1, 2, 4, 8, 16, 32, 64, -128]
    assert [code[1] for code in codes[9:15]] == [1, 2, 4, 8, 16, -32]


def test_tagged_and_indexed_lines():
    log = "noise\ncm 0.35\ncode 1 0.2\ncode 0 0.1\nrdac 7e4\n"
    table = blocks._tagged_lines(log)
    assert table["cm"] == [[0.35]]
    assert list(blocks._indexed(table["code"], 2, "code")) == [0.1, 0.2]
    with pytest.raises(measure.MeasurementError, match="of 3"):
        blocks._indexed(table["code"], 3, "code")
    with pytest.raises(measure.MeasurementError, match="unparsed"):
        blocks._tagged_lines("code one 0.1\n")
    with pytest.raises(measure.MeasurementError, match="twice"):
        blocks._indexed([[0, 1.0], [0, 2.0]], 1, "code")


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def test_settling_time_of_an_exponential():
    time = np.linspace(0, 50e-9, 5001)
    tau = 4e-9
    signal = np.where(time > 1e-9, 0.9 * (1 - np.exp(-(time - 1e-9) / tau)), 0.0)
    settle = blocks.settling_time(time, signal, 1e-9, 1.75e-3)
    # 0.9 exp(-t/tau) = 1.75 mV less the residue left at the end
    assert settle == pytest.approx(tau * np.log(0.9 / 1.75e-3), rel=0.02)


def test_unsettled_step_fails():
    time = np.linspace(0, 10e-9, 101)
    signal = np.sin(time * 1e9)
    with pytest.raises(measure.MeasurementError, match="not settled"):
        blocks.settling_time(time, signal, 1e-9, 1e-6)


# ---------------------------------------------------------------------------
# Lane against the model
# ---------------------------------------------------------------------------

def test_model_comparison_known_answer():
    levels = np.array([0, 1, 2, 3] * 4)
    measured = np.array([-300, -100, 100, 300] * 4, dtype=float)
    predicted = measured * 1.1
    figures = lane.compare_with_model(predicted, measured, levels)
    assert figures["model_error_pct"] == pytest.approx(10.0)
    assert figures["level_mean_error_mv"] == pytest.approx(30.0)
    assert figures["eye_centre_error_mv"] == pytest.approx(20.0)


def test_closed_transistor_eye_prints_no_agreement():
    levels = np.array([0, 1, 2, 3] * 2)
    measured = np.array([-300, -100, 100, 300, -300, 120, 100, 300], dtype=float)
    figures = lane.compare_with_model(measured, measured, levels)
    assert "model_error_pct" not in figures


def test_code_ports_order():
    ports = lane.code_ports([0, 0, 0, 0, 0, -1], 6)
    assert ports[:6] == ["hi"] * 6
    assert ports[6:] == ["lo"] * 30


def test_complement_ports_mirror_the_code():
    codes = [1, -2, 3, -4, 5, -32]
    true = lane.code_ports(codes, 6)
    complement = lane.code_ports(codes, 6, complement=True)
    assert complement[:6] == ["lo"] + ["hi"] * 5
    assert complement[-6:] == ["hi"] * 5 + ["lo"]
    assert all({a, b} == {"hi", "lo"} for a, b in zip(true, complement))


@pytest.mark.parametrize("threshold, trim, expected", [
    (1, -32, ["lo"] * 7 + ["hi"] + ["hi"] * 7 + ["lo"]
     + ["hi"] + ["lo"] * 5 + ["lo"] + ["hi"] * 5),
    (-128, 31, ["hi"] + ["lo"] * 7 + ["lo"] + ["hi"] * 7
     + ["lo"] + ["hi"] * 5 + ["hi"] + ["lo"] * 5),
])
def test_dac_code_nodes_in_port_order(threshold, trim, expected):
    assert blocks.dac_code_nodes(threshold, trim) == expected


@pytest.mark.parametrize("threshold, trim", [(128, 0), (0, -33)])
def test_dac_code_nodes_outside_the_codes_fail(threshold, trim):
    with pytest.raises(ValueError):
        blocks.dac_code_nodes(threshold, trim)


def test_settling_run_steps_each_bit_and_its_complement(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    runs = blocks.BlockRuns(tmp_path, "tt")
    runs.cm = 0.33
    captured = captured_transient(runs, monkeypatch, lambda: runs.settling())
    statements = {line.split()[0]: line.split() for line in captured["lines"] if line.strip()}
    ports = wires.subcircuits((spice.ROOT / "circuits" / "slicer_dac.sp").read_text())
    pins = dict(zip(ports["slicer_dac"]["ports"], statements["Xdac"][1:-1]))
    assert len(statements["Xdac"]) - 2 == len(pins) == 32
    for bit in range(8):
        true, complement = statements[f"Vthr{bit}"], statements[f"Vthr_b{bit}"]
        assert true[3].startswith("pulse(") and complement[3].startswith("pulse(")
        assert [true[3][6:], true[4]] == [complement[4], complement[3][6:]]
        assert statements[f"Rthr_b{bit}"][1:] == [f"sthr_b{bit}", pins[f"thr_b{bit}"], "1k"]
    assert [pins[f"trim{bit}"] for bit in range(6)] == ["lo"] * 6
    assert [pins[f"trim_b{bit}"] for bit in range(6)] == ["hi"] * 6


def slice_instance(deck_lines):
    """Nodes of the lane's Xslice statement, continuation lines joined."""
    nodes, inside = [], False
    for line in "\n".join(deck_lines).splitlines():
        if line.startswith("Xslice"):
            nodes, inside = line.split()[1:], True
        elif inside and line.startswith("+"):
            nodes += line[1:].split()
        elif inside:
            break
    return nodes


def test_lane_drives_each_code_bit_and_its_complement(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    runs = lane.Lane(tmp_path, "tt")
    runs.thr, runs.trim = [-51, -1, 51, -45, 0, 127], [1, -2, 3, -4, 31, -32]
    runs.centre_ps, runs.aperture, runs.insertion = 30.0, 10e-12, 10e-12
    runs.boost_code = 6
    captured = captured_transient(runs, monkeypatch, lambda: runs.lane())
    text = (spice.ROOT / "circuits" / "rx_slice.sp").read_text()
    ports = wires.subcircuits(text)["rx_slice"]["ports"]
    nodes = slice_instance(captured["lines"])
    assert nodes[-1] == "rx_slice" and len(nodes) - 1 == len(ports)
    pins = dict(zip(ports, nodes))
    for slicer in range(6):
        for label, codes, width in (("thr", runs.thr, 8), ("trim", runs.trim, 6)):
            bits = [pins[f"{label}{width * slicer + bit}"] for bit in range(width - 1, -1, -1)]
            complements = [pins[f"{label}_b{width * slicer + bit}"]
                           for bit in range(width - 1, -1, -1)]
            assert bits == ["hi" if bit else "lo" for bit in blocks.code_bits(codes[slicer], width)]
            assert all({a, b} == {"hi", "lo"} for a, b in zip(bits, complements))
    assert [pins[f"boost{bit}"] for bit in (2, 1, 0)] == ["hi", "hi", "lo"]
    assert (pins["rc_rst"], pins["rc_swap"]) == ("hi", "lo")


@pytest.mark.parametrize("code, nodes", [(0, ["lo", "lo", "lo"]), (1, ["lo", "lo", "hi"]),
                                         (6, ["hi", "hi", "lo"]), (7, ["hi", "hi", "hi"])])
def test_boost_nodes_are_the_code_msb_first(code, nodes):
    assert blocks.boost_nodes(code) == nodes
    assert blocks.ctle_line("dp dn", code).split()[6:9] == nodes


@pytest.mark.parametrize("code", [-1, 8])
def test_boost_code_outside_three_bits_fails(code):
    with pytest.raises(ValueError, match="boost code"):
        blocks.boost_nodes(code)


RC_CAL_LOG = """rc_cal_flip_ns = 100.34
rc_cal_flip_swapped_ns = 99.92
"""


def calibration_runs(tmp_path, monkeypatch, log):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    runs = blocks.BlockRuns(tmp_path, "tt")
    decks, flips = [], []
    monkeypatch.setattr(blocks.spice, "run_ngspice",
                        lambda text, folder, name: decks.append(text) or log)
    monkeypatch.setattr(blocks.training, "calibrate",
                        lambda given, folder: flips.append(given) or {"boost": 3, "rc_sum": 199})
    monkeypatch.setattr(blocks.training, "trained_boost", lambda result: result["boost"])
    monkeypatch.setattr(runs, "cell", lambda name, index=0: f"{name}_copy")
    return runs, decks, flips


def test_calibration_hands_both_flips_to_the_logic(tmp_path, monkeypatch):
    runs, decks, flips = calibration_runs(tmp_path, monkeypatch, RC_CAL_LOG)
    assert runs.calibrate() == 3
    assert flips == [[100.34, 99.92]] and runs.rc_flip_ns == (100.34, 99.92)
    instance = [line for line in decks[0].splitlines() if line.startswith("Xcal")]
    assert len(instance) == 1 and instance[0].split()[-1] == "rc_cal_copy"
    assert runs.figures["boost_code"] == 3 and runs.figures["rc_count_sum"] == 199


def test_calibration_without_a_flip_fails(tmp_path, monkeypatch):
    runs, _, flips = calibration_runs(tmp_path, monkeypatch, "rc_cal_flip_ns = 100.34\n")
    with pytest.raises(measure.MeasurementError, match="rc_cal_flip_swapped_ns"):
        runs.calibrate()
    assert flips == []


def test_supplies_bias_the_ctle_from_the_generator():
    lines = blocks.supplies().splitlines()
    assert f'.include "{blocks.BIAS_GENERATOR}"' in lines
    assert blocks.BIAS_GENERATOR.exists()
    assert "Xbias    ibias  vdd  0  ctle_bias" in lines
    assert not any(line.split()[0].lower().startswith("i") for line in lines)


def test_lane_meters_every_supply_pin(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    runs = lane.Lane(tmp_path, "tt")
    runs.thr, runs.trim = [0] * 6, [0] * 6
    runs.centre_ps, runs.aperture, runs.insertion = 30.0, 10e-12, 10e-12
    runs.boost_code = 3
    captured = captured_transient(runs, monkeypatch, lambda: runs.lane())
    deck = captured["lines"]
    meters = {line.split()[0].lower(): line.split()[1:] for line in deck
              if line.lower().startswith("vsup_")}
    assert meters == {f"vsup_{group}": ["vdd_slice", f"vdd_{group}", "0"]
                      for group in spice.SUPPLY_GROUPS}
    bias = next(line.split() for line in deck if line.startswith("Xbias"))
    assert bias[1:] == ["ibias", "vdd_ctle", "0", "ctle_bias"]
    instance = [line for line in deck if line.startswith("+")][-1].split()
    assert instance[1:-2] == [f"vdd_{group}" for group in spice.SUPPLY_GROUPS]
    assert instance[-2:] == ["0", "rx_slice"]
    assert all(captured["probes"][f"supply_{group}"] == f"i(vsup_{group})"
               for group in spice.SUPPLY_GROUPS)


def lane_supply_waves():
    """1 mA to 8 mA on the eight pins in order, 36 mA from the supply, as ngspice signs it."""
    time = np.linspace(0, 10e-9, 1001)
    waves = {"time": time, "supply": np.full_like(time, -36e-3)}
    for number, group in enumerate(spice.SUPPLY_GROUPS, start=1):
        waves[f"supply_{group}"] = np.full_like(time, number * 1e-3)
    return waves


def energy_runs(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    return lane.Lane(tmp_path, "tt")


def test_lane_energy_by_block_known_answer(tmp_path, monkeypatch):
    runs = energy_runs(tmp_path, monkeypatch)
    runs.energy_by_block(lane_supply_waves(), (2e-9, 8e-9))
    vdd = runs.setup.vdd
    assert runs.figures["power_term_mw"] == pytest.approx(vdd * 1.0, rel=1e-9)
    assert runs.figures["power_demux_mw"] == pytest.approx(vdd * 8.0, rel=1e-9)
    assert runs.figures["energy_ctle_pj_per_bit"] == pytest.approx(vdd * 2e-3 / 32e9 * 1e12,
                                                                   rel=1e-9)
    assert runs.figures["energy_no_term_pj_per_bit"] == pytest.approx(
        vdd * 35e-3 / 32e9 * 1e12, rel=1e-9)
    assert abs(runs.figures["energy_split_error_pct"]) < 1e-9


@pytest.mark.parametrize("change, message", [
    (lambda waves: waves.pop("supply_dac"), "no current for dac"),
    (lambda waves: waves.update(supply=waves["supply"] * 1.01), "add up to"),
    (lambda waves: waves.update(supply=-waves["supply"]), "supply energy"),
])
def test_lane_energy_by_block_fails(tmp_path, monkeypatch, change, message):
    runs = energy_runs(tmp_path, monkeypatch)
    waves = lane_supply_waves()
    change(waves)
    with pytest.raises(measure.MeasurementError, match=message):
        runs.energy_by_block(waves, (2e-9, 8e-9))


# ---------------------------------------------------------------------------
# Training patterns
# ---------------------------------------------------------------------------

def test_x7_x3_pattern_is_balanced_and_not_prbs7():
    prbs7 = training.pattern_levels("prbs7")
    other = training.pattern_levels("x7_x3")
    assert len(other) == 127
    assert np.count_nonzero(other >= 2) == 64
    assert not any(np.array_equal(np.roll(prbs7, shift), other) for shift in range(127))


def test_unknown_pattern_fails():
    with pytest.raises(training.TrainingError):
        training.pattern_levels("prbs9")


def test_ramp_points_hold_the_first_start_while_the_references_settle():
    segments = [(4, 0.10, 0.11, 0.036), (1, -0.10, -0.12, 0.036)]
    times, values = blocks.ramp_points(segments, 6e-9, 2e-9, held=True)
    assert times == pytest.approx([0.0, 6.008e-9, 7.992e-9, 8.008e-9, 9.992e-9], abs=1e-15)
    assert values == pytest.approx([0.092, 0.092, 0.128, -0.138, -0.102])
    times, values = blocks.ramp_points(segments, 6e-9, 2e-9)
    assert times == pytest.approx([0.0, 7.992e-9, 8.008e-9, 9.992e-9], abs=1e-15)
    assert values == pytest.approx([0.092, 0.128, -0.138, -0.102])
    with pytest.raises(measure.MeasurementError, match="no segment"):
        blocks.ramp_points([], 6e-9, 2e-9)


def test_map_order_takes_each_slicer_once_and_the_outermost_codes_last():
    assert sorted(blocks.MAP_ORDER) == list(range(len(blocks.MAP_CODES)))
    codes = [abs(blocks.MAP_CODES[slicer]) for slicer in blocks.MAP_ORDER]
    assert codes == sorted(codes)
    assert codes[-2:] == [112, 112]
    assert blocks.MAP_SETTLE / blocks.CLOCK_PERIOD == pytest.approx(round(blocks.MAP_SETTLE / blocks.CLOCK_PERIOD))


def test_reference_steps_at_the_end_of_each_slicers_previous_segment():
    segments = [(0, 0.01, 0.01, 0.2), (1, -0.02, -0.02, 0.2), (0, 0.01, 0.01, 0.03),
                (0, 0.20, 0.20, 0.2), (1, 0.15, 0.15, 0.2)]
    held = blocks.reference_steps(segments, 1e-9, 2e-9)
    assert held[0][0] == pytest.approx([0.0, 7e-9 - 8e-12, 7e-9 + 8e-12], abs=1e-15)
    assert held[0][1] == [0.01, 0.01, 0.20]
    assert held[1][0] == pytest.approx([0.0, 5e-9 - 8e-12, 5e-9 + 8e-12], abs=1e-15)
    assert held[1][1] == [-0.02, -0.02, 0.15]
    unchanged = blocks.reference_steps([(2, 0.1, 0.1, 0.1), (2, 0.1, 0.1, 0.1)], 0.0, 1e-9)
    assert unchanged == {2: ([0.0], [0.1])}


# ---------------------------------------------------------------------------
# Slicer inputs with cal high
# ---------------------------------------------------------------------------

def cal_waves(first_centre, aperture, value_of, symbols=blocks.FILL + blocks.CHECKED + 2):
    """Clocks whose sampling instants fall on each symbol's centre, and an input
    that holds value_of(symbol) mV across each symbol."""
    ui = blocks.UI
    time = np.arange(0.0, first_centre + (symbols + 1) * ui, 0.25e-12)
    symbol = np.floor((time - first_centre) / ui + 0.5).astype(int)
    phase = np.mod(time - first_centre + aperture, 2 * ui)
    clk0 = np.where(phase < ui, 0.7, 0.0)
    clk180 = np.where(phase < ui, 0.0, 0.7)
    signal = np.array([value_of(k) for k in symbol]) * 1e-3
    return {"time": time, "clk0b": clk0, "clk180b": clk180,
            "slice_p": 0.35 + signal / 2, "slice_n": 0.35 - signal / 2}


def test_symbol_samples_by_prbs7_position():
    # symbol k holds 0.1 k mV, so position p holds 0.1 (p + 127 n) in the checked span
    waves = cal_waves(0.3e-9, 12e-12, lambda k: 0.1 * k)
    values = blocks.symbol_samples(waves, 0.35, 12e-12, 0.3e-9)
    positions = np.arange(127)
    expected = 0.1 * np.where(positions < blocks.FILL, positions + 127, positions)
    assert values == pytest.approx(expected, abs=1e-6)


def test_symbol_samples_with_the_other_phase_first():
    waves = cal_waves(0.3e-9, 12e-12, lambda k: -2.0 if k % 2 else 3.0)
    shifted = dict(waves, clk0b=waves["clk180b"], clk180b=waves["clk0b"])
    values = blocks.symbol_samples(shifted, 0.35, 12e-12, 0.3e-9)
    symbols = np.where(np.arange(127) < blocks.FILL, np.arange(127) + 127, np.arange(127))
    assert values == pytest.approx(np.where(symbols % 2, -2.0, 3.0))


def test_symbol_samples_short_of_a_period_fail():
    waves = cal_waves(0.3e-9, 12e-12, lambda k: 1.0, symbols=blocks.FILL + 100)
    with pytest.raises(measure.MeasurementError, match="PRBS7 positions"):
        blocks.symbol_samples(waves, 0.35, 12e-12, 0.3e-9)


def test_symbol_samples_without_clock_edges_fail():
    waves = cal_waves(0.3e-9, 12e-12, lambda k: 1.0)
    waves["clk0b"] = np.zeros_like(waves["time"])
    waves["clk180b"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasurementError, match="PRBS7 positions"):
        blocks.symbol_samples(waves, 0.35, 12e-12, 0.3e-9)


def test_cal_run_holds_cal_high_with_clocked_slicers(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    runs = blocks.BlockRuns(tmp_path, "tt")
    runs.aperture, runs.insertion, runs.boost_code = 4e-12, 11e-12, 3
    runs.dac_cm, runs.rdac, runs.cdac = 0.35, 40e3, 60e-15
    runs.dac_threshold = np.linspace(-0.6, 0.6, 256)
    captured = captured_transient(runs, monkeypatch, lambda: runs.cal_inputs(30.0))
    lines = captured["lines"]
    gain = [line.split() for line in lines if line.startswith("Xgain")]
    assert gain == [["Xgain", "ctle_p", "ctle_n", "hi", "slice_p", "slice_n", "cm", "vdd", "0",
                     "gain_stage"]]
    slicers = [line.split() for line in lines if line.startswith("Xsl")]
    assert [nodes[5] for nodes in slicers] == ["clk0b"] * 3 + ["clk180b"] * 3
    assert all(nodes[1:3] == ["slice_p", "slice_n"] for nodes in slicers)
    assert captured["stop"] > blocks.BLOCK_START + (blocks.FILL + blocks.CHECKED) * blocks.UI


def test_scenario_carries_the_cal_input_to_every_slicer(monkeypatch):
    class Params:
        frontend_noise_mv_rms, slicer_noise_mv_rms, settle_ns = 0.6, 0.8, 20.0
        thr_map_mv, trim_map_mv = np.zeros(256), np.zeros(64)

    monkeypatch.setattr(training.pda, "predict",
                        lambda model, levels, delay, periodic=False: np.zeros(len(levels)))
    values = np.arange(127) * 0.5
    case = training.scenario(None, Params, "nominal", 20.0, rc_flip_ns=(100.0, 99.0),
                             cal_input_mv=values)
    assert case["cal_input_mv"] == [list(values)] * 6
    assert "cal_input_mv" not in training.scenario(None, Params, "nominal", 20.0,
                                                   rc_flip_ns=(100.0, 99.0))
    with pytest.raises(training.TrainingError, match="126 cal inputs"):
        training.scenario(None, Params, "nominal", 20.0, rc_flip_ns=(100.0, 99.0),
                          cal_input_mv=values[:126])


def test_offset_after_trim_by_the_map():
    class Params:
        trim_map_mv = np.arange(-32, 32) * 3.1 + 0.4

    runs = lane.Lane.__new__(lane.Lane)
    runs.trim = [0, -3, 4, 0, 0, 31]
    assert runs.offset_after_trim_mv(Params, 1) == pytest.approx(-9.3)
    assert runs.offset_after_trim_mv(Params, 2) == pytest.approx(12.4)
    assert runs.offset_after_trim_mv(Params, 0) == 0
