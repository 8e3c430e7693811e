# ---------------------------------------------------------------------------
# test_rx_logic.py    cocotb bench of the training logic on one scenario
# ---------------------------------------------------------------------------

import json
import math
import os
from collections import deque
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Edge, FallingEdge, First, RisingEdge, Timer

from cowlrx import logic_sim

CLK2G_PS = 500
CLK1G_PS = 1000
RESET_CYCLES = 16
NOISE_BLOCK = 4096
TRACE_LIMIT = 2000
SLICERS = 6
GRAY_CODE = np.array([0b00, 0b01, 0b11, 0b10])

ADDR_CONTROL = 0x00
ADDR_STATUS = 0x01
ADDR_CYCLES = 0x02
ADDR_ERRORS = 0x03
ADDR_CODES = 0x09
ADDR_BOOST = 0x0F
ADDR_RC = 0x10
STEP_OFFSET = 1
STEP_BOOST = 6
TYPICAL_BOOST = 3


# ---------------------------------------------------------------------------
# Codes and registers
# ---------------------------------------------------------------------------

def signed(value, width):
    return value - (1 << width) if value >> (width - 1) & 1 else value


def split_codes(bus, width):
    mask = (1 << width) - 1
    return tuple(signed((bus >> (width * s)) & mask, width) for s in range(SLICERS))


def read_int(signal):
    """Value of a bus; an X or Z bit raises."""
    return signal.value.to_unsigned()


def read_bit(signal):
    return int(signal.value)


async def read_register(dut, address):
    dut.reg_addr.value = address
    await FallingEdge(dut.clk1g)
    return read_int(dut.reg_rdata)


async def write_register(dut, address, value):
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_write.value = 1
    await FallingEdge(dut.clk1g)
    dut.reg_write.value = 0
    dut.reg_wdata.value = 0


# ---------------------------------------------------------------------------
# Slicer model
# ---------------------------------------------------------------------------

class SlicerModel:
    """Decisions of the six slicers, one logic clock step at a time.

    Each step carries `per_step` decisions of every slicer. The DAC codes in
    force are those the logic gave `settle_ns` earlier. While `cal` is high
    each slicer sees its own `cal_input_mv`, or 0 where none is given, and
    the data itself where `cal_short` is false. From `silent_from_ns` on the
    input carries no signal, only the front-end offset.
    """

    def __init__(self, scenario, step_ns, per_step):
        self.period = scenario["period"]
        self.per_step = per_step
        self.thr_map_mv = np.array(scenario["thr_map_mv"])
        self.trim_map_mv = np.array(scenario["trim_map_mv"])
        self.slicer_offset_mv = np.array(scenario["slicer_offset_mv"])
        self.frontend_offset_mv = scenario["frontend_offset_mv"]
        self.noise_rms_mv = scenario["noise_rms_mv"]
        self.cal_short = scenario["cal_short"]
        silent_ns = scenario["silent_from_ns"]
        self.silent_step = math.inf if silent_ns is None else silent_ns / step_ns
        self.rng = np.random.default_rng(scenario["seed"])
        self.history = deque(maxlen=int(round(scenario["settle_ns"] / step_ns)) + 1)
        self.threshold_cache = {}
        self.noise = np.zeros((0, SLICERS, per_step))
        self.noise_index = 0

        # Decision k of step i belongs to symbol 2 per_step i + 2 k + group.
        symbols_mv = np.array(scenario["symbols_mv"])
        group = np.arange(SLICERS) // 3
        first = np.arange(self.period)[:, None, None]
        index = first + 2 * np.arange(per_step)[None, None, :] + group[None, :, None]
        self.input_mv = symbols_mv[group[None, :, None], index % self.period]
        cal_input_mv = scenario["cal_input_mv"]
        if cal_input_mv is None:
            self.cal_input_mv = np.zeros_like(self.input_mv)
        else:
            slicer = np.arange(SLICERS)[None, :, None]
            self.cal_input_mv = np.array(cal_input_mv)[slicer, index % self.period]
        self.weights = np.array([[1 << (per_step * s + k) for k in range(per_step)]
                                 for s in range(SLICERS)], dtype=np.int64)

    def thresholds_mv(self, trim, thr):
        key = (trim, thr)
        if key not in self.threshold_cache:
            self.threshold_cache[key] = np.array(
                [self.thr_map_mv[s][thr[s] + 128] + self.trim_map_mv[s][trim[s] + 32]
                 + self.slicer_offset_mv[s] for s in range(SLICERS)])
        return self.threshold_cache[key]

    def next_noise(self):
        if self.noise_index == len(self.noise):
            self.noise = self.noise_rms_mv * self.rng.standard_normal(
                (NOISE_BLOCK, SLICERS, self.per_step))
            self.noise_index = 0
        self.noise_index += 1
        return self.noise[self.noise_index - 1]

    def decisions(self, step, codes):
        """Packed decision bits of one step for the codes the logic gives now."""
        self.history.append(codes)
        cal, trim, thr = self.history[0]
        noise = self.next_noise()
        if cal and self.cal_short:
            signal = self.cal_input_mv[(2 * self.per_step * step) % self.period] + noise
        elif step >= self.silent_step:
            signal = self.frontend_offset_mv + noise
        else:
            signal = (self.input_mv[(2 * self.per_step * step) % self.period]
                      + self.frontend_offset_mv + noise)
        above = signal > self.thresholds_mv(trim, thr)[:, None]
        return int((above * self.weights).sum())


class Trace:
    """Codes at every change, up to a fixed count."""

    def __init__(self):
        self.points = []
        self.last = None
        self.truncated = False

    def note(self, codes):
        if codes == self.last:
            return
        self.last = codes
        if len(self.points) == TRACE_LIMIT:
            self.truncated = True
            return
        cal, trim, thr = codes
        self.points.append({"time_ns": get_sim_time(unit="ns"), "cal": int(cal),
                            "trim": list(trim), "thr": list(thr)})


def word_errors(words, levels):
    """Symbol errors of the received words at the best lag, and that lag."""
    period = len(levels)
    received = np.array([(word >> (30 - 2 * j)) & 0b11 for word in words for j in range(16)])
    sent = GRAY_CODE[np.array(levels)]
    best = (len(received) + 1, 0)
    for lag in range(period):
        expected = sent[(np.arange(len(received)) + lag) % period]
        best = min(best, (int(np.count_nonzero(received != expected)), lag))
    return best


# ---------------------------------------------------------------------------
# RC calibration cell
# ---------------------------------------------------------------------------

async def drive_comparator(dut, flip_ns, stuck):
    """rc_flip of the cell: rc_swap until the crossing, its complement after.

    The crossing comes flip_ns[run] after rc_rst falls, where run is rc_swap
    at the release, or never for a flip of None. A stuck level holds
    regardless.
    """
    if stuck is not None:
        dut.rc_flip.value = stuck
        return
    while True:
        dut.rc_flip.value = read_bit(dut.rc_swap)
        if read_bit(dut.rc_rst):
            await First(FallingEdge(dut.rc_rst), Edge(dut.rc_swap))
            continue
        run = read_bit(dut.rc_swap)
        delay_ps = None if flip_ns[run] is None else round(flip_ns[run] * 1000)
        if delay_ps is None:
            await RisingEdge(dut.rc_rst)
        elif delay_ps == 0:
            dut.rc_flip.value = 1 - run
            await RisingEdge(dut.rc_rst)
        else:
            crossing = Timer(delay_ps, unit="ps")
            if await First(crossing, RisingEdge(dut.rc_rst)) is crossing:
                dut.rc_flip.value = 1 - run
                await RisingEdge(dut.rc_rst)
        # rc_swap changes on the same clock edge
        await Timer(1, unit="ps")


def boost_fields(boost_register, rc_register):
    """Applied and table code, offset and sum from BOOST, both counts from RC."""
    return {"boost": boost_register & 0b111, "table_code": (boost_register >> 4) & 0b111,
            "loss_offset": signed((boost_register >> 8) & 0xf, 4),
            "rc_sum": (boost_register >> 16) & 0x3ff,
            "rc_counts": [rc_register & 0x1ff, (rc_register >> 16) & 0x1ff]}


async def read_boost(dut):
    fields = boost_fields(await read_register(dut, ADDR_BOOST), await read_register(dut, ADDR_RC))
    if fields["boost"] != read_int(dut.boost):
        raise AssertionError(f"BOOST reads code {fields['boost']}, the boost port "
                             f"{read_int(dut.boost)}")
    if fields["rc_sum"] != sum(fields["rc_counts"]):
        raise AssertionError("BOOST's sum is not the sum of the two counts")
    return fields


async def await_calibration(dut, limit):
    """Cycles until the RC step has ended; the boost code must stay typical until then."""
    cycles = 0
    codes = deque([TYPICAL_BOOST] * 2, maxlen=2)
    while cycles < limit:
        await FallingEdge(dut.clk1g)
        cycles += 1
        step = (read_int(dut.reg_rdata) >> 4) & 0b111
        if read_bit(dut.fail) or step not in (0, STEP_BOOST):
            break
        check_typical(step, codes, dut)
    return cycles


def check_typical(step, codes, dut):
    """The code is set a cycle before the sequencer leaves the RC step, and
    STATUS shows the step a cycle later, so a step read now pairs with the
    code read two cycles earlier."""
    if step == STEP_BOOST and codes[0] != TYPICAL_BOOST:
        raise AssertionError("boost left the typical code during the RC step")
    codes.append(read_int(dut.boost))


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

async def drive_lane(dut, model, trace, complements):
    step = 0
    while True:
        await FallingEdge(dut.clk2g)
        trim = read_int(dut.trim)
        thr = read_int(dut.thr)
        complements["checked"] += 1
        complements["mismatches"] += (read_int(dut.trim_b) != trim ^ ((1 << 36) - 1)
                                      or read_int(dut.thr_b) != thr ^ ((1 << 48) - 1))
        codes = (read_bit(dut.cal), split_codes(trim, 6), split_codes(thr, 8))
        trace.note(codes)
        dut.d.value = model.decisions(step, codes)
        step += 1


async def drive_offset(dut, model, trace):
    idle_thr = (0,) * SLICERS
    step = 0
    while True:
        await FallingEdge(dut.clk)
        codes = (read_bit(dut.cal), split_codes(read_int(dut.trim), 6), idle_thr)
        trace.note(codes)
        dut.dec.value = model.decisions(step, codes)
        step += 1


async def train_lane(dut, scenario):
    model = SlicerModel(scenario, CLK2G_PS / 1000, 4)
    trace = Trace()
    Clock(dut.clk2g, CLK2G_PS, unit="ps").start()
    Clock(dut.clk1g, CLK1G_PS, unit="ps").start()
    dut.rst_n.value = 0
    dut.d.value = 0
    dut.reg_addr.value = 0
    dut.reg_write.value = 0
    dut.reg_wdata.value = 0
    # DAC codes and their complements, read at every clk2g step
    complements = {"checked": 0, "mismatches": 0}
    cocotb.start_soon(drive_lane(dut, model, trace, complements))
    cocotb.start_soon(drive_comparator(dut, scenario["rc_flip_ns"], scenario["rc_flip_stuck"]))

    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk1g)
        if read_int(dut.boost) != TYPICAL_BOOST or not read_bit(dut.rc_rst):
            raise AssertionError("boost or rc_rst off its reset level in reset")
    dut.rst_n.value = 1
    dut.reg_addr.value = ADDR_STATUS

    # A channel-loss offset written during the first calibration must wait
    # for the restart that follows it.
    first = None
    if scenario["loss_offset"] is not None:
        for _ in range(4):
            await FallingEdge(dut.clk1g)
        await write_register(dut, ADDR_BOOST, (scenario["loss_offset"] & 0xf) << 8)
        dut.reg_addr.value = ADDR_STATUS
        await await_calibration(dut, scenario["max_cycles"])
        first = await read_boost(dut)
        await write_register(dut, ADDR_CONTROL, 1)
        dut.reg_addr.value = ADDR_STATUS
        for _ in range(4):
            await FallingEdge(dut.clk1g)
        if (read_int(dut.reg_rdata) >> 4) & 0b111 != STEP_BOOST:
            raise AssertionError("the restart did not start the RC step again")

    # STATUS is polled every cycle to time the steps.
    restart = scenario["restart_at_ns"]
    restart_cycle = None if restart is None else int(round(restart * 1000 / CLK1G_PS))
    cycles = 0
    steps = []
    only = scenario["calibration_only"]
    codes = deque([TYPICAL_BOOST] * 2, maxlen=2)
    while cycles < scenario["max_cycles"]:
        if cycles == restart_cycle:
            await write_register(dut, ADDR_CONTROL, 1)
            dut.reg_addr.value = ADDR_STATUS
            cycles += 1
        await FallingEdge(dut.clk1g)
        cycles += 1
        step = (read_int(dut.reg_rdata) >> 4) & 0b111
        if not steps or step != steps[-1][1]:
            steps.append([cycles, step])
        if read_bit(dut.done) or read_bit(dut.fail):
            break
        if only and step == STEP_OFFSET:
            break
        check_typical(step, codes, dut)
    done = read_bit(dut.done)
    fail = read_bit(dut.fail)
    if done and fail:
        raise AssertionError("done and fail both asserted")

    # words and checker errors after done
    words = []
    if done:
        for _ in range(scenario["check_cycles"]):
            await FallingEdge(dut.clk1g)
            if read_bit(dut.word_valid):
                words.append(read_int(dut.word))
        if read_bit(dut.fail) or not read_bit(dut.done):
            raise AssertionError("done dropped during the check")

    status = await read_register(dut, ADDR_STATUS)
    training_cycles = await read_register(dut, ADDR_CYCLES)
    calibration = await read_boost(dut)
    if (fail and (status >> 8) & 0b111 == STEP_BOOST
            and calibration["boost"] != TYPICAL_BOOST):
        raise AssertionError("boost left the typical code on a failed RC step")
    checker_errors = [await read_register(dut, ADDR_ERRORS + s) for s in range(SLICERS)]
    code_registers = [await read_register(dut, ADDR_CODES + s) for s in range(SLICERS)]

    trim = split_codes(read_int(dut.trim), 6)
    thr = split_codes(read_int(dut.thr), 8)
    for s, value in enumerate(code_registers):
        if (signed(value & 0xff, 8), signed((value >> 8) & 0x3f, 6)) != (thr[s], trim[s]):
            raise AssertionError(f"code register of slicer {s} disagrees with the ports")
    if ((status >> 1) & 1, (status >> 2) & 1) != (done, fail):
        raise AssertionError("status register disagrees with the ports")
    if complements["checked"] == 0 or complements["mismatches"]:
        raise AssertionError(f"thr_b or trim_b is not the complement of its code in "
                             f"{complements['mismatches']} of {complements['checked']} steps")

    errors, lag = word_errors(words, scenario["levels"]) if words else (0, 0)
    return {"done": bool(done), "fail": bool(fail),
            "fail_step": read_int(dut.fail_step), "fail_code": (status >> 12) & 0xf,
            "fail_slicer": read_int(dut.fail_slicer),
            "training_cycles": training_cycles, "training_ns": training_cycles * CLK1G_PS / 1000,
            "cycles_run": cycles, "steps": steps, "trim": list(trim), "thr": list(thr),
            "words_checked": len(words), "word_errors": errors, "word_lag": lag,
            "checker_errors": checker_errors, "complement_checks": complements["checked"],
            "complement_mismatches": complements["mismatches"], "trace": trace.points,
            "trace_truncated": trace.truncated, **calibration,
            "boost_first": None if first is None else first["boost"]}


async def train_offset(dut, scenario):
    model = SlicerModel(scenario, CLK1G_PS / 1000, 8)
    trace = Trace()
    Clock(dut.clk, CLK1G_PS, unit="ps").start()
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.dec.value = 0
    dut.prbs_match.value = 0
    cocotb.start_soon(drive_offset(dut, model, trace))

    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0

    cycles = 1
    while cycles < scenario["max_cycles"]:
        if read_bit(dut.done) or read_bit(dut.fail):
            break
        await FallingEdge(dut.clk)
        cycles += 1
    done = read_bit(dut.done)
    fail = read_bit(dut.fail)
    return {"done": bool(done), "fail": bool(fail), "fail_step": 1 if fail else 0,
            "fail_code": read_int(dut.fail_code), "fail_slicer": read_int(dut.fail_slicer),
            "training_cycles": cycles, "training_ns": cycles * CLK1G_PS / 1000,
            "cycles_run": cycles, "steps": [], "trim": list(split_codes(read_int(dut.trim), 6)),
            "thr": [0] * SLICERS, "words_checked": 0, "word_errors": 0, "word_lag": 0,
            "checker_errors": [0] * SLICERS, "complement_checks": 0,
            "complement_mismatches": 0, "trace": trace.points,
            "trace_truncated": trace.truncated, "boost": None, "table_code": None,
            "loss_offset": None, "rc_sum": None, "rc_counts": None, "boost_first": None}


@cocotb.test()
async def train(dut):
    top = os.environ["COCOTB_TOPLEVEL"]
    scenario = logic_sim.load_scenario(cocotb.plusargs["scenario"], top)
    result_path = Path(cocotb.plusargs["result"])
    if top == "offset_cal":
        result = await train_offset(dut, scenario)
    else:
        result = await train_lane(dut, scenario)
    result["name"] = scenario["name"]
    result_path.write_text(json.dumps(result, indent=1))
