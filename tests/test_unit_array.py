import pytest

from placemix import cells, pdk
from placemix.checks import centroid
from placemix.checks import layout as layout_check
from placemix.checks.connectivity import Nets
from placemix.primitives import unit_array
from placemix.primitives.draw import pins

DAC_PMOS = {"GN": 3, "PG": 3, "S": 1, "IBIAS": 12, "IB1": 9, "IB2": 10, "VBQ": 32, "NG": 8}
DAC_NMOS = {"NG": 1, "TAIL": 22, "T1": 6, "T2": 6, "VLB": 1}
SETS = [
    ({"A": 4, "B": 4, "C": 4}, 4),
    ({"A": 5, "B": 10}, None),
    ({"A": 3, "B": 6}, None),
    ({"A": 3, "B": 3, "C": 3}, None),
    ({"A": 7, "B": 5, "C": 3, "D": 1}, None),
    ({"A": 2}, None),
    ({"A": 1}, None),
    (DAC_PMOS, None),
    (DAC_NMOS, None),
]


def measured(grid):
    """Centroid of each group in unit pitches from the grid centre, and its count."""
    rows, columns = len(grid), len(grid[0])
    found = {}
    for row, names in enumerate(grid):
        for column, name in enumerate(names):
            if name is not None:
                found.setdefault(name, []).append((column - (columns - 1) / 2, row - (rows - 1) / 2))
    return {name: (sum(x for x, y in places) / len(places), sum(y for x, y in places) / len(places), len(places))
            for name, places in found.items()}


@pytest.mark.parametrize("groups, columns", SETS, ids=[" ".join(f"{k}{v}" for k, v in g.items()) for g, c in SETS])
def test_arrangement(groups, columns):
    grid = unit_array.arrangement(groups, columns)
    assert len({len(row) for row in grid}) == 1
    if columns is not None:
        assert len(grid[0]) == columns
    found = measured(grid)
    offsets = unit_array.offsets(groups, columns)
    assert {name: count for name, (x, y, count) in found.items()} == groups
    for name, (x, y, count) in found.items():
        assert offsets[name] == pytest.approx((x, y), abs=1e-9)

    # fillers mirrored through the centre, but for the mirror of one odd group's core (three places at most)
    def mirror(row, column):
        return len(grid) - 1 - row, len(grid[0]) - 1 - column

    fillers = {(row, column) for row, names in enumerate(grid) for column, name in enumerate(names) if name is None}
    lone = [mirror(*place) for place in fillers if mirror(*place) not in fillers]
    assert len(lone) <= 3 and len({grid[row][column] for row, column in lone}) <= 1


@pytest.mark.parametrize("groups, columns", SETS[:-1], ids=[" ".join(f"{k}{v}" for k, v in g.items())
                                                            for g, c in SETS[:-1]])
def test_centred(groups, columns):
    assert all(offset == (0, 0) for offset in unit_array.offsets(groups, columns).values())


def test_offsets_that_cannot_be_centred():
    offsets = unit_array.offsets(DAC_NMOS)
    assert offsets.pop("VLB") in ((1.0, 0.0), (-1.0, 0.0))
    assert all(offset == (0, 0) for offset in offsets.values())
    offsets = unit_array.offsets({"A": 1, "B": 1, "C": 1})
    assert offsets["A"] == (0, 0)
    assert sorted([offsets["B"], offsets["C"]]) == [(-1.0, 0.0), (1.0, 0.0)]


def test_interleaved():
    grid = unit_array.arrangement(DAC_PMOS)
    rows, columns = len(grid), len(grid[0])
    for name, count in DAC_PMOS.items():
        places = [(row, column) for row in range(rows) for column in range(columns) if grid[row][column] == name]
        if count >= 4:
            assert len({row for row, column in places}) >= 2 and len({column for row, column in places}) >= 2, name
    for row in range(rows - 1):
        for column in range(columns - 1):
            block = {grid[row][column], grid[row][column + 1], grid[row + 1][column], grid[row + 1][column + 1]}
            assert len(block) > 1, (row, column)


def test_ports():
    assert unit_array.ports("pmos", DAC_PMOS, gate="PG") == ["PG", "GN", "S", "IBIAS", "IB1", "IB2", "VBQ", "NG",
                                                             "VCC", "VSS"]
    assert unit_array.ports("nmos", {"A": 2}) == ["G", "A", "VSS"]


@pytest.mark.parametrize("params", [
    {"device": "nokit"},
    {"device": "npn"},
    {"groups": {"A": 0, "B": 4}},
    {"groups": {"A": -2}},
    {"groups": {"A": 2.0}},
    {"groups": {}},
    {"groups": {"A 1": 2}},
    {"groups": {"VSS": 2}},
    {"groups": {f"N{index}": 2 for index in range(9)}},
    {"groups": {"A": 3, "B": 4}, "columns": 4},
    {"columns": 0},
    {"gate": "VCC"},
    {"w": 4.001},
    {"w": 1.0},
    {"l": 0.3},
    {"groups": {"A": 300, "B": 200}},
])
def test_bad_parameters(params):
    params = {"device": "nmos", "groups": {"A": 4, "B": 4}, "w": 4.0, "l": 2.0, **params}
    with pytest.raises(ValueError):
        unit_array.build(pdk.new_layout(), "unit_array_bad", **params)
    with pytest.raises(ValueError):
        unit_array.schematic("unit_array_bad", **params)


def test_group_count_follows_w():
    assert unit_array.tracks(4.0) == 8
    unit_array.check("nmos", {f"N{index}": 2 for index in range(8)}, 4.0, 2.0, "G", None)


BUILT = {
    **{name: params for name, params in cells.UNIT_ARRAY.items()},
    "diode": {"device": "pmos", "groups": {"G": 2, "A": 4, "B": 1}, "w": 2.0, "l": 1.0},
}


@pytest.fixture(scope="module", params=sorted(BUILT))
def built(request):
    name = request.param
    params = BUILT[name]
    layout = pdk.new_layout()
    top = unit_array.build(layout, name, **params)
    return name, params, layout, top


def test_drains_reach_group_pins(built):
    name, params, layout, top = built
    gate = params.get("gate", "G")
    rail = unit_array.RAIL[params["device"]]
    grid = unit_array.arrangement(params["groups"], params.get("columns"))
    units = centroid.units(layout, top)
    xs = sorted({unit["box"].center().x for unit in units})
    ys = sorted({unit["box"].center().y for unit in units})
    assert len(xs) == len(grid[0]) + 2 and len(ys) == len(grid) + 2
    for unit in units:
        row, column = ys.index(unit["box"].center().y) - 1, xs.index(unit["box"].center().x) - 1
        inside = 0 <= row < len(grid) and 0 <= column < len(grid[0])
        group = grid[row][column] if inside else None
        source, gate_net, drain = unit["nets"]
        if group is None:
            assert unit["nets"] == (rail, rail, rail)
        else:
            assert (source, gate_net, drain) == (rail, gate, group)

    # each net is one piece, labelled once, with its pin on the top edge
    nets = Nets(layout, top)
    labelled = pins(top)
    assert set(labelled) == set(unit_array.ports(params["device"], params["groups"], gate))
    for port, boxes in labelled.items():
        assert nets.pieces(port) == 1, port
        assert len(boxes) == 1, port
        metal, box = boxes[0]
        if port != "VSS":
            assert metal == "Metal3" and box.top == top.bbox().top, port


def test_guard_ring(built):
    name, params, layout, top = built
    count, faults = layout_check.guard_faults(layout, top, Nets(layout, top))
    assert faults == [] and count == len(list(top.each_inst()))


def test_units_match(built):
    name, params, layout, top = built
    assert len({instance.cell_index for instance in top.each_inst()}) == 1
    assert all(instance.trans.rot == 0 and not instance.trans.is_mirror() for instance in top.each_inst())


def test_schematic(built):
    name, params, layout, top = built
    text = unit_array.schematic(name, **params)
    lines = text.splitlines()
    gate = params.get("gate", "G")
    rail = unit_array.RAIL[params["device"]]
    assert lines[1] == f".subckt {name} {' '.join(unit_array.ports(params['device'], params['groups'], gate))}"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == len(list(top.each_inst()))
    assert len({" ".join(device[5:]) for device in devices}) == 1
    for group, count in params["groups"].items():
        assert sum(device[1:5] == [group, gate, rail, rail] for device in devices) == count
    assert sum(device[1:5] == [rail] * 4 for device in devices) == len(devices) - sum(params["groups"].values())


def test_risers_need_columns():
    layout = pdk.new_layout()
    with pytest.raises(ValueError, match="risers"):
        unit_array.build(layout, "unit_array_bad", "nmos", {"A": 2, "B": 2, "C": 2, "D": 2}, 4.0, 2.0, columns=1)
    assert layout.cell("unit_array_bad") is None
