import pytest

from placemix import pdk
from placemix.checks import centroid
from placemix.primitives import draw, npn_array

DAC = (("BBB", "BAB", "BBB"), {"A": "A", "B": "D"})
ROW = (("BAB",), {"A": "A", "B": "D"})


def groups(rows, nets):
    """Emitter boxes of each (collector, base, emitter) net triple, traced on the built layout."""
    layout = pdk.new_layout()
    top = npn_array.build(layout, "array", rows, nets)
    found = {}
    for device in centroid.hbts(layout, top):
        found.setdefault(device["nets"], []).extend(device["emitters"])
    return layout, top, found


def offsets(found):
    centre = centroid.centroid([box for boxes in found.values() for box in boxes])
    return {nets: tuple(round(value - middle, 3) for value, middle in zip(centroid.centroid(boxes), centre))
            for nets, boxes in found.items()}


@pytest.mark.parametrize("sizes, counts", [
    (DAC, {("A", "A", "VSS"): 1, ("D", "D", "VSS"): 8, ("VSS", "VSS", "VSS"): 16}),
    (ROW, {("A", "A", "VSS"): 1, ("D", "D", "VSS"): 2, ("VSS", "VSS", "VSS"): 12}),
])
def test_groups_are_wired_and_share_the_array_centre(sizes, counts):
    layout, top, found = groups(*sizes)
    assert {nets: len(boxes) for nets, boxes in found.items()} == counts
    assert set(offsets(found).values()) == {(0, 0)}
    assert sorted(draw.pins(top)) == ["A", "D", "VSS"]


def test_lopsided_rows_move_the_centroid():
    layout, top, found = groups(("ABB",), {"A": "P", "B": "Q"})
    shifted = offsets(found)
    assert shifted[("P", "P", "VSS")][0] < 0 < shifted[("Q", "Q", "VSS")][0]


def test_pins_leave_at_the_left_edge():
    layout = pdk.new_layout()
    top = npn_array.build(layout, "array", *DAC)
    edge = min(box.left for metal, box in draw.pins(top)["VSS"])
    for net in ("A", "D"):
        metal, box = draw.pin(top, net)
        assert metal == "Metal3" and box.left == edge


def test_schematic_lists_groups_and_dummies():
    text = npn_array.schematic("npn_array_dac", *DAC)
    lines = text.splitlines()
    assert lines[1] == ".subckt npn_array_dac A D VSS"
    devices = [line.split()[1:5] for line in lines if line.startswith("X")]
    assert devices.count(["A", "A", "VSS", "VSS"]) == 1
    assert devices.count(["D", "D", "VSS", "VSS"]) == 8
    assert devices.count(["VSS"] * 4) == 16
    assert all("npn13G2 Nx=1 le=0.9u we=0.07u" in line for line in lines if line.startswith("X"))


def test_limits_are_reached():
    assert npn_array.ports(("ABC",) * 5, {"A": "P", "B": "Q", "C": "R"}) == ["P", "Q", "R", "VSS"]
    assert npn_array.ports(("AAAAA",), {"A": "P"}) == ["P", "VSS"]
    assert npn_array.ports(("AB",), {"A": "P", "B": "P"}) == ["P", "VSS"]


@pytest.mark.parametrize("rows, nets", [
    (("ABC",) * 6, {"A": "P", "B": "Q", "C": "R"}),
    (("AAAAAA",), {"A": "P"}),
    (("ABCE",), {"A": "P", "B": "Q", "C": "R", "E": "S"}),
    (("BAB", "BA"), {"A": "A", "B": "B"}),
    (("BDB",), {"B": "B", "D": "C"}),
    (("bab",), {"a": "A", "b": "B"}),
    (("BAB",), {"A": "A"}),
    (("BAB",), {"A": "A", "B": "B", "C": "C"}),
    (("BAB",), {"A": "A", "B": "vss"}),
    (("BAB",), {"A": "A", "B": "1B"}),
    (("BAB",), {"A": "A", "B": None}),
    (("BAB",), [("A", "A"), ("B", "B")]),
    ("BAB", {"A": "A", "B": "B"}),
    ((), {}),
    (("",), {}),
    (None, None),
])
def test_bad_sizes_are_refused(rows, nets):
    with pytest.raises(ValueError):
        npn_array.schematic("bad", rows, nets)
