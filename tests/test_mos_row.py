import klayout.db as db
import pytest

from placemix import cells, pdk
from placemix.checks import layout as layout_check
from placemix.checks.connectivity import Nets
from placemix.primitives import mos_row
from placemix.primitives.draw import pins


def device(name, w, l, drain, gate, source):
    return {"name": name, "w": w, "l": l, "drain": drain, "gate": gate, "source": source}


# the bias dac's rows, as its layout draws them
ROWS = {name: (sizes["device"], sizes["devices"])
        for name, (module, sizes) in cells.bias_dac_cells(cells.RECORD_VALUES).items() if module == "mos_row"}


@pytest.fixture(scope="module", params=sorted(ROWS))
def built(request):
    name = request.param
    kind, devices = ROWS[name]
    layout = pdk.new_layout()
    top = mos_row.build(layout, name, kind, devices)
    units = sorted(top.each_inst(), key=lambda instance: instance.trans.disp.x)
    return name, kind, devices, layout, top, units


def terminals(nets, unit):
    """Nets at the source and drain strips and at whichever gate pad the unit has."""
    geometry = mos_row.mos_geometry(unit.cell)
    activ, gate = geometry["activ"], geometry["gate"]
    middle = pdk.um(sum(mos_row.PAD) / 2)
    gates = [nets.name_at("Metal1", unit.trans * db.Point(gate.center().x, y))
             for y in (activ.top + middle, activ.bottom - middle)]
    return {
        "drain": nets.name_at("Metal1", unit.trans * geometry["drain"].center()),
        "gate": [name for name in gates if name is not None],
        "source": nets.name_at("Metal1", unit.trans * geometry["source"].center()),
    }


def test_terminals_reach_their_pins(built):
    name, kind, devices, layout, top, units = built
    nets = Nets(layout, top)
    assert len(units) == len(devices) + 2
    for entry, unit in zip(devices, units[1:-1]):
        found = terminals(nets, unit)
        assert found == {"drain": entry["drain"], "gate": [entry["gate"]], "source": entry["source"]}, entry["name"]
    for net in mos_row.ports(kind, devices):
        assert nets.pieces(net) == 1, net


def test_dummies_tied(built):
    name, kind, devices, layout, top, units = built
    nets = Nets(layout, top)
    rail = mos_row.RAIL[kind]
    for unit, neighbour in ((units[0], units[1]), (units[-1], units[-2])):
        assert unit.cell_index == neighbour.cell_index
        assert terminals(nets, unit) == {"drain": rail, "gate": [rail], "source": rail}


def test_pins_at_the_edge(built):
    name, kind, devices, layout, top, units = built
    found = pins(top)
    assert sorted(found) == sorted(mos_row.ports(kind, devices))
    metal = db.Box()
    for layer in ("Metal1", "Metal2", "Metal3"):
        metal += db.Region(top.begin_shapes_rec(pdk.layer(layout, layer))).bbox()
    outline = top.bbox()
    for net, boxes in found.items():
        assert len(boxes) == 1, net
        layer, box = boxes[0]
        if net == "VSS":
            assert layer == "Metal1" and box.left == metal.left
        else:
            assert layer == "Metal2" and (box.top == outline.top or box.bottom == outline.bottom), net


def test_guard_ring(built):
    name, kind, devices, layout, top, units = built
    count, faults = layout_check.guard_faults(layout, top, Nets(layout, top))
    assert count == len(units) and faults == []


def test_schematic(built):
    name, kind, devices, layout, top, units = built
    lines = mos_row.schematic(name, kind, devices).splitlines()
    assert lines[1] == f".subckt {name} {' '.join(mos_row.ports(kind, devices))}"
    rail = mos_row.RAIL[kind]
    rows = [line.split() for line in lines if line.startswith("X")]
    expected = [["XDUMMY1", rail, rail, rail]] + [
        ["X" + entry["name"], entry["drain"], entry["gate"], entry["source"]] for entry in devices
    ] + [["XDUMMY2", rail, rail, rail]]
    assert [row[:4] for row in rows] == expected
    assert {row[4] for row in rows} == {rail}
    sizes = [devices[0]] + devices + [devices[-1]]
    assert [row[6:8] for row in rows] == [[f"w={entry['w']:g}u", f"l={entry['l']:g}u"] for entry in sizes]


def test_pair_centroids():
    kind, devices = ROWS["mos_row_dac_cascode"]
    layout = pdk.new_layout()
    top = mos_row.build(layout, "dac_pair_cascode", kind, devices)
    units = sorted(top.each_inst(), key=lambda instance: instance.trans.disp.x)
    xs = [unit.trans.disp.x for unit in units]
    centres = {}
    for entry, x in zip(devices, xs[1:-1]):
        centres.setdefault(entry["name"][:2], []).append(x)
    assert sorted(centres) == ["NA", "NB"]
    for placed in centres.values():
        assert sum(placed) * 2 == len(placed) * (xs[0] + xs[-1])


def test_without_dummies():
    kind, devices = ROWS["mos_row_dac_pmos"]
    layout = pdk.new_layout()
    top = mos_row.build(layout, "row_bare", kind, devices[:2], dummies=False)
    units = sorted(top.each_inst(), key=lambda instance: instance.trans.disp.x)
    assert len(units) == 2
    nets = Nets(layout, top)
    for entry, unit in zip(devices, units):
        assert terminals(nets, unit)["gate"] == [entry["gate"]]
    assert "DUMMY" not in mos_row.schematic("row_bare", kind, devices[:2], dummies=False)


GOOD = device("M1", 2, 0.5, "OUT", "IN", "VSS")


@pytest.mark.parametrize("kind, devices", [
    ("nokit", [GOOD]),
    ("nmos", []),
    ("nmos", [{key: value for key, value in GOOD.items() if key != "gate"}]),
    ("nmos", [{**GOOD, "bulk": "VSS"}]),
    ("nmos", [{**GOOD, "w": 0}]),
    ("nmos", [{**GOOD, "w": -2}]),
    ("nmos", [{**GOOD, "l": 0.4}]),
    ("nmos", [{**GOOD, "w": 2.003}]),
    ("nmos", [{**GOOD, "w": "2"}]),
    ("nmos", [{**GOOD, "drain": "OUT 1"}]),
    ("nmos", [{**GOOD, "gate": "1IN"}]),
    ("nmos", [{**GOOD, "source": ""}]),
    ("nmos", [{**GOOD, "name": "M-1"}]),
    ("nmos", [GOOD, GOOD]),
    ("nmos", [{**GOOD, "name": "DUMMY1"}]),
    ("nmos", [{**GOOD, "source": "vss"}]),
    ("nmos", [GOOD, {**GOOD, "name": "M2", "drain": "out"}]),
])
def test_bad_input(kind, devices):
    with pytest.raises(ValueError):
        mos_row.build(pdk.new_layout(), "row_bad", kind, devices)
    with pytest.raises(ValueError):
        mos_row.schematic("row_bad", kind, devices)
    with pytest.raises(ValueError):
        mos_row.ports(kind, devices)
