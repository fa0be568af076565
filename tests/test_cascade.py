import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from placemix.sizing import cascade
from placemix.sizing.cascade import MODES, CascadeError, Stage

ROOT = Path(__file__).resolve().parents[1]
BAD = tomllib.loads((Path(__file__).parent / "cases" / "cascade_bad.toml").read_text())["case"]
TEXTBOOK = {
    "nf_db": {"demanding": 13.93, "moderate": 21.61, "relaxed": 30.81},
    "iip3_dbm": {"demanding": 6.34, "moderate": 2.02, "relaxed": -2.62},
}


@pytest.fixture(scope="module")
def inputs():
    return cascade.load()


@pytest.fixture(scope="module")
def chain(inputs):
    return cascade.stages(inputs)


def test_inputs_as_published(inputs):
    assert inputs["receiver"]["nf_db"] == {"demanding": 6, "moderate": 10, "relaxed": 18}
    assert inputs["receiver"]["iip3_dbm"] == {"demanding": -9, "moderate": -12, "relaxed": -16}
    assert (inputs["lna"]["nf_db"], inputs["lna"]["iip3_dbm"], inputs["lna"]["gain_db"]) == (2, 1, 13)
    assert (inputs["baseband"]["nf_db"], inputs["baseband"]["iip3_dbm"]) == (14, 9)
    assert inputs["downconverter"]["gain_db"] == 0
    assert inputs["table4"]["nf_db"] == {"demanding": 12.7, "moderate": 19.75, "relaxed": 28.8}
    assert inputs["table4"]["iip3_dbm"] == {"demanding": 6.74, "moderate": 3.35, "relaxed": -0.87}
    for name in cascade.SCHEMA:
        assert inputs[name]["source"]


# worked by hand

def test_demanding_mode_by_hand(chain):
    lna, baseband = chain
    # noise factors F1 = 10^0.2, G1 = 10^1.3, F3 = 10^1.4, F = 10^0.6
    # F2 = 1 + (F - F1) G1 - (F3 - 1) / G2
    #    = 1 + (3.98107 - 1.58489) 19.95262 - 24.11886 / 1
    #    = 1 + 47.81005 - 24.11886 = 24.69118, which is 13.925 dB
    assert cascade.downconverter_nf_db(6, lna, baseband, 0) == pytest.approx(13.925, abs=0.001)
    # 1/IIP3 in 1/mW, each term referred to the LNA input
    # 1/IIP3_2 * G1 = 1/IIP3 - 1/IIP3_1 - G1 G2/IIP3_3
    #               = 7.94328 - 0.79433 - 19.95262/7.94328 = 7.94328 - 0.79433 - 2.51189 = 4.63707
    # IIP3_2 = 19.95262 / 4.63707 = 4.30285 mW, which is 6.338 dBm
    assert cascade.downconverter_iip3_dbm(-9, lna, baseband, 0) == pytest.approx(6.338, abs=0.001)


def test_textbook_figures(inputs):
    results = cascade.requirements(inputs)
    for key, values in TEXTBOOK.items():
        for mode, value in values.items():
            assert results[key][mode] == pytest.approx(value, abs=0.005), (key, mode)


# round trip

@pytest.mark.parametrize("incoherent", [False, True])
@pytest.mark.parametrize("gain_db", [0.0, -1.0, 2.0])
@pytest.mark.parametrize("mode", MODES)
def test_round_trip(inputs, chain, mode, gain_db, incoherent):
    lna, baseband = chain
    nf = inputs["receiver"]["nf_db"][mode]
    iip3 = inputs["receiver"]["iip3_dbm"][mode]
    downconverter = Stage(
        cascade.downconverter_nf_db(nf, lna, baseband, gain_db),
        cascade.downconverter_iip3_dbm(iip3, lna, baseband, gain_db, incoherent),
        gain_db,
    )
    stages = [lna, downconverter, baseband]
    assert cascade.cascade_nf_db(stages) == pytest.approx(nf, abs=1e-9)
    assert cascade.cascade_iip3_dbm(stages, incoherent) == pytest.approx(iip3, abs=1e-9)


def test_downconverter_gain_bounds_the_budget(chain):
    # at -6 dB the baseband alone takes more than the demanding noise budget
    # and at +10 dB it takes more than the moderate IIP3 budget
    lna, baseband = chain
    with pytest.raises(CascadeError, match="receiver NF 6 dB leaves no budget"):
        cascade.downconverter_nf_db(6, lna, baseband, -6.0)
    with pytest.raises(CascadeError, match="receiver IIP3 -12 dBm leaves no budget"):
        cascade.downconverter_iip3_dbm(-12, lna, baseband, 10.0)


def test_forward_single_stage():
    stage = Stage(7.5, -3.0, 20.0)
    assert cascade.cascade_nf_db([stage]) == pytest.approx(7.5)
    assert cascade.cascade_iip3_dbm([stage]) == pytest.approx(-3.0)
    assert cascade.cascade_iip3_dbm([stage], incoherent=True) == pytest.approx(-3.0)


def test_forward_two_equal_stages_at_unity_gain():
    # two 0 dBm stages at 0 dB add to -3.01 dBm in phase and to -1.51 dBm in power
    stages = [Stage(3.0, 0.0, 0.0), Stage(3.0, 0.0, 0.0)]
    assert cascade.cascade_iip3_dbm(stages) == pytest.approx(-10 * math.log10(2))
    assert cascade.cascade_iip3_dbm(stages, incoherent=True) == pytest.approx(-5 * math.log10(2))
    assert cascade.cascade_nf_db(stages) == pytest.approx(10 * math.log10(2 * 10 ** 0.3 - 1))


# tolerance edges

@pytest.mark.parametrize("key", ["nf_db", "iip3_dbm"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset, miss", [(0.001, True), (-0.001, False)])
def test_tolerance_edge(inputs, key, sign, offset, miss):
    table4 = inputs["table4"]
    tolerance = inputs["tolerance"]
    limit = tolerance[cascade.TOLERANCE_KEYS[key]]
    results = {name: dict(values) for name, values in table4.items() if name != "source"}
    results[key]["moderate"] += sign * (limit + offset)
    rows = cascade.compare(results, table4, tolerance)
    flagged = [(row["mode"], row["quantity"]) for row in rows if row["miss"]]
    label = {"nf_db": "NF", "iip3_dbm": "IIP3"}[key]
    assert flagged == ([("moderate", label)] if miss else [])
    row = next(row for row in rows if row["mode"] == "moderate" and row["quantity"] == label)
    assert row["difference"] == pytest.approx(sign * (limit + offset))


def test_tolerances_apply_to_their_own_quantity(inputs):
    table4 = inputs["table4"]
    results = {name: dict(values) for name, values in table4.items() if name != "source"}
    for mode in MODES:
        results["nf_db"][mode] += 0.3
        results["iip3_dbm"][mode] += 0.3
    rows = cascade.compare(results, table4, {"nf_db": 0.5, "iip3_db": 0.2})
    assert [row["miss"] for row in rows if row["quantity"] == "NF"] == [False] * 3
    assert [row["miss"] for row in rows if row["quantity"] == "IIP3"] == [True] * 3


# largest values in both orders

def test_largest_in_both_orders():
    small = {"mode": "demanding", "quantity": "NF", "difference": 1.2}
    large = {"mode": "relaxed", "quantity": "IIP3", "difference": -1.8}
    assert cascade.largest([small, large]) is large
    assert cascade.largest([large, small]) is large


def test_spread_in_both_orders():
    assert cascade.spread([11.04, 12.41]) == pytest.approx(1.37)
    assert cascade.spread([12.41, 11.04]) == pytest.approx(1.37)
    assert cascade.spread({"a": -2.62, "b": 6.34}.values()) == pytest.approx(8.96)


# refused inputs

def test_missing_file(tmp_path, capsys):
    with pytest.raises(CascadeError, match="cannot read"):
        cascade.load(tmp_path / "absent.toml")
    assert cascade.main(["--input", str(tmp_path / "absent.toml")]) == 2
    captured = capsys.readouterr()
    assert "cascade ERROR cannot read" in captured.err
    assert captured.out == ""


def test_binary_file(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(CascadeError, match="not valid TOML"):
        cascade.load(path)
    assert cascade.main(["--input", str(path)]) == 2


@pytest.mark.parametrize("case", BAD, ids=[case["name"] for case in BAD])
def test_refused_input(case, tmp_path, capsys):
    text = cascade.DEFAULT.read_text()
    assert text.count(case["old"]) == 1, case["old"]
    path = tmp_path / "cascade.toml"
    path.write_text(text.replace(case["old"], case["new"]))
    with pytest.raises(CascadeError, match=case["error"]):
        cascade.load(path)
    assert cascade.main(["--input", str(path)]) == 2
    captured = capsys.readouterr()
    assert captured.err.startswith("cascade ERROR")
    assert captured.out == ""


def test_error_is_a_value_error():
    assert issubclass(CascadeError, ValueError)


# readings

def test_fitted_lna_gain_reproduces_table4(inputs, chain):
    lna, baseband = chain
    outcome = cascade.readings(inputs)
    gains = next(reading for reading in outcome["fitted"] if reading["name"] == "LNA gain")["gains"]
    for mode in MODES:
        fitted = Stage(lna.nf_db, lna.iip3_dbm, gains["nf_db"][mode])
        assert cascade.downconverter_nf_db(inputs["receiver"]["nf_db"][mode], fitted, baseband) == pytest.approx(
            inputs["table4"]["nf_db"][mode]
        )
        fitted = Stage(lna.nf_db, lna.iip3_dbm, gains["iip3_dbm"][mode])
        assert cascade.downconverter_iip3_dbm(inputs["receiver"]["iip3_dbm"][mode], fitted, baseband) == pytest.approx(
            inputs["table4"]["iip3_dbm"][mode]
        )


def test_fitted_downconverter_gain_reproduces_table4(inputs, chain):
    lna, baseband = chain
    outcome = cascade.readings(inputs)
    gains = next(reading for reading in outcome["fitted"] if reading["name"] == "downconverter gain")["gains"]
    for mode in MODES:
        gain = gains["nf_db"][mode]
        assert cascade.downconverter_nf_db(inputs["receiver"]["nf_db"][mode], lna, baseband, gain) == pytest.approx(
            inputs["table4"]["nf_db"][mode]
        )
        gain = gains["iip3_dbm"][mode]
        assert cascade.downconverter_iip3_dbm(inputs["receiver"]["iip3_dbm"][mode], lna, baseband, gain) == pytest.approx(
            inputs["table4"]["iip3_dbm"][mode]
        )


def test_no_single_lna_gain_explains_table4(inputs):
    outcome = cascade.readings(inputs)
    gains = next(reading for reading in outcome["fitted"] if reading["name"] == "LNA gain")["gains"]
    everything = list(gains["nf_db"].values()) + list(gains["iip3_dbm"].values())
    assert cascade.spread(everything) > 2 * inputs["tolerance"]["nf_db"]


def test_readings_keep_the_main_result(inputs):
    before = cascade.requirements(inputs)
    outcome = cascade.readings(inputs)
    assert cascade.requirements(inputs) == before
    textbook = next(reading for reading in outcome["solved"] if reading["name"] == "textbook")
    assert textbook["results"] == before


def test_table4_forward_meets_the_receiver(inputs):
    for mode, forward in cascade.readings(inputs)["forward"].items():
        assert forward["nf_margin"] > 0, mode
        assert forward["iip3_margin"] > 0, mode


# command line

def test_command_line_prints_table4_misses(capsys):
    assert cascade.main([]) == 0
    out = capsys.readouterr().out
    assert "| demanding | 13.93 | 12.70 | +1.23 | yes | 6.34 | 6.74 | -0.40 | yes |" in out
    assert "| moderate | 21.61 | 19.75 | +1.86 | yes | 2.02 | 3.35 | -1.33 | yes |" in out
    assert "| relaxed | 30.81 | 28.80 | +2.01 | yes | -2.62 | -0.87 | -1.75 | yes |" in out
    assert out.count("\nmiss: ") == 6
    assert "miss: relaxed NF 30.81 dB against Table 4 28.80 dB, difference +2.01 dB" in out
    assert "largest difference: relaxed NF +2.01 dB" in out
    assert "6 misses of 6 comparisons" in out
    assert "other readings" not in out


def test_command_line_readings(capsys):
    assert cascade.main(["--readings"]) == 0
    out = capsys.readouterr().out
    for name in ("incoherent IM3", "no baseband", "mixer pair", "LNA gain", "downconverter gain"):
        assert f"| {name} |" in out
    assert "Table 4 downconverter in the forward cascade" in out


def test_module_run():
    done = subprocess.run(
        [sys.executable, "-m", "placemix.sizing.cascade"], cwd=ROOT, capture_output=True, text=True, timeout=60
    )
    assert done.returncode == 0, done.stderr
    assert "6 misses of 6 comparisons" in done.stdout


def test_module_run_bad_input(tmp_path):
    path = tmp_path / "cascade.toml"
    path.write_text("[receiver\n")
    done = subprocess.run(
        [sys.executable, "-m", "placemix.sizing.cascade", "--input", str(path)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert done.returncode == 2
    assert "cascade ERROR" in done.stderr
    assert done.stdout == ""
