import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from placemix import cells, pdk
from placemix.checks import centroid
from placemix.checks.connectivity import LayoutError
from placemix.primitives import hbt_quad, npn_array, unit_array

CASES = tomllib.loads((Path(__file__).parent / "cases" / "centroid.toml").read_text())["case"]


def draw(path, nx=2, arrangement=hbt_quad.ARRANGEMENT, shifts=()):
    layout = pdk.new_layout()
    top = hbt_quad.build(layout, nx=nx, arrangement=tuple(arrangement))
    devices = centroid.hbts(layout, top)
    for shift in shifts:
        halves = sorted(
            (device["box"] for device in devices if centroid.NAMES.get(device["nets"]) == shift["device"]),
            key=lambda box: (box.center().y, box.center().x),
        )
        target = halves[shift["half"]].center()
        moved = [instance for instance in top.each_inst() if instance.bbox().contains(target)]
        assert len(moved) == 1
        moved[0].transform(db.Trans(shift["dx"], shift["dy"]))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_case(case, tmp_path):
    path = draw(tmp_path / "quad.gds", case.get("nx", 2), case.get("arrangement", hbt_quad.ARRANGEMENT), case.get("shifts", ()))
    passed, worst, result = centroid.check(path)
    assert passed == case["passes"]
    if "worst" in case:
        assert worst == case["worst"]
    for name, expected in case.get("offsets", {}).items():
        assert result[name] == pytest.approx(tuple(expected), abs=0.01)
    for name, signs in case.get("signs", {}).items():
        for value, sign in zip(result[name], signs):
            assert {"-": value < -5, "+": value > 5, "0": abs(value) < 0.01}[sign], (name, result[name])


def test_worst_in_both_orders():
    assert centroid.worst({"Q5": (6, 0), "Q6": (0, -10)}) == "Q6"
    assert centroid.worst({"Q5": (0, -10), "Q6": (6, 0)}) == "Q5"


def test_missing_file(tmp_path):
    with pytest.raises(LayoutError):
        centroid.check(tmp_path / "absent.gds")
    assert centroid.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(LayoutError):
        centroid.check(path)


def test_truncated_file(tmp_path):
    whole = draw(tmp_path / "quad.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(LayoutError):
        centroid.check(path)


def test_no_hbt(tmp_path):
    layout = pdk.new_layout()
    top = layout.create_cell("empty")
    top.shapes(pdk.layer(layout, "Metal1")).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(LayoutError, match="no HBT"):
        centroid.check(tmp_path / "empty.gds")


def test_unlabelled_collector(tmp_path):
    layout = pdk.new_layout()
    top = hbt_quad.build(layout)
    texts = top.shapes(pdk.layer(layout, "Metal3", "text"))
    doomed = [shape for shape in texts.each() if shape.text_string == "IFP"]
    assert doomed
    for shape in doomed:
        texts.erase(shape)
    layout.write(str(tmp_path / "quad.gds"))
    with pytest.raises(LayoutError, match="terminal nets"):
        centroid.check(tmp_path / "quad.gds")


def test_odd_nx_is_refused():
    with pytest.raises(ValueError):
        hbt_quad.build(pdk.new_layout(), nx=3)


def test_arrangement_must_hold_every_half():
    with pytest.raises(ValueError):
        hbt_quad.build(pdk.new_layout(), arrangement=("AACD", "DCBA"))


# unit arrays

UNIT_TABLE = tomllib.loads((Path(__file__).parent / "cases" / "unit_array_centroid.toml").read_text())
UNIT_CASES = UNIT_TABLE["case"]


def unit_params(array):
    return cells.UNIT_ARRAY.get(array) or UNIT_TABLE["set"][array]


def draw_units(path, array, shifts=()):
    layout = pdk.new_layout()
    top = unit_array.build(layout, "array", **unit_params(array))
    found = centroid.units(layout, top)
    rail = "VCC" if unit_params(array)["device"] == "pmos" else "VSS"
    for shift in shifts:
        members = sorted((unit["box"] for unit in found if rail in unit["nets"] and set(unit["nets"]) != {rail}
                          and shift["group"] in unit["nets"][::2]),
                         key=lambda box: (box.center().y, box.center().x))
        target = members[0].center()
        moved = [instance for instance in top.each_inst() if instance.bbox().contains(target)]
        assert len(moved) == 1
        moved[0].transform(db.Trans(shift["dx"], shift["dy"]))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("case", UNIT_CASES, ids=[case["name"] for case in UNIT_CASES])
def test_unit_case(case, tmp_path):
    path = draw_units(tmp_path / "array.gds", case["array"], case.get("shifts", ()))
    allow = {name: tuple(values) for name, values in case.get("allow", {}).items()}
    passed, worst, result = centroid.check(path, allow=allow)
    assert passed == case["passes"]
    if "worst" in case:
        assert worst == case["worst"]
    for name, expected in case.get("offsets", {}).items():
        assert result[name] == pytest.approx(tuple(expected), abs=0.01)
    arguments = [str(path)] + [f"--allow={name}={dx},{dy}" for name, (dx, dy) in allow.items()]
    assert centroid.main(arguments) == (0 if case["passes"] else 1)


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    """Two arrays placed side by side under one top cell."""
    layout = pdk.new_layout()
    top = layout.create_cell("block")
    left = unit_array.build(layout, "array_pmos", **unit_params("unit_array_pmos_3x4"))
    right = unit_array.build(layout, "array_nmos", **unit_params("dac_nmos"))
    top.insert(db.CellInstArray(left.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(right.cell_index(), db.Trans(left.bbox().right + pdk.um(5), 0)))
    path = tmp_path_factory.mktemp("block") / "block.gds"
    layout.write(str(path))
    return path


def test_unit_cell_picked(block):
    assert centroid.main([str(block), "--cell", "array_pmos"]) == 0
    assert centroid.main([str(block), "--cell", "array_nmos", "--allow", "VLB=2.98,0"]) == 0
    assert centroid.main([str(block), "--cell", "array_nmos"]) == 1


def test_unit_arrays_together_are_refused(block):
    with pytest.raises(LayoutError, match="source nets"):
        centroid.check(block)
    assert centroid.main([str(block)]) == 2


def test_unit_missing_cell(block):
    with pytest.raises(LayoutError, match="no cell"):
        centroid.check(block, cell="array_none")
    assert centroid.main([str(block), "--cell", "array_none"]) == 2


def test_unit_missing_file(tmp_path):
    with pytest.raises(LayoutError):
        centroid.check(tmp_path / "absent.gds", cell="array")
    assert centroid.main([str(tmp_path / "absent.gds"), "--cell", "array"]) == 2


def test_unit_garbled_file(tmp_path):
    whole = draw_units(tmp_path / "array.gds", "unit_array_pmos_3x4").read_bytes()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(whole[:200] + bytes(range(256)) * 4)
    with pytest.raises(LayoutError):
        centroid.check(garbled)
    assert centroid.main([str(garbled), "--cell", "array"]) == 2


def test_unit_allow_of_no_group(tmp_path):
    path = draw_units(tmp_path / "array.gds", "unit_array_pmos_3x4")
    with pytest.raises(LayoutError, match="does not have"):
        centroid.check(path, allow={"VLB": (2.98, 0.0)})
    assert centroid.main([str(path), "--allow", "VLB=2.98,0"]) == 2


@pytest.mark.parametrize("text", ["VLB", "VLB=2.98", "VLB=a,0", "=1,0", "VLB=1,2,3"])
def test_unit_allow_garbled(text, tmp_path):
    with pytest.raises(SystemExit):
        centroid.main([str(tmp_path / "absent.gds"), "--allow", text])


def test_unit_unlabelled_drain(tmp_path):
    layout = pdk.new_layout()
    top = unit_array.build(layout, "array", **unit_params("unit_array_pmos_3x4"))
    texts = top.shapes(pdk.layer(layout, "Metal3", "text"))
    for shape in [shape for shape in texts.each() if shape.text_string == "B"]:
        texts.erase(shape)
    layout.write(str(tmp_path / "array.gds"))
    with pytest.raises(LayoutError, match="diffusion nets"):
        centroid.check(tmp_path / "array.gds")


# npn arrays

NPN_NETS = {"A": "A", "B": "D", "R": "Y"}
NPN_CASES = [
    ("as_drawn", (), True, None, {"A": (0, 0), "D": (0, 0), "Y": (0, 0)}),
    ("at_limit_right", (("A", 10, 0),), True, None, {"A": (5, 0)}),
    ("past_limit_right", (("A", 11, 0),), False, "A", {"A": (5.5, 0)}),
    ("at_limit_down", (("Y", 0, -10),), True, None, {"Y": (0, -5)}),
    ("past_limit_up", (("Y", 0, 11),), False, "Y", {"Y": (0, 5.5)}),
    ("a_worse", (("A", 18, 0), ("Y", 0, 14)), False, "A", {"A": (9, 0), "Y": (0, 7)}),
    ("y_worse", (("A", 14, 0), ("Y", 0, -18)), False, "Y", {"A": (7, 0), "Y": (0, -9)}),
]


def draw_npn(path, rows=("BAB", "RBR", "BAB"), shifts=()):
    """The array with the lowest-left device of a group moved by dx, dy (nm), out of its shared row cell.

    A move to the left parts the base strip from its Metal1 link, which only abuts it, so dx is never negative.
    """
    layout = pdk.new_layout()
    top = npn_array.build(layout, "array", rows, NPN_NETS)
    devices = centroid.hbts(layout, top)
    for net, dx, dy in shifts:
        boxes = sorted((device["box"] for device in devices if device["nets"][0] == net),
                       key=lambda box: (box.center().y, box.center().x))
        target = boxes[0].center()
        row = [instance for instance in top.each_inst() if instance.bbox().contains(target)]
        assert len(row) == 1
        row[0].flatten(1)
        moved = [instance for instance in top.each_inst() if instance.bbox().contains(target)]
        assert len(moved) == 1
        moved[0].transform(db.Trans(dx, dy))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("name, shifts, passes, worst, expected", NPN_CASES, ids=[case[0] for case in NPN_CASES])
def test_npn_case(name, shifts, passes, worst, expected, tmp_path):
    path = draw_npn(tmp_path / "array.gds", shifts=shifts)
    passed, found, result = centroid.check(path)
    assert passed == passes
    if worst:
        assert found == worst
    for net, offset in expected.items():
        assert result[net] == pytest.approx(offset, abs=0.01)
    assert centroid.main([str(path)]) == (0 if passes else 1)


def test_npn_lopsided_rows_fail(tmp_path):
    path = draw_npn(tmp_path / "array.gds", rows=("ABB", "RBR", "BAB"))
    passed, found, result = centroid.check(path)
    assert not passed and found == "A"
    assert result["A"] == pytest.approx((-2900, 0), abs=0.01)


def test_npn_allowed_offset(tmp_path):
    path = draw_npn(tmp_path / "array.gds", shifts=(("A", 20, 0),))
    assert centroid.main([str(path)]) == 1
    assert centroid.main([str(path), "--allow", "A=0.01,0"]) == 0


def test_npn_truncated_file(tmp_path):
    whole = draw_npn(tmp_path / "array.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(LayoutError):
        centroid.check(path)
    assert centroid.main([str(path)]) == 2


def test_npn_missing_file(tmp_path):
    assert centroid.main([str(tmp_path / "absent.gds"), "--cell", "array"]) == 2


def test_npn_unlabelled_group(tmp_path):
    layout = pdk.new_layout()
    top = npn_array.build(layout, "array", ("BAB", "RBR", "BAB"), NPN_NETS)
    texts = top.shapes(pdk.layer(layout, "Metal3", "text"))
    for shape in [shape for shape in texts.each() if shape.text_string == "Y"]:
        texts.erase(shape)
    layout.write(str(tmp_path / "array.gds"))
    with pytest.raises(LayoutError, match="terminal nets"):
        centroid.check(tmp_path / "array.gds")


def test_npn_dummies_only(tmp_path):
    devices = [{"box": db.Box(0, 0, 10, 10), "emitters": [db.Box(0, 0, 10, 10)], "nets": ("VSS",) * 3}]
    assert centroid.diode_connected(devices)
    with pytest.raises(LayoutError, match="dummy"):
        centroid.npn_groups(devices)
