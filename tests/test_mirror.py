import klayout.db as db
import pytest

from placemix import cells, pdk
from placemix.checks import layout as layout_check
from placemix.checks.connectivity import Nets
from placemix.primitives import mirror
from placemix.primitives.draw import npn_geometry

# NWell space to a substrate tie outside ThickGateOx, um
NW_F = 0.24

PMOS = [name for name in sorted(cells.MIRROR) if cells.MIRROR[name]["device"] == "pmos"]


@pytest.fixture(scope="module", params=sorted(cells.MIRROR))
def built(request):
    name = request.param
    params = cells.MIRROR[name]
    layout = pdk.new_layout()
    top = mirror.build(layout, name, **params)
    units = sorted(top.each_inst(), key=lambda instance: instance.trans.disp.x)
    return name, params, layout, top, units


def pins(params, unit, dummy=False):
    """Points on the output terminal and on the control terminal's contact of one unit."""
    device = unit.cell
    trans = unit.trans
    if params["device"] == "npn":
        geometry = npn_geometry(device)
        return trans * geometry["collector"].center(), trans * geometry["base"].center()
    geometry = mirror.mos_geometry(device)
    gate = geometry["gate"]
    contact = gate.bottom - pdk.um(0.2) if dummy else gate.top + pdk.um(0.2)
    return trans * geometry["drain"].center(), trans * db.Point(gate.center().x, contact)


def test_arrangement():
    assert mirror.arrangement(1, 4) == "BBABB"
    assert mirror.arrangement(2, 2) == "ABBA"
    assert mirror.arrangement(2, 4) == "ABBBBA"


def test_order_and_dummies(built):
    name, params, layout, top, units = built
    nets = Nets(layout, top)
    rail = mirror.RAIL.get(params["device"], "VSS")
    letter = {"IN": "A", "OUT": "B", rail: "D"}
    order = "".join(letter[nets.name_at("Metal1", pins(params, unit)[0])] for unit in units)
    assert order == "D" + mirror.arrangement(params["input_units"], params["output_units"]) + "D"

    # active units driven from IN, dummies off
    for index, unit in enumerate(units):
        dummy = index in (0, len(units) - 1)
        assert nets.name_at("Metal1", pins(params, unit, dummy)[1]) == (rail if dummy else "IN")


def test_units_match_and_centroids(built):
    name, params, layout, top, units = built
    assert len({unit.cell_index for unit in units}) == 1
    xs = [unit.trans.disp.x for unit in units]
    assert len({right - left for left, right in zip(xs, xs[1:])}) == 1

    order = "D" + mirror.arrangement(params["input_units"], params["output_units"]) + "D"
    centre = (xs[0] + xs[-1]) / 2
    for letter in "AB":
        placed = [x for x, mark in zip(xs, order) if mark == letter]
        assert sum(placed) / len(placed) == centre


def test_guard_ring(built):
    name, params, layout, top, units = built
    count, faults = layout_check.guard_faults(layout, top, Nets(layout, top))
    assert count == len(units) and faults == []


@pytest.mark.parametrize("built", PMOS, indirect=True)
def test_pmos_well(built):
    name, params, layout, top, units = built
    region = {key: db.Region(top.begin_shapes_rec(pdk.layer(layout, key))).merged()
              for key in ("NWell", "Activ", "pSD", "Cont")}
    assert region["NWell"].count() == 1
    ties = (region["Activ"] & region["NWell"]) - region["pSD"]
    assert ties.count() == 1 and not (region["Cont"] & ties).is_empty()
    ring = region["Activ"] - region["NWell"]
    assert not ring.is_empty() and ring.separation_check(region["NWell"], pdk.um(NW_F)).is_empty()
    nets = Nets(layout, top)
    assert nets.name_at("Metal1", ties.bbox().center()) == "VCC"


def test_ports_labelled(built):
    name, params, layout, top, units = built
    texts = set()
    for metal in ("Metal1", "Metal2", "Metal3"):
        for shape in top.shapes(pdk.layer(layout, metal, "text")).each():
            texts.add(shape.text.string)
    assert texts == set(mirror.PORTS[params["device"]])


def test_schematic(built):
    name, params, layout, top, units = built
    text = mirror.schematic(name, **params)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert text.splitlines()[1] == f".subckt {name} {' '.join(mirror.PORTS[params['device']])}"
    assert len(lines) == len(units)
    assert len({line.split(None, 5)[5] for line in lines}) == 1
    assert sum(" OUT IN " in line for line in lines) == params["output_units"]
    assert sum(" IN IN " in line for line in lines) == params["input_units"]


@pytest.mark.parametrize("params", [
    {"device": "jfet", "input_units": 1, "output_units": 4},
    {"device": "npn", "input_units": 0, "output_units": 4},
    {"device": "npn", "input_units": 1, "output_units": 1},
    {"device": "npn", "input_units": 1, "output_units": 3},
    {"device": "npn", "input_units": 8, "output_units": 10},
    {"device": "npn", "input_units": 2, "output_units": 2, "w": 2.0},
    {"device": "nmos", "input_units": 2, "output_units": 2, "w": 1.0},
    {"device": "nmos", "input_units": 2, "output_units": 2, "l": 0.4},
    {"device": "pmos", "input_units": 2, "output_units": 2, "w": 2.001},
])
def test_bad_parameters(params):
    with pytest.raises(ValueError):
        mirror.build(pdk.new_layout(), "mirror_bad", **params)
    with pytest.raises(ValueError):
        mirror.schematic("mirror_bad", **params)
