# ---------------------------------------------------------------------------
# params.py    one corner's block-run results for the model
# ---------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

THRESHOLD_CODES = 256            # 8-bit signed, -128..127
TRIM_CODES = 64                  # 6-bit signed, -32..31
BOOST_CODES = 8                  # 3-bit, 0..7


class ModelError(RuntimeError):
    pass


class ParameterError(ModelError):
    pass


# ---------------------------------------------------------------------------
# Field checks
# ---------------------------------------------------------------------------

def _number(value, name, positive=False, non_negative=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ParameterError(f"{name}: expected a number, got {type(value).__name__}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name}: not finite")
    if positive and value <= 0:
        raise ParameterError(f"{name}: must be positive, got {value:g}")
    if non_negative and value < 0:
        raise ParameterError(f"{name}: must not be negative, got {value:g}")
    return value


def _count(value, name, minimum=0):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ParameterError(f"{name}: expected an integer, got {type(value).__name__}")
    if value < minimum:
        raise ParameterError(f"{name}: must be at least {minimum}, got {value}")
    return int(value)


def _array(value, name, length=None, integer=False):
    if isinstance(value, (str, bytes, dict)):
        raise ParameterError(f"{name}: expected an array")
    try:
        array = np.asarray(value)
    except ValueError:
        raise ParameterError(f"{name}: ragged array") from None
    kinds = "iu" if integer else "iuf"
    if array.ndim != 1 or array.dtype.kind not in kinds:
        kind = "integers" if integer else "numbers"
        raise ParameterError(f"{name}: expected a flat array of {kind}")
    if len(array) == 0:
        raise ParameterError(f"{name}: empty")
    if length is not None and len(array) != length:
        raise ParameterError(f"{name}: {len(array)} values, expected {length}")
    if integer:
        return array.astype(int)
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{name}: holds NaN or infinity")
    return array


def _keys(table, expected, name):
    if not isinstance(table, dict):
        raise ParameterError(f"{name}: expected an object")
    missing = sorted(set(expected) - set(table))
    unknown = sorted(set(table) - set(expected))
    if missing:
        raise ParameterError(f"{name}: missing {', '.join(missing)}")
    if unknown:
        raise ParameterError(f"{name}: unknown {', '.join(unknown)}")


# ---------------------------------------------------------------------------
# Block-run results
# ---------------------------------------------------------------------------

@dataclass
class PrbsRun:
    """Slicer-input waveform of the full-swing PAM4 run."""

    time_ps: np.ndarray
    slicer_mv: np.ndarray
    levels: np.ndarray
    start_ps: float
    fill: int
    count: int

    def __post_init__(self):
        self.time_ps = _array(self.time_ps, "prbs.time_ps")
        self.slicer_mv = _array(self.slicer_mv, "prbs.slicer_mv", len(self.time_ps))
        self.levels = _array(self.levels, "prbs.levels", integer=True)
        self.start_ps = _number(self.start_ps, "prbs.start_ps")
        self.fill = _count(self.fill, "prbs.fill")
        self.count = _count(self.count, "prbs.count", minimum=1)
        if len(self.time_ps) < 2 or not np.all(np.diff(self.time_ps) > 0):
            raise ParameterError("prbs.time_ps: not increasing")
        if np.any((self.levels < 0) | (self.levels > 3)):
            raise ParameterError("prbs.levels: a level outside 0..3")
        if self.fill + self.count > len(self.levels):
            raise ParameterError(f"prbs: window of {self.fill} + {self.count} symbols, "
                                 f"only {len(self.levels)} sent")


@dataclass
class Transfer:
    """Settled large-signal points of CTLE and gain stage together."""

    pad_mv: np.ndarray
    slicer_mv: np.ndarray

    def __post_init__(self):
        self.pad_mv = _array(self.pad_mv, "transfer.pad_mv")
        self.slicer_mv = _array(self.slicer_mv, "transfer.slicer_mv", len(self.pad_mv))


@dataclass
class ModelParams:
    corner: str
    vdd_v: float
    ui_ps: float
    prbs: PrbsRun
    transfer: Transfer
    boost_code: int
    rc_flip_ns: tuple
    thr_map_mv: np.ndarray
    trim_map_mv: np.ndarray
    insertion_ps: float
    aperture_ps: float
    settle_ns: float
    frontend_noise_mv_rms: float
    slicer_noise_mv_rms: float
    sources: dict

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError("corner: expected a name")
        self.vdd_v = _number(self.vdd_v, "vdd_v", positive=True)
        self.ui_ps = _number(self.ui_ps, "ui_ps", positive=True)
        if not isinstance(self.prbs, PrbsRun):
            raise ParameterError("prbs: expected a PrbsRun")
        if not isinstance(self.transfer, Transfer):
            raise ParameterError("transfer: expected a Transfer")
        self.boost_code = _count(self.boost_code, "boost_code")
        if self.boost_code > BOOST_CODES - 1:
            raise ParameterError(f"boost_code: {self.boost_code} beyond {BOOST_CODES - 1}")
        flips = _array(self.rc_flip_ns, "rc_flip_ns", 2)
        if np.any(flips <= 0):
            raise ParameterError("rc_flip_ns: flips must come after the release")
        self.rc_flip_ns = tuple(float(value) for value in flips)
        self.thr_map_mv = _array(self.thr_map_mv, "thr_map_mv", THRESHOLD_CODES)
        self.trim_map_mv = _array(self.trim_map_mv, "trim_map_mv", TRIM_CODES)
        self.insertion_ps = _number(self.insertion_ps, "insertion_ps")
        self.aperture_ps = _number(self.aperture_ps, "aperture_ps")
        self.settle_ns = _number(self.settle_ns, "settle_ns", non_negative=True)
        self.frontend_noise_mv_rms = _number(self.frontend_noise_mv_rms,
                                             "frontend_noise_mv_rms", non_negative=True)
        self.slicer_noise_mv_rms = _number(self.slicer_noise_mv_rms,
                                           "slicer_noise_mv_rms", non_negative=True)

        # each noise figure is an estimate and must say where it came from
        if not isinstance(self.sources, dict) or not all(
                isinstance(key, str) and isinstance(text, str) and text
                for key, text in self.sources.items()):
            raise ParameterError("sources: expected names mapped to non-empty text")
        for name in ("frontend_noise_mv_rms", "slicer_noise_mv_rms"):
            if name not in self.sources:
                raise ParameterError(f"sources: no source for {name}")

    # -----------------------------------------------------------------------
    # JSON
    # -----------------------------------------------------------------------

    def to_dict(self):
        return {
            "corner": self.corner,
            "vdd_v": self.vdd_v,
            "ui_ps": self.ui_ps,
            "prbs": {
                "time_ps": self.prbs.time_ps.tolist(),
                "slicer_mv": self.prbs.slicer_mv.tolist(),
                "levels": self.prbs.levels.tolist(),
                "start_ps": self.prbs.start_ps,
                "fill": self.prbs.fill,
                "count": self.prbs.count,
            },
            "transfer": {
                "pad_mv": self.transfer.pad_mv.tolist(),
                "slicer_mv": self.transfer.slicer_mv.tolist(),
            },
            "boost_code": self.boost_code,
            "rc_flip_ns": list(self.rc_flip_ns),
            "thr_map_mv": self.thr_map_mv.tolist(),
            "trim_map_mv": self.trim_map_mv.tolist(),
            "insertion_ps": self.insertion_ps,
            "aperture_ps": self.aperture_ps,
            "settle_ns": self.settle_ns,
            "frontend_noise_mv_rms": self.frontend_noise_mv_rms,
            "slicer_noise_mv_rms": self.slicer_noise_mv_rms,
            "sources": dict(self.sources),
        }

    @classmethod
    def from_dict(cls, table):
        _keys(table, FIELDS, "parameters")
        _keys(table["prbs"], PRBS_FIELDS, "prbs")
        _keys(table["transfer"], TRANSFER_FIELDS, "transfer")
        values = {name: table[name] for name in FIELDS}
        values["prbs"] = PrbsRun(**table["prbs"])
        values["transfer"] = Transfer(**table["transfer"])
        return cls(**values)

    def to_json(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), allow_nan=False) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"{path}: no parameter file")

        # json reads NaN and Infinity unless told not to
        def refuse(token):
            raise ParameterError(f"{path}: {token} in parameter file")

        try:
            table = json.loads(path.read_text(), parse_constant=refuse)
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise ParameterError(f"{path}: unreadable parameter file ({error})") from None
        try:
            return cls.from_dict(table)
        except ParameterError as error:
            raise ParameterError(f"{path}: {error}") from None


FIELDS = ("corner", "vdd_v", "ui_ps", "prbs", "transfer", "boost_code", "rc_flip_ns",
          "thr_map_mv", "trim_map_mv", "insertion_ps", "aperture_ps", "settle_ns",
          "frontend_noise_mv_rms", "slicer_noise_mv_rms", "sources")
PRBS_FIELDS = ("time_ps", "slicer_mv", "levels", "start_ps", "fill", "count")
TRANSFER_FIELDS = ("pad_mv", "slicer_mv")
