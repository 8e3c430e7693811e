# ---------------------------------------------------------------------------
# channel.py    RLGC ladder of a package trace, fitted and written
# ---------------------------------------------------------------------------
"""Coupled differential package trace as a lumped RLGC ladder.

The loss of the trace is the sum of a DC part, a skin part growing with the
square root of frequency and a dielectric part growing with frequency. The
skin resistance is realised by parallel R-L branches in series with each
section, the dielectric conductance by series R-C branches in shunt, both
fitted by non-negative least squares. Most of the delay is taken out of the
ladder and placed in a lossless T line behind it, so that the ladder needs
few sections.
"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

ROOT = Path(__file__).resolve().parent.parent

Z0 = 50.0                       # odd-mode impedance, each side
PAD_FARADS = 150e-15            # pad and ESD capacitance, each side, each end
SECTIONS = 12
LADDER_DELAY = 36e-12           # delay kept in the ladder
LINE_DELAY = 64e-12             # lossless T line behind the ladder
COUPLING_K = 0.10               # mutual inductance of the pair
COUPLING_SHARE = 0.05           # share of odd-mode capacitance between the lines
DC_SHARE = 0.04                 # loss shares at the fit frequency
SKIN_SHARE = 0.46
FIT_HZ = 8e9
SKIN_POLES_HZ = np.geomspace(0.2e9, 80e9, 6)
DIELECTRIC_POLES_HZ = np.geomspace(0.5e9, 100e9, 5)
FIT_BAND_HZ = np.geomspace(50e6, 40e9, 200)
NEPER_DB = 20.0 / np.log(10.0)


@dataclass
class Ladder:
    """Element values of the whole trace, each side, odd mode."""

    loss_db: float
    r_dc: float
    l_self: float
    c_ground: float
    c_mutual: float
    skin_r: np.ndarray = field(default_factory=lambda: np.zeros(0))
    skin_l: np.ndarray = field(default_factory=lambda: np.zeros(0))
    dielectric_r: np.ndarray = field(default_factory=lambda: np.zeros(0))
    dielectric_c: np.ndarray = field(default_factory=lambda: np.zeros(0))
    sections: int = SECTIONS
    line_delay: float = LINE_DELAY

    # odd-mode series impedance and shunt admittance of the whole ladder
    def series(self, freq):
        w = 2j * np.pi * np.asarray(freq, dtype=float)
        z = self.r_dc + w * self.l_self * (1.0 - COUPLING_K)
        for r, l in zip(self.skin_r, self.skin_l):
            z = z + (r * w * l) / (r + w * l)
        return z

    def shunt(self, freq):
        w = 2j * np.pi * np.asarray(freq, dtype=float)
        y = w * (self.c_ground + 2.0 * self.c_mutual)
        for r, c in zip(self.dielectric_r, self.dielectric_c):
            y = y + (w * c) / (1.0 + w * r * c)
        return y


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def _fit_branches(target, poles_hz, band_hz):
    """Weights of x^2 / (1 + x^2) branches, x = f / pole, matching target(f)."""
    x = band_hz[:, None] / poles_hz[None, :]
    basis = x ** 2 / (1.0 + x ** 2)
    weight = 1.0 / np.maximum(target, 1e-12)
    values, _ = nnls(basis * weight[:, None], target * weight)
    return values


def build(loss_db, scale=1.0):
    """Ladder whose trace loss at FIT_HZ is about loss_db times scale."""
    l_odd = Z0 * LADDER_DELAY
    c_odd = LADDER_DELAY / Z0
    c_mutual = COUPLING_SHARE * c_odd / 2.0
    alpha_np = loss_db * scale / NEPER_DB
    r_dc = 2.0 * Z0 * alpha_np * DC_SHARE
    skin_at_fit = 2.0 * Z0 * alpha_np * SKIN_SHARE
    dielectric_at_fit = 2.0 * alpha_np * (1.0 - DC_SHARE - SKIN_SHARE) / Z0

    skin_r = _fit_branches(skin_at_fit * np.sqrt(FIT_BAND_HZ / FIT_HZ),
                           SKIN_POLES_HZ, FIT_BAND_HZ)
    skin_l = skin_r / (2.0 * np.pi * SKIN_POLES_HZ)
    conductance = _fit_branches(dielectric_at_fit * FIT_BAND_HZ / FIT_HZ,
                                DIELECTRIC_POLES_HZ, FIT_BAND_HZ)
    keep = conductance > 0
    dielectric_r = 1.0 / conductance[keep]
    dielectric_c = 1.0 / (2.0 * np.pi * DIELECTRIC_POLES_HZ[keep] * dielectric_r)
    keep_skin = skin_r > 0
    return Ladder(loss_db=loss_db, r_dc=r_dc, l_self=l_odd / (1.0 - COUPLING_K),
                  c_ground=c_odd - 2.0 * c_mutual, c_mutual=c_mutual,
                  skin_r=skin_r[keep_skin], skin_l=skin_l[keep_skin],
                  dielectric_r=dielectric_r, dielectric_c=dielectric_c)


# ---------------------------------------------------------------------------
# Two-port response
# ---------------------------------------------------------------------------

def abcd(ladder, freq, pads=False, cscale=1.0):
    """ABCD matrices of one odd-mode half, shape (n, 2, 2)."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    n = ladder.sections
    z = ladder.series(freq) / n
    y = ladder.shunt(freq) / n
    one = np.ones_like(z)
    zero = np.zeros_like(z)
    # one section: half series, shunt, half series
    half = np.stack([np.stack([one, z / 2]), np.stack([zero, one])]).transpose(2, 0, 1)
    shunt = np.stack([np.stack([one, zero]), np.stack([y, one])]).transpose(2, 0, 1)
    section = half @ shunt @ half
    total = np.broadcast_to(np.eye(2, dtype=complex), section.shape).copy()
    for _ in range(n):
        total = total @ section
    beta = 2.0 * np.pi * freq * ladder.line_delay
    line = np.stack([np.stack([np.cos(beta), 1j * Z0 * np.sin(beta)]),
                     np.stack([1j * np.sin(beta) / Z0, np.cos(beta)])]).transpose(2, 0, 1)
    total = total @ line.astype(complex)
    if pads:
        pad = np.stack([np.stack([one, zero]),
                        np.stack([2j * np.pi * freq * PAD_FARADS * cscale, one])]).transpose(2, 0, 1)
        total = pad @ total @ pad
    return total


def s21(ladder, freq, pads=False):
    """Differential S21 (100 ohm reference) equals the odd-mode half's (50 ohm)."""
    m = abcd(ladder, freq, pads)
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    return 2.0 / (a + b / Z0 + c * Z0 + d)


def transfer(ladder, freq, source_ohms=Z0, load_ohms=Z0, pads=True):
    """Load voltage over source open-circuit voltage."""
    m = abcd(ladder, freq, pads)
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    return load_ohms / (a * load_ohms + b + source_ohms * (c * load_ohms + d))


def fitted(loss_db):
    """Ladder scaled so that the trace's |S21| at FIT_HZ is exactly -loss_db."""
    def error(scale):
        return -20.0 * np.log10(abs(s21(build(loss_db, scale), FIT_HZ)[0])) - loss_db
    scale = brentq(error, 0.5, 2.0, xtol=1e-6)
    return build(loss_db, scale)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def netlist(ladder, name):
    n = ladder.sections
    lines = [
        "* " + "-" * 75,
        f"* {name}.sp    package trace, {ladder.loss_db:g} dB at 8 GHz, with pads",
        "* " + "-" * 75,
        "* Generated by cowlrx/channel.py (python -m cowlrx.channel); do not edit.",
        "",
        f".subckt {name} inp inn outp outn",
        "",
        "* Pads, near end",
        "Cpad_ip  inp  0  {150f*cscale}",
        "Cpad_in  inn  0  {150f*cscale}",
    ]
    for side, start in (("p", "inp"), ("n", "inn")):
        lines.append(f"Rstart_{side} {start} {side}0 1e-3")
    for k in range(n):
        lines.append("")
        lines.append(f"* Section {k + 1}")
        for side in ("p", "n"):
            node_in, node_mid, node_out = f"{side}{k}", f"{side}{k}m", f"{side}{k + 1}"
            # half series: R, skin, L; shunt; half series
            for half, (a, b) in enumerate(((node_in, node_mid), (node_mid, node_out))):
                tag = f"{side}{k}_{half}"
                lines.append(f"Rdc_{tag} {a} {tag}_s0 {ladder.r_dc / n / 2:.6g}")
                previous = f"{tag}_s0"
                for j, (r, l) in enumerate(zip(ladder.skin_r, ladder.skin_l)):
                    node = f"{tag}_s{j + 1}"
                    lines.append(f"Rsk_{tag}_{j} {previous} {node} {r / n / 2:.6g}")
                    lines.append(f"Lsk_{tag}_{j} {previous} {node} {l / n / 2:.6g}")
                    previous = node
                lines.append(f"L_{tag} {previous} {b} {ladder.l_self / n / 2:.6g}")
            lines.append(f"Cg_{side}{k} {node_mid} 0 {ladder.c_ground / n:.6g}")
            for j, (r, c) in enumerate(zip(ladder.dielectric_r, ladder.dielectric_c)):
                lines.append(f"Rdi_{side}{k}_{j} {node_mid} d{side}{k}_{j} {r * n:.6g}")
                lines.append(f"Cdi_{side}{k}_{j} d{side}{k}_{j} 0 {c / n:.6g}")
        for half in (0, 1):
            lines.append(f"K_{k}_{half} L_p{k}_{half} L_n{k}_{half} {COUPLING_K:g}")
        lines.append(f"Cm_{k} p{k}m n{k}m {ladder.c_mutual / n:.6g}")
    lines += [
        "",
        "* Delay taken out of the ladder",
        f"Tline_p p{n} 0 outp 0 z0={Z0:g} td={ladder.line_delay * 1e12:g}p rel=10",
        f"Tline_n n{n} 0 outn 0 z0={Z0:g} td={ladder.line_delay * 1e12:g}p rel=10",
        "",
        "* Pads, far end",
        "Cpad_op  outp  0  {150f*cscale}",
        "Cpad_on  outn  0  {150f*cscale}",
        "",
        f".ends {name}",
        "",
    ]
    return "\n".join(lines)


VARIANTS = {"channel_8db": 8.0, "channel_10db": 10.0}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the channel ladders")
    parser.add_argument("--out", default=str(ROOT / "benches"))
    args = parser.parse_args(argv)
    for name, loss in VARIANTS.items():
        ladder = fitted(loss)
        path = Path(args.out) / f"{name}.sp"
        path.write_text(netlist(ladder, name))
        loss_fit = -20 * np.log10(abs(s21(ladder, FIT_HZ)[0]))
        print(f"{path.name}: trace loss at 8 GHz = {loss_fit:.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
