import re
import tomllib
from pathlib import Path

import pytest

from placemix import build
from placemix.netlist import benches
from placemix.netlist.hbts import NetlistError, hbts
from placemix.sizing import mixer, sweeps

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "micromixer.limits.toml"


def vce_limit():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "vce_max")


def run_op(schematic, folder, mode=3, vdd=3.3):
    deck = benches.op_deck(schematic)
    title, body = deck.split("\n", 1)
    header = "\n".join([title, sweeps.model_lines(), ".temp 27", f".param vdd={vdd} mode={mode}"])
    log = sweeps.simulate("\n".join([header, schematic, body]), folder)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.MULTILINE):
        figures[name] = float(value)
    if "vce_max_v" not in figures:
        raise AssertionError(f"no vce_max_v in\n{log}")
    return figures


def case(name):
    return (CASES / f"{name}.spice").read_text()


def test_one_hbt_past_the_limit(tmp_path):
    figures = run_op(case("op_one_hbt_past"), tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.6, abs=2e-3)
    assert figures["vce_max_v"] > vce_limit()


def test_one_hbt_within_the_limit(tmp_path):
    figures = run_op(case("op_one_hbt_within"), tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.45, abs=2e-3)
    assert figures["vce_max_v"] <= vce_limit()


@pytest.mark.parametrize("name", ["op_two_hbts_low_first", "op_two_hbts_high_first"])
def test_largest_of_two_in_either_order(tmp_path, name):
    assert run_op(case(name), tmp_path)["vce_max_v"] == pytest.approx(1.4, abs=2e-3)


def test_nested_cell_inner_net(tmp_path):
    devices = hbts(case("op_nested"), "micromixer", benches.bench_nets(case("op_nested")))
    assert {"path": "xdut.xs.xq", "collector": "xdut.c", "emitter": "xdut.xs.mid"} in devices
    assert run_op(case("op_nested"), tmp_path)["vce_max_v"] == pytest.approx(1.65, abs=2e-3)


def test_port_order_follows_the_schematic(tmp_path):
    schematic = case("op_one_hbt_past").replace(
        ".subckt micromixer VCC VSS RFIN", ".subckt micromixer VSS RFIN VCC")
    assert "XDUT 0 rfin vcc " in benches.op_deck(schematic)
    assert run_op(schematic, tmp_path)["vce_max_v"] == pytest.approx(1.6, abs=2e-3)


BAD = tomllib.loads((CASES / "op_bad.toml").read_text())


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_schematic_is_refused(name):
    with pytest.raises(NetlistError, match=re.escape(BAD[name]["says"])):
        benches.op_deck(BAD[name]["text"])


def test_missing_schematic_fails(tmp_path, capsys):
    assert benches.main(["op", "--schematic", str(tmp_path / "none.spice"),
                         "--out", str(tmp_path / "op.sp")]) == 2
    assert not (tmp_path / "op.sp").exists()


def test_probe_of_a_missing_net_fails(tmp_path):
    schematic = case("op_one_hbt_past")
    deck = benches.op_deck(schematic)
    broken = deck.replace("v(xdut.c)", "v(xdut.nonet)")
    assert broken != deck
    title, body = broken.split("\n", 1)
    header = "\n".join([title, sweeps.model_lines(), ".param vdd=3.3 mode=3"])
    with pytest.raises(sweeps.SweepError):
        sweeps.simulate("\n".join([header, schematic, body]), tmp_path)


def swapped(text, first, second):
    return text.replace(first, "@").replace(second, first).replace("@", second)


@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_input_and_quad_minima_in_either_order(tmp_path, order):
    schematic = case("op_groups")
    if order == "swapped":
        schematic = swapped(swapped(schematic, "VE1 E1 VSS 0.7", "VE4 E4 VSS 0.9"), "VIFP IFP VSS 2.1", "VIFN IFN VSS 1.9")
    figures = run_op(schematic, tmp_path)
    assert figures["vce_input_min_v"] == pytest.approx(0.3, abs=2e-3)
    assert figures["vce_quad_min_v"] == pytest.approx(0.7, abs=2e-3)
    assert float((tmp_path / "quad_op.dat").read_text()) == pytest.approx(figures["vce_quad_min_v"])


def test_cell_without_the_groups_prints_neither_minimum():
    deck = benches.op_deck(case("op_one_hbt_past"))
    assert "vce_input_min_v" not in deck and "vce_quad_min_v" not in deck and "quad_op.dat" not in deck


def block_schematic():
    record = mixer.load_record(ROOT / "design" / "micromixer.toml")
    return build.block_netlist(record), record


def test_committed_deck_is_current():
    schematic, _ = block_schematic()
    assert (ROOT / "benches" / "op.sp").read_text() == benches.op_deck(schematic)


def test_block_lists_every_hbt():
    schematic, record = block_schematic()
    paths = [device["path"] for device in hbts(schematic, "micromixer", benches.bench_nets(schematic))]
    core = 2 * 4 + 4 + 4 * record["core"]["input_units"] + 2
    buffer = 2
    counts = record["dac"]["counts"]
    reference = counts["reference"] * (1 + record["dac"]["ratio"]) + counts["replica"]
    assert len(paths) == len(set(paths)) == core + buffer + reference


def test_block_matches_the_hand_equations(tmp_path):
    schematic, record = block_schematic()
    figures = run_op(schematic, tmp_path / "run", mode=3)
    demanding = record["modes"]["demanding"]
    tt = next(row for row in record["headroom"]
              if row["mode"] == "demanding" and row["condition"] == "tt")
    half = demanding["core_half_ma"]
    assert figures["idd_ma"] == pytest.approx(demanding["total_typical_ma"], rel=0.05)
    assert figures["load_drop_v"] == pytest.approx(half * record["resistors"]["load"]["ohm_typ"]
                                                   * 1e-3, rel=0.08)
    assert figures["rfin_v"] == pytest.approx(tt["v_rfin"], abs=0.03)
    assert figures["vce_max_v"] == pytest.approx(max(tt["vce_max"], record["lo_buffer"]["vce_v"]), abs=0.06)


def test_guard_rows_take_the_floors_of_the_sizing_record():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "micromixer.toml").read_text())["spec"]}
    budget = mixer.load_record(ROOT / "design" / "micromixer.toml")["budget"]
    assert rows["vce_input_floor"]["min"] == budget["input_floor_v"]
    assert rows["vce_quad_floor"]["min"] == budget["quad_floor_v"]
    assert rows["vce_max_mismatch"]["max"] == vce_limit()
    for name in ("vce_max_mismatch", "vce_input_floor", "vce_quad_floor", "idd_demanding_mismatch",
                 "idd_relaxed_mismatch"):
        assert rows[name]["samples"] == 30 and rows[name]["corners"] == ["slow_cold", "fast_hot"]
