# ---------------------------------------------------------------------------
# test_channel.py    channel ladder against its own S21
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from cowlrx import channel, spice

UI = 62.5e-12
STEP = 0.25e-12
EDGE = 16.7e-12                 # 10 ps from 20 to 80%, linear ramp
SPAN = 1.6e-9


def trapezoid(time, start, width, edge):
    rise = np.clip((time - start) / edge, 0.0, 1.0)
    fall = np.clip((time - start - width) / edge, 0.0, 1.0)
    return rise - fall


def pulse_from_s21(ladder, time):
    """Far-end differential pulse for a 1 V source, by FFT of the two-port."""
    count = len(time)
    source = trapezoid(time, 20e-12, UI, EDGE)
    freq = np.fft.rfftfreq(count, STEP)
    response = channel.transfer(ladder, np.maximum(freq, 1.0))
    return np.fft.irfft(np.fft.rfft(source) * response, count)


def pulse_from_ngspice(name, time, folder):
    deck = f"""channel pulse
.param cscale=1
.include {spice.ROOT / 'benches' / (name + '.sp')}
Vsp sp 0 pwl(0 0 20p 0 {20 + EDGE * 1e12:.4f}p 0.5 {20 + UI * 1e12:.4f}p 0.5 {20 + (UI + EDGE) * 1e12:.4f}p 0)
Vsn sn 0 pwl(0 0 20p 0 {20 + EDGE * 1e12:.4f}p -0.5 {20 + UI * 1e12:.4f}p -0.5 {20 + (UI + EDGE) * 1e12:.4f}p 0)
Rsp sp inp 50
Rsn sn inn 50
Xch inp inn outp outn {name}
Rlp outp 0 50
Rln outn 0 50
.tran {STEP * 1e12}p {SPAN * 1e12}p 0 {STEP * 1e12}p
.control
run
linearize v(outp) v(outn)
wrdata pulse.txt v(outp)-v(outn)
.endc
.end
"""
    spice.run_ngspice(deck, folder, "pulse")
    data = np.loadtxt(folder / "pulse.txt")
    return np.interp(time, data[:, 0], data[:, 1])


@pytest.mark.parametrize("name", ["channel_8db", "channel_10db"])
def test_pulse_matches_s21(name, tmp_path):
    ladder = channel.fitted(channel.VARIANTS[name])
    time = np.arange(int(SPAN / STEP)) * STEP
    expected = pulse_from_s21(ladder, time)
    simulated = pulse_from_ngspice(name, time, tmp_path)
    peak = np.max(np.abs(expected))
    assert np.max(np.abs(simulated - expected)) < 0.03 * peak
    assert abs(np.argmax(simulated) - np.argmax(expected)) * STEP <= 1e-12


@pytest.mark.parametrize("name", ["channel_8db", "channel_10db"])
def test_trace_loss_at_8ghz(name):
    ladder = channel.fitted(channel.VARIANTS[name])
    loss = -20 * np.log10(abs(channel.s21(ladder, 8e9)[0]))
    assert loss == pytest.approx(channel.VARIANTS[name], abs=0.01)


def test_committed_ladder_is_current(tmp_path):
    channel.main(["--out", str(tmp_path)])
    for name in channel.VARIANTS:
        committed = (spice.ROOT / "benches" / f"{name}.sp").read_text()
        assert (tmp_path / f"{name}.sp").read_text() == committed
