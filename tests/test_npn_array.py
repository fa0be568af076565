import itertools

import pytest

from placemix import pdk
from placemix.checks import centroid
from placemix.primitives import draw, npn_array

DAC = (("BBB", "BAB", "BBB"), {"A": "A", "B": "D"})
ROW = (("BAB",), {"A": "A", "B": "D"})
CORE = {"A": 8, "B": 64, "R": 8}
CORE_NETS = {"A": "A", "B": "D", "R": "Y"}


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
    assert npn_array.ports(("ABC" * 4,) * 12, {"A": "P", "B": "Q", "C": "R"}) == ["P", "Q", "R", "VSS"]
    assert npn_array.ports(("A" * 12,), {"A": "P"}) == ["P", "VSS"]
    assert npn_array.ports(("AB",), {"A": "P", "B": "P"}) == ["P", "VSS"]


@pytest.mark.parametrize("rows, nets", [
    (("ABC",) * 13, {"A": "P", "B": "Q", "C": "R"}),
    (("A" * 13,), {"A": "P"}),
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


# arrangement

@pytest.fixture(scope="module")
def core():
    return npn_array.arrangement(CORE, 8, 10)


def test_core_fills_the_grid_symmetrically(core):
    assert len(core) == 8 and {len(row) for row in core} == {10}
    assert {letter: "".join(core).count(letter) for letter in CORE} == CORE
    assert tuple(row[::-1] for row in reversed(core)) == core
    assert set(npn_array.offsets(core).values()) == {(0.0, 0.0)}


@pytest.mark.parametrize("letter", ["A", "R"])
def test_core_spreads_the_small_groups(core, letter):
    found = [(row, column) for row, letters in enumerate(core) for column, name in enumerate(letters) if name == letter]
    assert sorted(row for row, column in found) == list(range(8))
    assert len({column for row, column in found}) == 8
    for (row, column), (other_row, other_column) in itertools.combinations(found, 2):
        assert max(abs(row - other_row), abs(column - other_column)) > 1


def test_dac_arrangement_is_unchanged():
    assert npn_array.arrangement({"A": 1, "B": 8}, 3, 3) == DAC[0]
    assert npn_array.arrangement({"A": 1, "B": 2}, 1, 3) == ROW[0]


def test_offsets_of_a_lopsided_row():
    assert npn_array.offsets(("ABB",)) == {"A": (-1.0, 0.0), "B": (0.5, 0.0)}
    assert npn_array.offsets(("A", "B", "B")) == {"A": (0.0, 1.0), "B": (0.0, -0.5)}


@pytest.mark.parametrize("counts, rows, columns", [
    ({"A": 8, "B": 64, "R": 7}, 8, 10),
    ({"A": 8, "B": 64, "R": 9}, 8, 10),
    ({"A": 7, "B": 65, "R": 8}, 8, 10),
    ({"A": 1, "B": 7, "R": 1}, 3, 3),
    ({"A": 1, "B": 11}, 3, 4),
    ({"A": 8, "D": 72}, 8, 10),
    ({"a": 8, "B": 72}, 8, 10),
    ({"AB": 8, "C": 72}, 8, 10),
    ({"A": 0, "B": 80}, 8, 10),
    ({"A": True, "B": 79}, 8, 10),
    ({"A": 8.0, "B": 72}, 8, 10),
    ({"A": 2, "B": 167}, 13, 13),
    ({"A": 2, "B": 10}, 0, 12),
    ({"A": 2, "B": 10}, 3, "4"),
    ({}, 1, 1),
    ([("A", 1)], 1, 1),
])
def test_bad_counts_are_refused(counts, rows, columns):
    with pytest.raises(ValueError):
        npn_array.arrangement(counts, rows, columns)


def test_core_is_built_and_wired(core):
    layout, top, found = groups(core, CORE_NETS)
    assert {nets: len(boxes) for nets, boxes in found.items()} == {
        ("A", "A", "VSS"): 8, ("D", "D", "VSS"): 64, ("Y", "Y", "VSS"): 8, ("VSS", "VSS", "VSS"): 40}
    assert set(offsets(found).values()) == {(0, 0)}
    assert sorted(draw.pins(top)) == ["A", "D", "VSS", "Y"]
    assert (top.dbbox().width(), top.dbbox().height()) == pytest.approx((70.5, 63.0))


def test_refusals_name_the_cause():
    with pytest.raises(ValueError, match="do not fill"):
        npn_array.arrangement({"A": 8, "B": 64, "R": 7}, 8, 10)
    with pytest.raises(ValueError, match="lack"):
        npn_array.arrangement({"A": 7, "B": 65, "R": 8}, 8, 10)
    with pytest.raises(ValueError, match="only one group"):
        npn_array.arrangement({"A": 1, "B": 7, "R": 1}, 3, 3)
