# ---------------------------------------------------------------------------
# test_rc_cal.py    RC calibration deck and the CTLE's boost code pins
# ---------------------------------------------------------------------------

import math
import tomllib
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RC_DECK = ROOT / "benches" / "rc_cal.sp"
FRONTEND_DECK = ROOT / "benches" / "frontend.sp"
CONFIG = ROOT / "signoff" / "cowlrx.toml"

# Ideal stand-in of the cell, so the flip comes at ln 2 times R C
STAND_IN = """
.subckt rc_cal rst swap flip vdd vss
Rrep    vdd   rep    {80k*rscale}
Crep    rep   vss    {1.8p*cscale}
Srst    rep   vss    rst   vss  reset_switch
.model reset_switch sw vt=0.35 vh=0.01 ron=1 roff=1e15
Bcmp    flip  vss    v = v(vdd) * u(POLARITY * (1 - 2 * v(swap) / v(vdd)) * (v(rep) - FRACTION * v(vdd)) - OFFSET)
.ends rc_cal
"""


def figures(text):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}


def run_deck(tmp_path, deck, rscale=1.0, cscale=1.0, polarity=1, fraction=0.5, offset=0.0):
    header = "\n".join([
        "rc_cal deck with an ideal stand-in",
        ".param vdd=0.7",
        f".param rscale={rscale}",
        f".param cscale={cscale}",
        ".param cwire=0.15f",
        STAND_IN.replace("POLARITY", str(polarity)).replace("FRACTION", str(fraction))
        .replace("OFFSET", str(offset)),
    ])
    body = deck.split("\n", 1)[1]
    (tmp_path / "run.sp").write_text(header + "\n" + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                            capture_output=True, text=True)
    return figures(result.stdout)


def test_flip_at_ln2_rc_and_count_below_it(tmp_path):
    found = run_deck(tmp_path, RC_DECK.read_text())
    ideal = 80e3 * 1.8e-12 * math.log(2) * 1e9
    assert found["rc_cal_ideal_ns"] == pytest.approx(ideal, rel=1e-6)
    assert found["rc_cal_flip_ns"] == pytest.approx(ideal, abs=0.1)
    assert found["rc_cal_flip_swapped_ns"] == pytest.approx(ideal, abs=0.1)
    assert found["rc_cal_count"] == 198
    assert abs(found["rc_cal_error_pct"]) < 0.1
    assert found["rc_cal_early_v"] < 0.01
    assert found["rc_cal_early_swapped_v"] < 0.01


@pytest.mark.parametrize("offset", [0.01, -0.02])
def test_offset_moves_each_run_and_cancels_in_the_mean(tmp_path, offset):
    found = run_deck(tmp_path, RC_DECK.read_text(), offset=offset)
    ideal = 80e3 * 1.8e-12 * 1e9
    straight = -ideal * math.log(1 - 0.5 - offset / 0.7)
    swapped = -ideal * math.log(1 - 0.5 + offset / 0.7)
    assert found["rc_cal_flip_ns"] == pytest.approx(straight, abs=0.1)
    assert found["rc_cal_flip_swapped_ns"] == pytest.approx(swapped, abs=0.1)
    assert abs(found["rc_cal_flip_ns"] - found["rc_cal_flip_swapped_ns"]) > 5
    assert abs(found["rc_cal_error_pct"]) < 0.5


@pytest.mark.parametrize("first, second", [((0.85, 1.10), (1.15, 0.90)),
                                           ((1.15, 0.90), (0.85, 1.10))])
def test_count_follows_the_product_of_both_scales(tmp_path, first, second):
    counts = []
    for index, (rscale, cscale) in enumerate((first, second)):
        folder = tmp_path / str(index)
        folder.mkdir()
        found = run_deck(folder, RC_DECK.read_text(), rscale, cscale)
        counts.append(found["rc_cal_count"])
        assert found["rc_cal_flip_ns"] == pytest.approx(
            80e3 * rscale * 1.8e-12 * cscale * math.log(2) * 1e9, abs=0.1)
    assert (counts[0] < counts[1]) == (first[0] * first[1] < second[0] * second[1])


def test_comparator_of_the_wrong_sense_prints_no_flip(tmp_path):
    found = run_deck(tmp_path, RC_DECK.read_text(), polarity=-1)
    assert "rc_cal_flip_ns" not in found
    assert "rc_cal_flip_swapped_ns" not in found
    assert "rc_cal_count" not in found


def test_reset_never_released_prints_no_flip(tmp_path):
    deck = RC_DECK.read_text().replace("pwl(0 {vdd} 20n {vdd} 20.01n 0)", "{vdd}")
    assert deck != RC_DECK.read_text()
    found = run_deck(tmp_path, deck)
    assert "rc_cal_flip_ns" not in found
    assert "rc_cal_count" not in found


@pytest.mark.parametrize("fraction, error", [(0.51, 2.91), (0.49, -2.86)])
def test_comparator_off_half_shows_as_error(tmp_path, fraction, error):
    found = run_deck(tmp_path, RC_DECK.read_text(), fraction=fraction)
    expected = (math.log(1 / (1 - fraction)) / math.log(2) - 1) * 100
    assert expected == pytest.approx(error, abs=0.01)
    assert found["rc_cal_error_pct"] == pytest.approx(expected, abs=0.1)


def test_one_row_holds_the_flip_within_one_percent():
    with open(CONFIG, "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"]
                if row["figure"] == "rc_cal.rc_cal_error_pct"]
    assert len(rows) == 1
    assert (rows[0]["min"], rows[0]["max"]) == (-1, 1)
    assert not {"corners", "at"} & set(rows[0])


# ---------------------------------------------------------------------------
# Boost code pins of the frontend deck
# ---------------------------------------------------------------------------

def boost_pins(tmp_path, code, keep=("Vboost", ".param boost_code")):
    sources = [line for line in FRONTEND_DECK.read_text().splitlines() if line.startswith(keep)]
    deck = "\n".join(["boost pins", ".param vdd=0.7", *sources, f".param boost_code={code}",
                      ".control", "op", "let pins = v(boost2) * 4 + v(boost1) * 2 + v(boost0)",
                      "let code_set = pins / 0.7", 'echo "code_set = $&code_set"',
                      ".endc", ".end"])
    (tmp_path / "pins.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pins.sp"], cwd=tmp_path,
                            capture_output=True, text=True)
    return figures(result.stdout)


@pytest.mark.parametrize("code", [1, 6, 3, 4])
def test_frontend_drives_the_code_it_is_given(tmp_path, code):
    assert boost_pins(tmp_path, code)["code_set"] == pytest.approx(code, abs=1e-9)


def test_frontend_without_its_lowest_bit_prints_no_code(tmp_path):
    keep = ("Vboost2", "Vboost1", ".param boost_code")
    assert "code_set" not in boost_pins(tmp_path, 5, keep)
