# ---------------------------------------------------------------------------
# measure.py    waveform reading, bit comparison, eyes and energy
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from cowlrx import prbs


class MeasurementError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: time, then one column per name."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise MeasurementError(f"{path}: no waveform written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable waveform ({error})") from None
    if data.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    if len(data) < 2 or not np.all(np.diff(data[:, 0]) > 0):
        raise MeasurementError(f"{path}: time is not increasing")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def crossings(time, signal, level, rising=True):
    """Interpolated times at which a signal crosses a level."""
    above = signal > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, signal, instants):
    instants = np.asarray(instants, dtype=float)
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("sampling instant outside the waveform")
    return np.interp(instants, time, signal)


# ---------------------------------------------------------------------------
# Symbols from the demultiplexed bits
# ---------------------------------------------------------------------------

def words_to_levels(bits):
    """Level indices from 24-bit words, d[4s+k] of slicer s, k-th in time.

    Slicers 0..2 (lower, middle, upper) sample on clk0 and 3..5 on clk180,
    and the clk180 slicers' k-th symbol follows the clk0 slicers' k-th.
    """
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 2 or bits.shape[1] != 24:
        raise MeasurementError("expected 24 bits a word")
    levels = []
    for word in bits:
        for k in range(4):
            for group in (0, 3):
                triple = [word[4 * (group + s) + k] for s in range(3)]
                levels.append(int(prbs.decode_thermometer(*triple)))
    return np.array(levels, dtype=int)


def compare(received, sent, first, count):
    """Errors of sent[first:first+count] against the received stream at its best lag.

    Returns (errors, checked, lag): received[j] is sent[j + lag].
    """
    received = np.asarray(received)
    sent = np.asarray(sent)
    if first < 0 or first + count > len(sent):
        raise MeasurementError("compared window lies outside the sent symbols")
    window = sent[first:first + count]
    best = None
    for start in range(0, len(received) - count + 1):
        errors = int(np.count_nonzero(received[start:start + count] != window))
        if best is None or errors < best[0]:
            best = (errors, start)
    if best is None:
        raise MeasurementError(f"only {len(received)} symbols received, {count} needed")
    errors, start = best
    return errors, count, first - start


# ---------------------------------------------------------------------------
# Eyes
# ---------------------------------------------------------------------------

def eye_heights(voltages, levels):
    """Heights of the three eyes: lowest of a level less highest of the one below."""
    voltages = np.asarray(voltages, dtype=float)
    levels = np.asarray(levels)
    heights = []
    for eye in range(3):
        below = voltages[levels == eye]
        above = voltages[levels == eye + 1]
        if len(below) == 0 or len(above) == 0:
            raise MeasurementError(f"eye {eye} has a level with no sample")
        heights.append(above.min() - below.max())
    return np.array(heights)


def eye_centres(voltages, levels):
    """Vertical centre of each eye."""
    voltages = np.asarray(voltages, dtype=float)
    levels = np.asarray(levels)
    return np.array([(voltages[levels == eye + 1].min() + voltages[levels == eye].max()) / 2
                     for eye in range(3)])


def level_means(voltages, levels):
    voltages = np.asarray(voltages, dtype=float)
    levels = np.asarray(levels)
    return np.array([voltages[levels == level].mean() for level in range(4)])


def eye_scan(time, signal, levels, start, ui, first, count, delays):
    """Smallest eye at each trial delay of symbol k's sample from start + k*ui."""
    index = np.arange(first, first + count)
    worst = []
    for delay in delays:
        values = sample(time, signal, start + index * ui + delay)
        worst.append(eye_heights(values, levels[index]).min())
    return np.array(worst)


def eye_centre_delay(time, signal, levels, start, ui, first, count, step=1e-12, span=None):
    """Delay of the widest eye: the middle of the delays within 1 mV of the best."""
    span = span if span is not None else time[-1] - start - (first + count) * ui
    delays = np.arange(0.0, span, step)
    worst = eye_scan(time, signal, levels, start, ui, first, count, delays)
    return plateau_centre(delays, worst, 1e-3), worst.max(), delays, worst


def plateau_centre(delays, worst, within):
    """Middle of the run of delays, around the best, whose smallest eye is within of the best."""
    worst = np.asarray(worst, dtype=float)
    if len(worst) == 0 or len(worst) != len(delays):
        raise MeasurementError("eye scan is empty")
    best = worst.max()
    good = set(np.nonzero(worst >= best - within)[0])
    peak = int(np.argmax(worst))
    low, high = peak, peak
    while low - 1 in good:
        low -= 1
    while high + 1 in good:
        high += 1
    return delays[(low + high) // 2]


# ---------------------------------------------------------------------------
# Energy
# ---------------------------------------------------------------------------

def energy_per_bit(time, supply_current, vdd, start, stop, bit_rate):
    """Mean supply power over a window, divided by the bit rate, in joules."""
    if stop <= start:
        raise MeasurementError("energy window is empty")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("energy window holds no samples")
    current = np.trapezoid(supply_current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return vdd * current / bit_rate


def energy_split(time, supply_current, parts, names, vdd, start, stop, bit_rate, tolerance):
    """Total energy per bit of a supply and that of each part of it, in joules.

    parts maps each name to the current that its part draws. Every name
    must have a finite current of the supply's length and a positive mean,
    and the parts must add up to the total within tolerance, a fraction of it.
    """
    missing = [name for name in names if name not in parts]
    if missing:
        raise MeasurementError(f"no current for {', '.join(missing)}")
    unknown = sorted(set(parts) - set(names))
    if unknown:
        raise MeasurementError(f"current of no listed part: {', '.join(unknown)}")
    time = np.asarray(time, dtype=float)
    total = energy_per_bit(time, np.asarray(supply_current, dtype=float), vdd, start, stop,
                           bit_rate)
    if not np.isfinite(total) or total <= 0:
        raise MeasurementError(f"supply energy of {total} J/bit")

    split = {}
    for name in names:
        current = np.asarray(parts[name], dtype=float)
        if current.shape != time.shape or not np.all(np.isfinite(current)):
            raise MeasurementError(f"current of {name} is garbled")
        split[name] = energy_per_bit(time, current, vdd, start, stop, bit_rate)
        # a part on the wrong pin reads zero while the sum still holds
        if split[name] <= 0:
            raise MeasurementError(f"{name} draws no current")

    added = sum(split.values())
    if abs(added - total) > tolerance * total:
        raise MeasurementError(f"parts add up to {added * 1e12:.4f} pJ/bit against "
                               f"{total * 1e12:.4f} pJ/bit from the supply")
    return total, split
