# ---------------------------------------------------------------------------
# driver.py    far-end current-mode PAM4 driver, as a bench netlist
# ---------------------------------------------------------------------------

import numpy as np

UI = 62.5e-12
EDGE_20_80 = 10e-12
RAMP = EDGE_20_80 / 0.6          # linear ramp, 0 to 100%
TOTAL_CURRENT = 12e-3            # steered between the sides, 600 mVppd into 50 ohm
SOURCE_OHMS = 50.0


def branch_currents(levels, start, ui=UI, ramp=RAMP, total=TOTAL_CURRENT):
    """PWL points of the two branch currents, at zero differential before start."""
    share = np.concatenate([[0.0], (2.0 * np.asarray(levels, dtype=float) - 3.0) / 3.0])
    times, positive, negative = [0.0], [total / 2], [total / 2]
    for index in range(1, len(share)):
        edge = start + (index - 1) * ui
        for time, value in ((edge, share[index - 1]), (edge + ramp, share[index])):
            times.append(time)
            # the p side sinks less current for a higher level
            positive.append(total / 2 * (1.0 - value))
            negative.append(total / 2 * (1.0 + value))
    return np.array(times), np.array(positive), np.array(negative)


def _pwl(times, values):
    pairs = " ".join(f"{t * 1e12:.3f}p {v * 1e3:.6g}m" for t, v in zip(times, values))
    return f"pwl({pairs})"


def netlist(levels, start, name="far_end_driver"):
    """Subcircuit with ports outp outn vdd_far."""
    times, positive, negative = branch_currents(levels, start)
    return "\n".join([
        f".subckt {name} outp outn vdd_far",
        f"Rsp  vdd_far  outp  {SOURCE_OHMS:g}",
        f"Rsn  vdd_far  outn  {SOURCE_OHMS:g}",
        f"Isp  outp  0  {_pwl(times, positive)}",
        f"Isn  outn  0  {_pwl(times, negative)}",
        f".ends {name}",
        "",
    ])
