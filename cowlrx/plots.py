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

from cowlrx import channel, lane, measure, spice

ROOT = Path(__file__).resolve().parent.parent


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
    centre = lane.START + figures["eye_centre_delay_ps"] * 1e-12
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    inside = (time >= start) & (time <= stop)
    phase = ((time[inside] - centre) / lane.UI + 1.0) % 2.0 - 1.0
    order = np.argsort(time[inside])
    # one trace a two-UI window, broken where it wraps
    wrapped = np.concatenate([[False], np.diff(phase[order]) < 0])
    trace_phase = np.where(wrapped, np.nan, phase[order])
    axes.plot(trace_phase * lane.UI * 1e12, signal[inside][order], linewidth=0.4, color="C0")
    axes.axvline(0, color="C3", linewidth=0.8, label="sampling instant")
    for eye in range(3):
        axes.axhline(figures[f"code{eye}_threshold_mv"], color="grey", linestyle=":",
                     linewidth=0.8)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("slicer input (mV, differential)")
    axes.set_title(f"Slicer-input eye, lane run {folder.name}, "
                   f"{int(figures['symbols_checked'])} symbols")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet plots")
    parser.add_argument("--lane", default=str(ROOT / "build" / "lane" / "tt"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    channel_loss(out / "channel_loss.png", ROOT / "build" / "plots")
    if (Path(args.lane) / "figures.json").exists():
        lane_eye(args.lane, out / "eye_tt.png")
    else:
        print(f"no lane run in {args.lane}: eye plot not drawn", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
