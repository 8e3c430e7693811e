# ---------------------------------------------------------------------------
# plots.py    channel loss and lane eye plots for the datasheet
# ---------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from cowlrx import channel, lane, measure, pda, spice
from cowlrx.params import ModelParams

ROOT = Path(__file__).resolve().parent.parent
# run folders of the sign-off run (make signoff)
SIM_RUNS = ROOT / "build" / "signoff" / "cowlrx" / "spec"


def simulated_s21(name, folder):
    """Differential S21 of a generated channel from an ngspice .ac run, 50 ohm a side."""
    deck = f"""{name} loss
.param cscale=1
.include {ROOT / 'benches' / (name + '.sp')}
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp inp 50
Rsn sn inn 50
Xch inp inn outp outn {name}
Rlp outp 0 50
Rln outn 0 50
.ac lin 400 10meg 20g
.control
run
let s21 = 2 * (v(outp) - v(outn))
wrdata s21.txt real(s21) imag(s21)
.endc
.end
"""
    spice.run_ngspice(deck, folder, "s21")
    data = np.loadtxt(Path(folder) / "s21.txt", ndmin=2)
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def channel_loss(path, folder):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for name, loss in channel.VARIANTS.items():
        freq, s21 = simulated_s21(name, Path(folder) / name)
        axes.plot(freq / 1e9, 20 * np.log10(np.abs(s21)), label=f"{loss:g} dB trace with pads")
        ladder = channel.fitted(loss)
        axes.plot(freq / 1e9, 20 * np.log10(np.abs(channel.s21(ladder, freq))), "--",
                  label=f"{loss:g} dB trace alone, fitted two-port")
    axes.axvline(8, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential S21 (dB)")
    axes.set_title("Package trace models, ngspice .ac")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def lane_eye(folder, path):
    folder = Path(folder)
    figures = json.loads((folder / "figures.json").read_text())
    waves = measure.read_wrdata(folder / "lane" / "lane.txt", list(lane.LANE_PROBES))
    time = waves["time"]
    signal = (waves["slice_p"] - waves["slice_n"]) * 1e3
    start = lane.START + lane.FILL * lane.UI
    stop = lane.START + (lane.FILL + lane.CHECKED) * lane.UI
    centre = lane.START + figures["model_eye_centre_ps"] * 1e-12
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    inside = (time >= start) & (time <= stop)
    phase = ((time[inside] - centre) / lane.UI + 1.0) % 2.0 - 1.0
    order = np.argsort(time[inside])
    # one trace a two-UI window, broken where it wraps
    wrapped = np.concatenate([[False], np.diff(phase[order]) < 0])
    trace_phase = np.where(wrapped, np.nan, phase[order])
    axes.plot(trace_phase * lane.UI * 1e12, signal[inside][order], linewidth=0.4, color="C0")
    axes.axvline(0, color="C3", linewidth=0.8, label="sampling instant (model's eye centre)")
    for slicer in range(3):
        axes.axhline(figures[f"slicer{slicer}_threshold_mv"], color="grey", linestyle=":",
                     linewidth=0.8)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("slicer input (mV, differential)")
    axes.set_title(f"Slicer-input eye on trained codes, {int(figures['symbols_checked'])} "
                   f"symbols (schematic)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def training_trace(cases_path, path, case="nominal"):
    """Codes of every slicer against time in one training of the logic bench."""
    result = json.loads(Path(cases_path).read_text())[case]
    points = result["trace"]
    if not points:
        raise ValueError(f"{cases_path}: case {case} has no trace")
    time_us = np.array([point["time_ns"] for point in points]) / 1e3
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.4), dpi=100, sharex=True)
    names = ["lower", "middle", "upper"]
    for slicer in range(6):
        style = "-" if slicer < 3 else "--"
        label = f"{names[slicer % 3]}, {'clk0' if slicer < 3 else 'clk180'}"
        upper.step(time_us, [point["thr"][slicer] for point in points], style, where="post",
                   linewidth=0.9, color=f"C{slicer % 3}", label=label)
        lower.step(time_us, [point["trim"][slicer] for point in points], style, where="post",
                   linewidth=0.9, color=f"C{slicer % 3}")
    done_us = result["training_ns"] / 1e3
    for axes in (upper, lower):
        axes.axvline(done_us, color="grey", linewidth=0.8)
        axes.grid(alpha=0.3)
    upper.set_ylabel("threshold code")
    lower.set_ylabel("trim code")
    lower.set_xlabel("time after reset (us)")
    upper.set_title(f"Training on the tt model, done at {done_us:.2f} us (logic bench)",
                    fontsize=9)
    upper.legend(fontsize=6, ncol=2, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def budgeted_scan(params_path):
    """Smallest budgeted eye against the sampling delay from the eye centre, and the params."""
    params = ModelParams.from_json(params_path)
    model = pda.build(params)
    delays, heights = pda.scan(model)
    budgeted = heights.min(axis=1) - model.budget.voltage_mv
    return delays - pda.summary(params)["eye_centre_ps"], budgeted, params


def margin_scan(params_paths, path):
    """Budgeted peak-distortion eye of each eye against the sampling delay, per corner."""
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for index, params_path in enumerate(params_paths):
        delays, budgeted, params = budgeted_scan(params_path)
        axes.plot(delays, budgeted, color=f"C{index}",
                  label=f"{params.corner}, smallest of three eyes")
    finish_scan(figure, axes, "Margin scan, peak-distortion model, 8 dB channel", path)


def finish_scan(figure, axes, title, path):
    """Axes, the 30 mV eye row and the file of a margin-scan plot."""
    axes.axhline(0, color="grey", linewidth=0.8)
    axes.axhline(30, color="C3", linewidth=0.8, linestyle=":", label="30 mV eye row")
    axes.set_xlabel("sampling delay from the eye centre (ps)")
    axes.set_ylabel("budgeted eye height (mV)")
    axes.set_title(title, fontsize=9)
    axes.set_xlim(-40, 40)
    axes.set_ylim(bottom=-20)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet plots")
    parser.add_argument("--lane", default=str(SIM_RUNS / "lane" / "tt"))
    parser.add_argument("--logic", default=str(SIM_RUNS / "logic" / "tt"))
    parser.add_argument("--model", nargs="*", default=[
        str(SIM_RUNS / "model" / corner / "params_channel_8db.json")
        for corner in ("tt", "ss_hot", "ss_cold", "ff_cold")])
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    channel_loss(out / "channel_loss.png", ROOT / "build" / "plots")
    lane_eye(args.lane, out / "eye_tt.png")
    training_trace(Path(args.logic) / "cases.json", out / "training_trace.png")
    margin_scan(args.model, out / "margin_scan.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
