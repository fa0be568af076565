import math
import statistics
from pathlib import Path

import pytest

from placemix.sizing import mixer, spread
from placemix.sizing.mixer import SizingError

ROOT = Path(__file__).resolve().parents[1]
RECORD = mixer.load_record(ROOT / "design" / "micromixer.toml")
CASE = ROOT / "tests" / "cases" / "spread_tt.toml"


@pytest.mark.parametrize("mode", [1, 2, 3])
def test_hand_sigma_of_the_input_devices_against_the_samples(mode):
    rows = spread.table(CASE)[mode]
    hand, measured, terms, _ = spread.compare(RECORD, rows, mode)
    for value in measured.values():
        assert spread.agrees(hand, value), (hand, measured, terms)


def test_doubled_spread_of_the_samples_disagrees():
    rows = dict(spread.table(CASE)[3])
    values = rows["vce_q1_v"]
    mean = statistics.mean(values)
    rows["vce_q1_v"] = [mean + 2 * (value - mean) for value in values]
    hand, measured, _, _ = spread.compare(RECORD, rows, 3)
    assert not spread.agrees(hand, measured["vce_q1_v"])
    rows["vce_q1_v"] = [mean + (value - mean) / 2 for value in values]
    hand, measured, _, _ = spread.compare(RECORD, rows, 3)
    assert not spread.agrees(hand, measured["vce_q1_v"])


@pytest.mark.parametrize("ratio, agreed", [(1.59, True), (1.61, False), (1 / 1.59, True), (1 / 1.61, False)])
def test_agreement_just_inside_and_past_its_factor(ratio, agreed):
    assert spread.agrees(ratio * 5e-3, 5e-3) is agreed


def test_resistor_sigma_by_hand():
    # 1.5 %um over 10 um and 0.01 um over 10 um of a 1 um width: 0.15 % and 0.1 %
    assert spread.resistor_sigma({"w_um": 1.0, "l_um": 100.0}) == pytest.approx(math.hypot(0.0015, 0.001))


def test_hand_terms_by_hand():
    hand, terms = spread.input_vce_sigma(RECORD, 3, 0.02)
    vt = mixer.thermal_voltage(27)
    loop = RECORD["modes"]["demanding"]["input_bias_ua"] * 1e-6
    assert terms["base_line_current"] == pytest.approx(
        2 * (vt + loop * RECORD["resistors"]["bias_emitter"]["ohm_typ"]) * 0.02)
    assert terms["base_line_area"] == pytest.approx(vt * 0.1 * math.sqrt(2))
    assert hand == pytest.approx(math.sqrt(sum(value ** 2 for value in terms.values())))


@pytest.mark.parametrize("mode, sigma", [(4, 0.02), (3, 1.0), (3, -0.01)])
def test_hand_sigma_refuses_a_wrong_input(mode, sigma):
    with pytest.raises(SizingError):
        spread.input_vce_sigma(RECORD, mode, sigma)


def test_missing_values_fail(tmp_path):
    with pytest.raises(SizingError, match="cannot read"):
        spread.table(tmp_path / "none.csv")
    with pytest.raises(SizingError, match="cannot read"):
        spread.table(tmp_path / "none.toml")


@pytest.mark.parametrize("text, says", [
    ("a,b\n1,2\n", "no values table"),
    ("row,where,value\nibias_ua,tt mode=1.0 sample 1,x\n", "not a number"),
    ("row,where,value\nibias_ua,tt mode=1.0 sample 1,37.5\n", "holds 1 samples"),
])
def test_garbled_values_fail(tmp_path, text, says):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(SizingError, match=says):
        spread.table(path)


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("[mode_2]", "[mode_two]"), "lacks the rows"),
    (lambda text: text.replace("vce_q4_v = [", "vce_q4_v = ['x', ", 1), "not a list of two numbers"),
    (lambda text: text + "[mode_3\n", "cannot read"),
])
def test_garbled_case_fails(tmp_path, edit, says):
    path = tmp_path / "case.toml"
    path.write_text(edit(CASE.read_text()))
    with pytest.raises(SizingError, match=says):
        spread.table(path)
