import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from placemix import pdk
from placemix.checks import centroid
from placemix.checks.connectivity import LayoutError
from placemix.primitives import hbt_quad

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
