# ---------------------------------------------------------------------------
# test_mismatch.py    known-answer tests of the slicer mismatch bench
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from cowlrx import logic_sim, measure, mismatch

CASES = Path(__file__).parent / "cases"
SEARCH = mismatch.UNTRIMMED_SEARCH


def comparator_decisions(threshold_mv, start_mv, search):
    """Decisions of an ideal slicer under the search, level by level."""
    level = start_mv
    decisions = []
    for index in range(search.steps):
        decision = level > threshold_mv
        decisions.append(decision)
        level -= search.step_mv(index) * (2 * decision - 1)
    return decisions


# ---------------------------------------------------------------------------
# Threshold searches
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("threshold_mv", [17.3, -41.9, 0.1, 120.0, -127.0])
def test_search_finds_threshold(threshold_mv):
    decisions = comparator_decisions(threshold_mv, 0.0, SEARCH)
    levels = mismatch.search_levels(decisions, 0.0, SEARCH)
    assert abs(levels[-1] - threshold_mv) <= SEARCH.step_mv(SEARCH.steps - 1)


def test_search_from_its_start():
    search = mismatch.TRIMMED_SEARCH
    decisions = comparator_decisions(-47.6, -45.0, search)
    assert mismatch.search_levels(decisions, -45.0, search)[-1] == pytest.approx(-47.6, abs=0.25)


def test_search_beyond_reach_fails():
    decisions = comparator_decisions(140.0, 0.0, SEARCH)
    with pytest.raises(measure.MeasurementError, match="beyond"):
        mismatch.search_levels(decisions, 0.0, SEARCH)


def test_search_with_missing_decision_fails():
    decisions = comparator_decisions(5.0, 0.0, SEARCH)[:-1]
    with pytest.raises(measure.MeasurementError, match="decisions"):
        mismatch.search_levels(decisions, 0.0, SEARCH)


def test_offset_is_mean_of_both_histories():
    assert mismatch.offset_and_hysteresis(10.0, 12.0) == (11.0, 1.0)
    assert mismatch.offset_and_hysteresis(12.0, 10.0) == (11.0, -1.0)


def test_tests_follow_disturbances_of_both_signs():
    contents = mismatch.cycle_contents(SEARCH)
    assert len(contents) == SEARCH.cycles
    after = {contents[cycle - 1] for cycle, content in enumerate(contents) if content == "a"}
    before = {contents[cycle - 1] for cycle, content in enumerate(contents) if content == "b"}
    assert after == {"+"} and before == {"-"}
    assert contents.count("a") == contents.count("b") == SEARCH.steps


def slicer_output(threshold_mv, group, loop, vdd=0.7, unresolved=None, start_mv=0.0,
                  search=SEARCH):
    """A slicer output that holds each decision from edge to edge."""
    instants = mismatch.decision_instants(search, group, loop)
    decisions = comparator_decisions(threshold_mv, start_mv, search)
    time_s = np.arange(0.0, instants[-1] + 50e-12, 1e-12)
    output = np.zeros_like(time_s)
    for index, (instant, decision) in enumerate(zip(instants, decisions)):
        window = (time_s > instant - 60e-12) & (time_s <= instant + 10e-12)
        output[window] = vdd / 2 if index == unresolved else vdd * decision
    final = mismatch.search_levels(decisions, start_mv, search)[-1]
    return time_s, output, instants, final


@pytest.mark.parametrize("group", [0, 1])
def test_threshold_from_slicer_output(group):
    time_s, output, instants, final = slicer_output(-23.4, group, "b")
    found = mismatch.loop_threshold(time_s, output, instants, 0.7, 0.0, SEARCH, final)
    assert found == pytest.approx(-23.4, abs=0.25)


def test_unresolved_decision_fails():
    time_s, output, instants, final = slicer_output(8.0, 0, "a", unresolved=4)
    with pytest.raises(measure.MeasurementError, match="not resolved"):
        mismatch.loop_threshold(time_s, output, instants, 0.7, 0.0, SEARCH, final)


def test_level_that_disagrees_fails():
    time_s, output, instants, final = slicer_output(8.0, 0, "a")
    with pytest.raises(measure.MeasurementError, match="level ended"):
        mismatch.loop_threshold(time_s, output, instants, 0.7, 0.0, SEARCH, final + 0.5)


def test_clocks_start_high_and_rise_on_time():
    lines = mismatch.clock_sources(100e-12).splitlines()
    rises = {}
    for line in lines:
        if line.startswith("Vsrc"):
            name = line.split()[0]
            fields = line.split("pulse(")[1].rstrip(")").split()
            assert fields[:2] == ["{vdd}", "0"]
            delay, ramp, _, width = (float(field.rstrip("p")) for field in fields[2:6])
            rises[name] = delay + ramp + width + ramp / 2
    assert rises["Vsrc0"] == pytest.approx(100.0, abs=0.01)
    assert rises["Vsrc180"] == pytest.approx(162.5, abs=0.01)


def test_clock_too_early_fails():
    with pytest.raises(mismatch.BenchError, match="too early"):
        mismatch.clock_sources(50e-12)


@pytest.mark.parametrize("case", ["empty.txt", "truncated.txt", "garbled.txt", "missing.txt"])
def test_bad_waveform_fails(case):
    with pytest.raises(measure.MeasurementError):
        mismatch.read_waves(CASES / case, 1)


# ---------------------------------------------------------------------------
# Worst of the seeds
# ---------------------------------------------------------------------------

def test_worst_magnitude_in_both_orders():
    assert mismatch.worst_magnitude([2.0, -6.5]) == 6.5
    assert mismatch.worst_magnitude([-6.5, 2.0]) == 6.5
    assert mismatch.worst_magnitude([6.5, -2.0]) == 6.5
    assert mismatch.worst_magnitude([-2.0, 6.5]) == 6.5


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(measure.MeasurementError):
        mismatch.worst_magnitude(values)


# ---------------------------------------------------------------------------
# Mismatch annotation
# ---------------------------------------------------------------------------

SLICER_CELLS = ("slicer", "slicer_dac")
GAIN_STAGE = """.subckt gain_stage inp inn cal outp outn cm vdd vss
Nnp      outn    inp     tailn   vss   nmos_lvt   l=20n nfin=144   $ pair
Nnn      outp    inn     tailn   vss   nmos_lvt   l=20n nfin=144
Rcmp     outp    cm      {20k*rscale}
.ends gain_stage
"""


def test_every_device_of_the_two_cells_gets_a_value():
    text = (CASES / "mismatch_cells.spice").read_text()
    copies, count = mismatch.annotate(text, 3, SLICER_CELLS)
    annotated = [line for line in copies.splitlines() if "delvtrand=" in line]
    assert count == len(annotated) == 6
    assert "+ pmos_slvt l=20n nfin=2 delvtrand=" in copies
    values = [float(line.split("delvtrand=")[1]) for line in annotated]
    assert values == pytest.approx(mismatch.draw_delvt(3, 6), abs=1e-6)
    assert all("$" not in line for line in annotated)
    assert "Np01" not in copies and "clock_buffer" not in copies
    assert ".subckt slicer_s3 inp" in copies and ".ends slicer_dac_s3" in copies
    assert "Cw_xp    xp      vss  {cwire}" in copies
    assert "Rleg     thrb0   refp    {119.35k*rscale}" in copies


def test_seeds_draw_apart():
    text = (CASES / "mismatch_cells.spice").read_text()
    assert mismatch.annotate(text, 0, SLICER_CELLS)[0] != mismatch.annotate(text, 1,
                                                                           SLICER_CELLS)[0]
    assert mismatch.annotate(text, 1, SLICER_CELLS)[0] == mismatch.annotate(text, 1,
                                                                           SLICER_CELLS)[0]


def test_gain_stage_drawn_after_the_slicer_and_dac():
    text = GAIN_STAGE + (CASES / "mismatch_cells.spice").read_text()
    copies, count = mismatch.annotate(text, 3)
    alone, _ = mismatch.annotate(text, 3, SLICER_CELLS)
    assert count == 8
    assert copies.startswith(alone)
    stage = copies[copies.index(".subckt gain_stage_s3 "):]
    values = [float(line.split("delvtrand=")[1]) for line in stage.splitlines()
              if "delvtrand=" in line]
    assert values == pytest.approx(mismatch.draw_delvt(3, 8)[6:], abs=1e-6)
    assert stage.rstrip().endswith(".ends gain_stage_s3")


def test_netlist_without_gain_stage_fails():
    text = (CASES / "mismatch_cells.spice").read_text()
    with pytest.raises(mismatch.BenchError, match="gain_stage"):
        mismatch.annotate(text, 0)


def test_draws_have_the_sigma():
    assert np.std(mismatch.draw_delvt(5, 20000)) == pytest.approx(0.010, rel=0.03)


def test_netlist_without_device_fails():
    text = (".subckt slicer a b\nR1 a b 1k\n.ends slicer\n"
            ".subckt slicer_dac a b\n.ends slicer_dac\n")
    with pytest.raises(mismatch.BenchError, match="no transistor"):
        mismatch.annotate(text, 0, SLICER_CELLS)


def test_netlist_without_dac_fails():
    text = GAIN_STAGE + (CASES / "mismatch_cells.spice").read_text().replace("slicer_dac",
                                                                              "other_dac")
    with pytest.raises(mismatch.BenchError, match="slicer_dac"):
        mismatch.annotate(text, 0)


# ---------------------------------------------------------------------------
# Each seed's gain stage
# ---------------------------------------------------------------------------

def stage_figures(suffix, cm=0.3312, ohm=200.0, farad=10e-15):
    return {f"cm{suffix}": [cm], f"gs{suffix}": [1 / ohm],
            f"bs{suffix}": [2 * np.pi * mismatch.NETWORK_HZ * farad]}


def test_output_network_of_each_seed():
    found = {**stage_figures("_s0", 0.3312, 200.0, 10e-15),
             **stage_figures("_s1", 0.3229, 150.0, 12e-15)}
    assert mismatch.output_network(found, "_s0", 0.7) == pytest.approx((0.3312, 200.0, 10e-15))
    assert mismatch.output_network(found, "_s1", 0.7) == pytest.approx((0.3229, 150.0, 12e-15))


def test_deck_probes_every_gain_stage_on_its_own_nodes():
    deck = mismatch.gain_stage_deck(["_s0", "_s7"], 0.665)
    assert "Xgain_s7 in in cal outp_s7 outn_s7 cm_s7 vdd 0 gain_stage_s7" in deck
    assert "Iprobe_s0 outn_s0 outp_s0 dc 0 ac 1" in deck
    assert 'echo "cm_s7 = $&v(cm_s7)"' in deck and 'echo "bs_s0 = $&bs_s0"' in deck
    nominal = mismatch.gain_stage_deck([""], 0.7)
    assert "Xgain in in cal outp outn cm vdd 0 gain_stage" in nominal
    assert 'echo "gs = $&gs"' in nominal


def test_deck_reads_each_stage_again_with_cal_high():
    deck = mismatch.gain_stage_deck(["_s0", "_s7"], 0.665).splitlines()
    high = deck.index("alter vcal dc = 0.665")
    assert deck[high + 1] == "op"
    assert "Vcal cal 0 0" in deck
    later = deck[high:]
    assert "let calin_s7 = v(outp_s7) - v(outn_s7)" in later
    assert 'echo "calgs_s0 = $&calgs_s0"' in later and 'echo "calbs_s7 = $&calbs_s7"' in later
    assert not any("calin" in line for line in deck[:high])


def test_cal_network_read_apart_from_the_running_one():
    found = {**stage_figures("_s3", 0.3312, 200.0, 10e-15),
             "calgs_s3": [1 / 800.0], "calbs_s3": [2 * np.pi * mismatch.NETWORK_HZ * 4e-15]}
    assert mismatch.output_network(found, "_s3", 0.7, "cal") == pytest.approx(
        (0.3312, 800.0, 4e-15))
    assert mismatch.output_network(found, "_s3", 0.7) == pytest.approx((0.3312, 200.0, 10e-15))


def test_cal_input_of_each_seed():
    found = {"calin_s0": [0.0123], "calin_s1": [-0.0871]}
    assert mismatch.cal_input_mv(found, "_s0", 0.7) == pytest.approx(12.3)
    assert mismatch.cal_input_mv(found, "_s1", 0.7) == pytest.approx(-87.1)


@pytest.mark.parametrize("found", [{}, {"calin_s2": []}, {"calin_s2": [float("nan")]},
                                   {"calin_s2": [0.9]}, {"calin_s2": ["0.01"]}])
def test_missing_or_garbled_cal_input_fails(found):
    with pytest.raises(measure.MeasurementError, match="calin_s2|cal high"):
        mismatch.cal_input_mv(found, "_s2", 0.7)


@pytest.mark.parametrize("found, message", [
    ({"cm_s2": [0.33], "gs_s2": [0.005]}, "lacks"),
    ({**stage_figures("_s1")}, "lacks"),
    ({**stage_figures("_s2"), "gs_s2": [float("nan")]}, "finite"),
    ({**stage_figures("_s2", cm=0.69)}, "common mode"),
    ({**stage_figures("_s2"), "bs_s2": [-1e-4]}, "network"),
])
def test_missing_or_garbled_gain_stage_run_fails(found, message):
    with pytest.raises(measure.MeasurementError, match=message):
        mismatch.output_network(found, "_s2", 0.7)


# ---------------------------------------------------------------------------
# Trim map and calibration
# ---------------------------------------------------------------------------

BIT_OUTPUTS_MV = {0: 0.5, 1: 3.5, 2: 6.5, 4: 12.5, 8: 24.5, 16: 48.5, -32: -95.5}


def test_trim_map_from_bits():
    shifts = mismatch.trim_map_mv(BIT_OUTPUTS_MV, 1.1)
    codes = list(mismatch.TRIM_CODES)
    assert len(shifts) == 64
    assert shifts[codes.index(0)] == 0
    assert shifts[codes.index(5)] == pytest.approx(16.5)
    assert shifts[codes.index(-1)] == pytest.approx(-3.3)
    assert shifts[codes.index(-32)] == pytest.approx(-105.6)
    assert shifts[codes.index(31)] == pytest.approx(102.3)


def test_trim_map_without_a_bit_fails():
    outputs = dict(BIT_OUTPUTS_MV)
    del outputs[4]
    with pytest.raises(measure.MeasurementError, match="codes"):
        mismatch.trim_map_mv(outputs, 1.0)


def test_bit_far_off_its_weight_fails():
    mismatch.check_bit_weights(BIT_OUTPUTS_MV, 0)
    outputs = {**BIT_OUTPUTS_MV, 4: -35.5}
    with pytest.raises(measure.MeasurementError, match="code 4"):
        mismatch.check_bit_weights(outputs, 0)


def test_scenario_passes_the_logic_check():
    maps = [mismatch.trim_map_mv(BIT_OUTPUTS_MV, 1.0)] * 6
    scenario = mismatch.scenario("seeds", [20.0, -20.0, 0.4, 55.0, -70.0, -1.6], maps, 2, 2.7)
    checked = logic_sim.check_scenario(scenario)
    assert checked["cal_input_mv"] is None
    assert checked["noise_rms_mv"] == 2.7
    assert checked["slicer_offset_mv"][3] == 55.0
    assert checked["trim_map_mv"][0][33] == pytest.approx(3.0)
    assert checked["thr_map_mv"][0][129] == pytest.approx(mismatch.NOMINAL_THRESHOLD_LSB_MV)
    scenario = mismatch.scenario("seeds", [0.0] * 6, maps, 2, 2.7, [1.5, 0, 0, 0, -40.0, 0])
    checked = logic_sim.check_scenario(scenario)
    assert checked["cal_input_mv"][0] == [1.5] * 127
    assert checked["cal_input_mv"][4][100] == -40.0


def test_calibration_without_logic_build_fails(tmp_path):
    maps = [mismatch.trim_map_mv(BIT_OUTPUTS_MV, 1.0)]
    with pytest.raises(logic_sim.LogicSimError, match="no offset_cal"):
        mismatch.calibrate([4.0], maps, 0.0, tmp_path / "run", tmp_path / "no_build")


@pytest.mark.parametrize("noise_mv", [float("nan"), -0.5, float("inf")])
def test_undefined_or_negative_noise_fails(noise_mv):
    maps = [mismatch.trim_map_mv(BIT_OUTPUTS_MV, 1.0)] * 6
    with pytest.raises(measure.MeasurementError, match="noise"):
        mismatch.scenario("seeds", [0.0] * 6, maps, 0, noise_mv)


def test_noise_run_takes_no_channel(tmp_path):
    class Bench:
        folder = tmp_path
        setup = None
        cm = 0.35
        source_ohm = 190.0
        cal_ohm = 640.0
    runs = mismatch.NoiseRuns(Bench)
    assert runs.rout == 2 * Bench.cal_ohm
    with pytest.raises(mismatch.BenchError, match="channel"):
        runs.deck("", "slicer noise", channels=("channel_8db",))


def test_runs_hold_every_seed_once_or_repeated():
    assert mismatch.run_members(0, 16) == [0, 1, 2, 3, 4, 5]
    assert mismatch.run_members(12, 16) == [12, 13, 14, 15, 12, 13]
    assert mismatch.run_members(12, 13) == [12] * 6


@pytest.mark.logic
def test_logic_trims_each_seed_below_its_offset(tmp_path):
    offsets = [20.0, -20.0, 0.4, 55.0, -70.0, -1.6, 10.2, -33.0]
    maps = [mismatch.trim_map_mv(BIT_OUTPUTS_MV, 1.0)] * len(offsets)
    codes, failed = mismatch.calibrate(offsets, maps, 0.0, tmp_path, logic_sim.BUILD_DIR)
    assert codes == [-7, 6, -1, -19, 23, 0, -4, 10]
    assert not any(failed)


# The trims cancel each slicer's offset less what it sees with cal high, and
# a seed beyond the trim's reach saturates and fails alone.
@pytest.mark.logic
def test_logic_trims_against_the_cal_input(tmp_path):
    offsets = [20.0, -20.0, 0.4, 55.0, -70.0, -1.6, 10.2, -33.0]
    inputs = [9.0, 0.0, -12.0, 0.0, 40.0, 0.0, 0.0, 0.0]
    maps = [mismatch.trim_map_mv(BIT_OUTPUTS_MV, 1.0)] * len(offsets)
    codes, failed = mismatch.calibrate(offsets, maps, 0.0, tmp_path, logic_sim.BUILD_DIR, inputs)
    assert codes == [-4, 6, -5, -19, 31, 0, -4, 10]
    assert failed == [False] * 4 + [True] + [False] * 3


def test_cal_inputs_one_a_seed(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_sim, "executable", lambda build, top: Path(__file__))
    monkeypatch.setattr(logic_sim, "is_current", lambda build: True)
    maps = [mismatch.trim_map_mv(BIT_OUTPUTS_MV, 1.0)] * 2
    with pytest.raises(measure.MeasurementError, match="3 cal inputs for 2 seeds"):
        mismatch.calibrate([1.0, 2.0], maps, 0.0, tmp_path, tmp_path, [0.0, 0.0, 0.0])


@pytest.mark.logic
def test_noisy_votes_trim_within_a_code(tmp_path):
    offsets = [20.0, -20.0, 0.4, 55.0, -70.0, -1.6, 10.2, -33.0]
    maps = [mismatch.trim_map_mv(BIT_OUTPUTS_MV, 1.0)] * len(offsets)
    codes, _ = mismatch.calibrate(offsets, maps, 2.5, tmp_path, logic_sim.BUILD_DIR)
    quiet = [-7, 6, -1, -19, 23, 0, -4, 10]
    assert max(abs(code - code_quiet) for code, code_quiet in zip(codes, quiet)) <= 1


# ---------------------------------------------------------------------------
# Ranges at the slicer input
# ---------------------------------------------------------------------------

def test_trim_start_by_the_gain():
    assert mismatch.trim_start_mv(-10.0, 0.8, 0.5, 93.5) == pytest.approx(64.4)
    assert mismatch.trim_start_mv(-10.0, 0.8, 0.5, -95.5) == pytest.approx(-86.8)


def test_threshold_start_widens_with_the_common_mode():
    cm = 0.328
    zero = (cm + 0.001, cm - 0.001)
    top = (cm + 0.010 + 0.240, cm + 0.010 - 0.240)
    bottom = (cm - 0.240, cm + 0.240)
    assert mismatch.threshold_start_mv(1.5, zero, top, cm) == pytest.approx(1.5 + 478 + 20)
    assert mismatch.threshold_start_mv(1.5, zero, bottom, cm) == pytest.approx(1.5 - 482)


def test_end_settings_in_kind_order():
    assert mismatch.end_settings(-5) == [(-128, -5), (127, -5), (0, -32), (0, 31)]
    assert [kind for kind, _ in mismatch.END_KINDS] == ["threshold"] * 2 + ["trim"] * 2


def test_range_ends_per_seed():
    offsets = [10.0, -20.0]
    found = [(-480.0, -482.0), (475.0, 477.0), (-60.0, -60.0), (70.0, 72.0),
             (-471.0, -471.0), (490.0, 490.0), (-90.0, -88.0), (40.0, 40.0)]
    ends = mismatch.range_ends(found, offsets)
    assert ends["threshold", -128] == pytest.approx([-481.0, -471.0])
    assert ends["threshold", 127] == pytest.approx([476.0, 490.0])
    assert ends["trim", -32] == pytest.approx([-70.0, -69.0])
    assert ends["trim", 31] == pytest.approx([61.0, 60.0])


@pytest.mark.parametrize("found", [
    [(-480.0, -482.0), (475.0, 477.0), (-60.0, -60.0)],
    [(-480.0, -482.0), (475.0, 477.0), (-60.0, float("nan")), (70.0, 72.0)],
    [(-480.0, -482.0), (475.0,), (-60.0, -60.0), (70.0, 72.0)],
    [(-480.0, -482.0), None, (-60.0, -60.0), (70.0, 72.0)],
])
def test_missing_or_garbled_end_search_fails(found):
    with pytest.raises(measure.MeasurementError, match="end search"):
        mismatch.range_ends(found, [0.0])


@pytest.mark.parametrize("search, reach_mv", [(mismatch.THRESHOLD_END_SEARCH, 78),
                                              (mismatch.TRIM_END_SEARCH, 7)])
def test_end_search_alternates_its_tests_without_disturbance(search, reach_mv):
    contents = mismatch.cycle_contents(search)
    assert len(contents) == search.cycles == 1 + 2 * search.steps
    assert contents[0] == "-" and set(contents[1:]) == {"a", "b"}
    assert all(first != second for first, second in zip(contents[1:], contents[2:]))
    assert search.reach_mv > reach_mv


@pytest.mark.parametrize("threshold_mv", [431.7, -512.2])
def test_end_search_from_its_start(threshold_mv):
    search = mismatch.THRESHOLD_END_SEARCH
    start = threshold_mv + 57.0
    decisions = comparator_decisions(threshold_mv, start, search)
    levels = mismatch.search_levels(decisions, start, search)
    assert levels[-1] == pytest.approx(threshold_mv, abs=search.step_mv(search.steps - 1))


def test_end_search_beyond_its_reach_fails():
    search = mismatch.THRESHOLD_END_SEARCH
    decisions = comparator_decisions(470.0, 300.0, search)
    with pytest.raises(measure.MeasurementError, match="beyond"):
        mismatch.search_levels(decisions, 300.0, search)


@pytest.mark.parametrize("group", [0, 1])
def test_end_threshold_from_slicer_output(group):
    search = mismatch.THRESHOLD_END_SEARCH
    time_s, output, instants, final = slicer_output(452.3, group, "a", start_mv=440.0,
                                                    search=search)
    found = mismatch.loop_threshold(time_s, output, instants, 0.7, 440.0, search, final)
    assert found == pytest.approx(452.3, abs=search.step_mv(search.steps - 1))


def test_end_search_with_a_lost_decision_fails():
    search = mismatch.TRIM_END_SEARCH
    time_s, output, instants, final = slicer_output(-63.8, 0, "b", start_mv=-60.0,
                                                    search=search)
    with pytest.raises(measure.MeasurementError, match="decisions"):
        mismatch.loop_threshold(time_s, output, instants[:-1], 0.7, -60.0, search, final)


# ---------------------------------------------------------------------------
# DAC codes in both polarities
# ---------------------------------------------------------------------------

def test_dac_settings_drive_each_bit_and_its_complement(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    bench = mismatch.Bench(tmp_path, "tt")
    captured = {}

    def run(name, body, title, seeds=()):
        captured["body"] = body
        raise measure.MeasurementError("captured")

    monkeypatch.setattr(bench, "run", run)
    with pytest.raises(measure.MeasurementError, match="captured"):
        bench.dac_settings(0, [(5, -3)], "dac0")
    levels = {}
    for line in captured["body"].splitlines():
        if line.startswith("alter "):
            levels[line.split()[1]] = float(line.split("=")[1])
    for label, code, width in (("thr", 5, 8), ("trim", -3, 6)):
        for bit in range(width):
            high = (code & ((1 << width) - 1)) >> bit & 1
            assert levels[f"v{label}{bit}"] == pytest.approx(bench.vdd * high)
            assert levels[f"v{label}_b{bit}"] == pytest.approx(bench.vdd * (1 - high))
    dac = next(line.split() for line in captured["body"].splitlines() if line.startswith("Xdac"))
    assert dac[1:9] == [f"h{bit}" for bit in range(7, -1, -1)]
    assert dac[9:17] == [f"hb{bit}" for bit in range(7, -1, -1)]
    assert dac[23:29] == [f"tb{bit}" for bit in range(5, -1, -1)]


# ---------------------------------------------------------------------------
# Searches of less reach
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("search, wider", [
    (mismatch.TRIMMED_SEARCH, mismatch.Search(first_step_mv=16, steps=7)),
    (mismatch.TRIM_END_SEARCH, mismatch.Search(first_step_mv=16, steps=4, disturbed=False)),
])
@pytest.mark.parametrize("share", [-0.95, -0.2, 0.03, 0.25, 0.95])
def test_shorter_search_finds_what_the_wider_one_finds(search, wider, share):
    start = -2.37
    threshold = start + share * (search.reach_mv - search.step_mv(search.steps - 1))
    found = [mismatch.search_levels(comparator_decisions(threshold, start, each), start,
                                    each)[-1] for each in (search, wider)]
    assert found[0] == pytest.approx(found[1], abs=1e-9)
    assert search.cycles < wider.cycles


def test_trimmed_start_missed_by_more_than_its_reach_fails():
    search = mismatch.TRIMMED_SEARCH
    decisions = comparator_decisions(-41.0, -45.0, search)
    with pytest.raises(measure.MeasurementError, match="beyond 3.75 mV"):
        mismatch.search_levels(decisions, -45.0, search)
