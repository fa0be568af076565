import math
import re
from pathlib import Path

import numpy as np
import pytest

from placemix import netlist
from placemix.measure import floors, twotone
from placemix.sizing import mixer

ROOT = Path(__file__).resolve().parents[1]
OP = ROOT / "tests" / "cases" / "floors_op.dat"
RECORD = mixer.load_record(ROOT / "design" / "micromixer.toml")
DAC = "XDAC VCC VSS EN1 EN2 IBIAS VBQ TAIL VLB bias_dac"
STEP = 20e-12
START = 40e-9
EMF = math.sqrt(8 * 50 * 1e-3 * 10 ** (-25 / 10))


def sweep(gain, iip3, start=2.0, step=0.1):
    # the input VCE rises and the quad VCE falls with VBQ, every .op VCE within 1.5 V
    return [{"vbq": round(start + index * step, 6),
             "input_min": 0.3 + 0.1 * index, "input_max": 0.31 + 0.1 * index,
             "quad_min": 1.2 - 0.1 * index, "quad_max": 1.21 - 0.1 * index,
             "quad_peak": 1.0 - 0.1 * index, "gain_db": value, "iip3_dbm": third}
            for index, (value, third) in enumerate(zip(gain, iip3))]


def flat(count, value):
    return [value] * count


def test_forced_schematic_holds_vbq_from_a_bench_source():
    text = floors.forced_schematic(netlist.block_netlist(RECORD))
    block = re.search(r"^\.subckt micromixer .*?^\.ends", text, re.MULTILINE | re.DOTALL)[0]
    assert "XDAC VCC VSS EN1 EN2 IBIAS VBQ_DAC TAIL VLB bias_dac\nVFORCE VBQ VSS {vbq_set}\n" in block
    assert DAC not in text
    assert text.count("VFORCE") == 1


@pytest.mark.parametrize("change", [
    lambda text: text.replace(DAC + "\n", ""),
    lambda text: text.replace(DAC, DAC + "\n" + DAC),
    lambda text: text.replace(DAC, DAC.replace(" VBQ ", " VBQX ")),
], ids=["missing", "twice", "other_node"])
def test_schematic_without_one_dac_line_is_refused(change):
    text = change(netlist.block_netlist(RECORD))
    with pytest.raises(floors.FloorError, match="XDAC"):
        floors.forced_schematic(text)


def test_bench_measures_the_op_ahead_of_the_transient():
    text = floors.bench((ROOT / "benches" / "twotone.sp").read_text(), 2.35)
    lines = text.splitlines()
    assert lines[0] == "micromixer two-tone" and lines[1] == ".param vbq_set=2.35"
    assert lines.index("op") < lines.index("tran 20p 240n 40n 20p")
    assert "let op_vce_q4 = v(xdut.xcore.rfn) - v(xdut.xcore.c3)" in lines
    assert 'echo "vbq $&op_vbq" > floors_op.dat' in lines
    assert "let vce_q7 = v(ifp) - v(xdut.xcore.rfn)" in lines
    assert "wrdata twotone.dat vif vrf irf vsource isupply vce_q5 vce_q6 vce_q7 vce_q8 vce_q1 vce_q4" in lines
    assert "linearize vif vrf irf vsource isupply vce_q5 vce_q6 vce_q7 vce_q8 vce_q1 vce_q4" in lines


def test_bench_of_the_block_as_it_is_forces_nothing():
    text = floors.bench((ROOT / "benches" / "twotone.sp").read_text())
    assert "vbq_set" not in text and text.splitlines()[0] == "micromixer two-tone"
    assert 'echo "vbq $&op_vbq" > floors_op.dat' in text.splitlines()


def test_bench_without_its_wrdata_line_is_refused():
    text = (ROOT / "benches" / "twotone.sp").read_text().replace("wrdata twotone.dat", "wrdata other.dat")
    with pytest.raises(floors.FloorError, match="wrdata"):
        floors.bench(text, 2.4)


def test_op_file_of_a_run():
    values = floors.read_op(OP)
    assert values["vbq"] == 2.4 and values["vce_q4"] == 0.50964 and values["vce_q8"] == 0.842731


@pytest.mark.parametrize("change", [
    lambda lines: lines.__delitem__(2),
    lambda lines: lines.__setitem__(2, "vce_q4 0.5O964"),
    lambda lines: lines.__setitem__(2, "vce_q4"),
    lambda lines: lines.__setitem__(2, "vce_q4 nan"),
    lambda lines: lines.__setitem__(2, "vce_q1 0.50964"),
    lambda lines: lines.__setitem__(2, "vce_q9 0.50964"),
    lambda lines: lines.clear(),
], ids=["missing_name", "garbled", "no_value", "nan", "twice", "unknown", "empty"])
def test_bad_op_file_fails(tmp_path, change):
    lines = OP.read_text().splitlines()
    change(lines)
    path = tmp_path / floors.OP_FILE
    path.write_text("".join(f"{line}\n" for line in lines))
    with pytest.raises(floors.FloorError):
        floors.read_op(path)


def test_missing_run_files_fail(tmp_path):
    with pytest.raises(floors.FloorError, match="missing"):
        floors.read_point(tmp_path)
    (tmp_path / floors.OP_FILE).write_text(OP.read_text())
    with pytest.raises(floors.FloorError, match="missing"):
        floors.read_point(tmp_path)
    (tmp_path / twotone.FILE).write_text("time vif vrf\n4e-08 0.1\n")
    with pytest.raises(floors.FloorError, match="no column"):
        floors.read_point(tmp_path)


def wave(time, *tones):
    return sum(amplitude * np.cos(2 * math.pi * frequency * time) for frequency, amplitude in tones)


def run_table(quad=(0.0, 0.0, 0.0, 0.0)):
    time = START + STEP * np.arange(int(round(twotone.WINDOW / STEP)) + 1)
    low, high = twotone.TONES
    table = {
        "time": time,
        "vif": wave(time, (65e6, 20e-3), (75e6, 20e-3), (55e6, 8e-6), (85e6, 8e-6)),
        "vrf": wave(time, (low, 7e-3), (high, 7e-3)),
        "irf": wave(time, (low, 7e-3 / 33), (high, 7e-3 / 33)),
        "vsource": wave(time, (low, EMF), (high, EMF)),
        "isupply": np.full_like(time, 4.2e-3),
    }
    for offset, name in zip(quad, floors.QUAD):
        table[name] = np.full_like(time, 0.9 + offset)
    for name in floors.INPUT:
        table[name] = np.full_like(time, 0.6)
    return table


@pytest.mark.parametrize("highest", ["vce_q1", "vce_q4"])
def test_greatest_input_vce_over_the_window_in_either_device(highest):
    table = run_table()
    swing = 0.2 * np.cos(2 * math.pi * 2100e6 * table["time"])
    for name in floors.INPUT:
        table[name] = (1.25 if name == highest else 1.2) + swing
    table[highest][-1] = 3.0
    assert floors.input_peak(table) == pytest.approx(1.45, abs=1e-3)
    assert floors.point(floors.read_op(OP), table)["input_peak"] == pytest.approx(1.45, abs=1e-3)


@pytest.mark.parametrize("least", range(4))
def test_least_quad_vce_in_each_device(least):
    quad = [0.62, 0.64, 0.66, 0.68]
    quad[0], quad[least] = quad[least], quad[0]
    table = run_table()
    swing = 0.3 * np.cos(2 * math.pi * 2100e6 * table["time"])
    for index, name in enumerate(floors.QUAD):
        table[name] = quad[index] + 0.3 + swing
    assert floors.quad_peak(table) == (pytest.approx(0.62), list(floors.QUAD)[least])


def test_quad_vce_after_the_window_is_ignored():
    table = run_table()
    table["vce_q6"][-1] = 0.1
    assert floors.quad_peak(table)[0] == pytest.approx(0.9)


@pytest.mark.parametrize("input_pair", [(0.41, 0.47), (0.47, 0.41)], ids=["q1_low", "q4_low"])
def test_point_takes_the_least_and_greatest_vce(input_pair):
    op = {"vbq": 2.4, "vce_q1": input_pair[0], "vce_q4": input_pair[1],
          "vce_q5": 0.85, "vce_q6": 0.81, "vce_q7": 0.88, "vce_q8": 0.83}
    row = floors.point(op, run_table([-0.3, -0.2, -0.25, -0.35]))
    assert row["input_min"] == 0.41 and row["input_max"] == 0.47
    assert row["quad_min"] == 0.81 and row["quad_max"] == 0.88
    assert row["quad_peak"] == pytest.approx(0.55) and row["quad_peak_device"] == "vce_q8"
    assert row["lift"] == pytest.approx(0.26)
    assert row["gain_db"] == pytest.approx(20 * math.log10(20 / 7), abs=1e-6)
    assert row["iip3_dbm"] == pytest.approx(-25 + 20 * math.log10(2500) / 2, abs=1e-6)
    assert row["idd_ma"] == pytest.approx(4.2)


def test_point_keeps_its_vce_where_the_fft_refuses():
    op = floors.read_op(OP)
    table = run_table()
    table["vif"] = table["vif"] * 0
    row = floors.point(op, table)
    assert row["error"].startswith("two-tone figures: ") and "gain_db" not in row
    assert row["input_min"] == 0.509626 and row["quad_peak"] == pytest.approx(0.9)


def test_interpolation_by_hand():
    rows = sweep([2.0, 3.0, 3.2, 3.2, 3.2], flat(5, 8.0))
    found = floors.floor(rows, "input")
    # the threshold 2.7 dB lies 0.3 of the way from 3.0 dB to 2.0 dB
    assert found["figure"] == "gain_db" and found["reference"] == 3.2 and found["reference_vbq"] == 2.2
    assert found["vce"] == pytest.approx(0.37) and found["vbq"] == pytest.approx(2.07)


@pytest.mark.parametrize("drop, vbq", [(0.49, (2.0, 2.1)), (0.51, (2.1, 2.2))], ids=["within", "past"])
def test_a_fall_just_short_of_and_past_half_a_db(drop, vbq):
    rows = sweep([2.0, 3.2 - drop, 3.2, 3.2], flat(4, 8.0))
    found = floors.floor(rows, "input")
    assert vbq[0] < found["vbq"] < vbq[1]


@pytest.mark.parametrize("drop", [0.49, 0.51], ids=["within", "past"])
def test_quad_side_just_short_of_and_past_half_a_db(drop):
    rows = sweep(flat(4, 3.0), [9.0, 9.0, 9.0 - drop, 7.0])
    found = floors.floor(rows, "quad")
    assert found["figure"] == "iip3_dbm"
    assert (found["vbq"] < 2.2) == (drop > 0.5)


@pytest.mark.parametrize("key", ["input_max", "quad_max"])
@pytest.mark.parametrize("vce, reference", [(1.5, 3.5), (1.5001, 3.3)], ids=["at_bound", "past_bound"])
def test_point_past_the_vce_bound_sets_no_reference(key, vce, reference):
    rows = sweep([2.0, 3.3, 3.5, 3.2, 2.0], flat(5, 8.0))
    rows[2][key] = vce
    found = floors.floor(rows, "input")
    assert found["reference"] == reference
    assert floors.floor(rows, "quad")["reference"] == reference


@pytest.mark.parametrize("first", ["gain_db", "iip3_dbm"])
def test_input_floor_is_set_by_the_figure_that_falls_first(first):
    early, late = [1.0, 1.0, 3.0, 3.0, 3.0], [1.0, 3.0, 3.0, 3.0, 3.0]
    gain, iip3 = (early, late) if first == "gain_db" else (late, early)
    found = floors.floor(sweep(gain, [value + 5 for value in iip3]), "input")
    assert found["figure"] == first and 2.1 < found["vbq"] < 2.2
    assert 0.4 < found["vce"] < 0.5


@pytest.mark.parametrize("first", ["gain_db", "iip3_dbm"])
def test_quad_floor_is_set_by_the_figure_that_falls_first(first):
    early, late = [3.0, 3.0, 3.0, 1.0, 1.0], [3.0, 3.0, 3.0, 3.0, 1.0]
    gain, iip3 = (early, late) if first == "gain_db" else (late, early)
    found = floors.floor(sweep(gain, [value + 5 for value in iip3]), "quad")
    assert found["figure"] == first and 2.2 < found["vbq"] < 2.3
    assert 0.7 < found["vce"] < 0.8


@pytest.mark.parametrize("side", ["input", "quad"])
def test_sweep_without_a_crossing_fails(side):
    rows = sweep([3.0, 2.7, 3.0, 2.7, 3.0], [8.0, 7.8, 8.1, 7.7, 8.0])
    with pytest.raises(floors.FloorError, match=f"{side} floor is undecided"):
        floors.floor(rows, side)


def test_failed_point_before_the_crossing_leaves_the_floor_undecided():
    rows = sweep([1.0, 3.0, 3.0, 3.0, 1.0], flat(5, 8.0))
    rows[3] = {"vbq": rows[3]["vbq"], "error": "timestep too small"}
    with pytest.raises(floors.FloorError, match="2.3 V failed"):
        floors.floor(rows, "quad")
    assert floors.floor(rows, "input")["figure"] == "gain_db"


def test_failed_point_past_the_crossing_is_passed_over():
    rows = sweep([3.0, 3.0, 3.0, 1.0, 1.0, 1.0], [8.0, 8.0, 8.0, 8.0, 8.0, 8.0])
    rows[5] = {"vbq": rows[5]["vbq"], "input_min": 0.8, "input_max": 0.8, "quad_min": 0.7, "quad_max": 0.7,
               "quad_peak": 0.5, "error": "two-tone figures: refused"}
    assert 2.2 < floors.floor(rows, "quad")["vbq"] < 2.3
    rows[3] = dict(rows[5], vbq=2.3)
    with pytest.raises(floors.FloorError, match="2.3 V failed"):
        floors.floor(rows, "quad")


def test_sweep_with_every_point_past_the_bound_fails():
    rows = sweep([1.0, 3.0, 1.0], flat(3, 8.0))
    for row in rows:
        row["quad_max"] = 1.6
    with pytest.raises(floors.FloorError, match="no sweep point"):
        floors.floor(rows, "input")


def test_vbq_range_holds_both_ends():
    points = floors.vbq_points(None, (1.70, 3.00, 0.05))
    assert len(points) == 27 and points[0] == 1.7 and points[-1] == 3.0
    assert floors.vbq_points([2.425], (2.4, 2.45, 0.05)) == [2.4, 2.425, 2.45]
    with pytest.raises(floors.FloorError, match="twice"):
        floors.vbq_points([2.4], (2.4, 2.45, 0.05))


def test_command_refuses_a_schematic_without_the_dac_line(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    schematic = tmp_path / "block.spice"
    schematic.write_text(netlist.block_netlist(RECORD).replace(DAC + "\n", ""))
    code = floors.main(["--corner", "slow_cold", "--vbq", "2.4", "--schematic", str(schematic),
                        "--work", str(tmp_path)])
    out, err = capsys.readouterr()
    assert code == 2 and out == ""
    assert err.startswith("floors: ") and "XDAC" in err
    assert not (tmp_path / "slow_cold_3_2.400").exists()


def test_lift_of_an_unknown_corner_fails(capsys):
    assert floors.main(["--lift", "--corners", "nokit_corner"]) == 2
    assert "no corner" in capsys.readouterr().err
