import re

import klayout.db as db
import pytest

from placemix import cells, netlist, pdk
from placemix.blocks import mixer_core
from placemix.checks import layout as layout_check
from placemix.checks.connectivity import Nets
from placemix.primitives.draw import pin, pins
from placemix.sizing.mixer import load_record

ROUTED = ["Metal3", "Metal4", "Metal5"]


@pytest.fixture(scope="module")
def built():
    layout = pdk.new_layout()
    top = mixer_core.build(layout, load_record())
    return layout, top, Nets(layout, top)


def instance(top, name):
    found = [item for item in top.each_inst() if item.cell.name == name]
    assert len(found) == 1
    return found[0]


def net_area(layout, top, nets, metal, point):
    """{metal: area in um2} of the top cell's own routing on the net found at point."""
    net = nets.l2n.probe_net(nets.layers[metal], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
    assert net is not None
    areas = {}
    for name in ROUTED:
        shapes = nets.l2n.shapes_of_net(net, nets.layers[name], True)
        areas[name] = (shapes & db.Region(top.shapes(pdk.layer(layout, name)))).area() * layout.dbu ** 2
    return areas


def test_block_builds(built):
    layout, top, nets = built
    assert top.name == "mixer_core"
    names = {item.cell.name for item in top.each_inst()}
    assert {"hbt_quad", "npn_pair_input", "npn_pair_mirror", "npn_pair_bias", "rppd_single_emitter",
            "rppd_pair_emitter", "rppd_pair_bias_emitter", "rppd_pair_load", "rppd_pair_bias"} == names


def test_ports_are_the_nine(built):
    layout, top, nets = built
    found = pins(top)
    assert sorted(found) == sorted(mixer_core.PORTS)
    assert all(len(boxes) == 1 for boxes in found.values())
    assert [metal for metal, box in found["VCC"] + found["VSS"]] == ["Metal5", "Metal5"]
    for name in mixer_core.PORTS:
        assert nets.pieces(name) == 1


@pytest.mark.parametrize("first, second, cell", [("RFP", "RFN", "hbt_quad"), ("IFP", "IFN", "hbt_quad")])
def test_pairs_route_equal_metal(built, first, second, cell):
    layout, top, nets = built
    quad = instance(top, cell)
    areas = []
    for name in (first, second):
        metal, box = pin(quad.cell, name, trans=quad.trans)
        areas.append(net_area(layout, top, nets, metal, box.center()))
    assert areas[0] == pytest.approx(areas[1], abs=1e-3)
    assert areas[0]["Metal4"] > 0


def test_lo_lines_equal_length(built):
    layout, top, nets = built
    quad = instance(top, "hbt_quad")
    totals = []
    for name in ("LOP", "LON"):
        metal, box = pin(quad.cell, name, trans=quad.trans)
        totals.append(sum(net_area(layout, top, nets, metal, box.center()).values()))
    assert totals[0] == pytest.approx(totals[1], abs=1e-3)


def test_rf_lines_mirror_each_other(built):
    layout, top, nets = built
    quad = instance(top, "hbt_quad")
    axis = sum(pin(quad.cell, name, trans=quad.trans)[1].center().x for name in ("RFP", "RFN")) // 2
    shapes = []
    for name in ("RFP", "RFN"):
        metal, box = pin(quad.cell, name, trans=quad.trans)
        point = db.DPoint(box.center().x * layout.dbu, box.center().y * layout.dbu)
        net = nets.l2n.probe_net(nets.layers[metal], point)
        own = db.Region(top.shapes(pdk.layer(layout, "Metal4")))
        shapes.append(nets.l2n.shapes_of_net(net, nets.layers["Metal4"], True) & own)
    mirror = db.Trans(db.Trans.M90, 2 * axis, 0)
    assert (shapes[0].transformed(mirror) ^ shapes[1]).is_empty()


def net_at(layout, nets, metal, box):
    return nets.l2n.probe_net(nets.layers[metal], db.DPoint(box.center().x * layout.dbu, box.center().y * layout.dbu))


def own_shapes(layout, top, nets, net, layer):
    return nets.l2n.shapes_of_net(net, nets.layers[layer], True) & db.Region(top.shapes(pdk.layer(layout, layer)))


@pytest.mark.parametrize("cell, name, straps", [
    ("npn_pair_input", "E1", ["Metal4", "Metal5"]),
    ("npn_pair_mirror", "E2", ["Metal4", "Metal5"]),
    ("npn_pair_mirror", "E3", ["Metal4"]),
])
def test_emitter_tracks_strapped(built, cell, name, straps):
    layout, top, nets = built
    row = instance(top, cell)
    metal, track = pin(row.cell, name, trans=row.trans)
    net = net_at(layout, nets, metal, track)
    for layer in straps:
        assert (db.Region(track) - own_shapes(layout, top, nets, net, layer)).is_empty()


@pytest.mark.parametrize("cell, name", [("npn_pair_input", "E1"), ("npn_pair_mirror", "E2"),
                                        ("npn_pair_mirror", "E3"), ("npn_pair_mirror", "RFIN")])
def test_branch_vias_in_arrays(built, cell, name):
    layout, top, nets = built
    row = instance(top, cell)
    metal, track = pin(row.cell, name, trans=row.trans)
    net = net_at(layout, nets, metal, track)
    for via in ("Via2", "Via3"):
        assert own_shapes(layout, top, nets, net, via).count() >= 50


def test_rfin_pin_over_junction(built):
    layout, top, nets = built
    [(metal, box)] = pins(top)["RFIN"]
    assert metal == "Metal5"
    row, resistor = instance(top, "npn_pair_mirror"), instance(top, "rppd_single_emitter")
    collector = pin(row.cell, "RFIN", trans=row.trans)[1]
    bar = pin(resistor.cell, "A1", trans=resistor.trans)[1]
    assert box.left == bar.left and box.right == bar.right
    assert box.bottom == collector.bottom and box.top < bar.bottom


def test_rf_tracks_apart_and_clear_of_e1(built):
    layout, top, nets = built
    row = instance(top, "npn_pair_input")
    low = pin(row.cell, "RFP", trans=row.trans)[1]
    high = pin(row.cell, "RFN", trans=row.trans)[1]
    collectors = cells.mixer_core_cells(cells.RECORD_VALUES)["npn_pair_input"][1]["collectors"]
    assert high.bottom - low.top >= pdk.um(collectors["gap"])
    assert low.height() == high.height() == pdk.um(collectors["track"])
    metal, track = pin(row.cell, "E1", trans=row.trans)
    e1 = net_at(layout, nets, metal, track)
    keep_out = db.Region((low + high).enlarged(0, pdk.um(1.5)))
    for layer in ("Metal3", "Metal4", "Metal5"):
        assert (nets.l2n.shapes_of_net(e1, nets.layers[layer], True) & keep_out).is_empty()


def test_layout_check_passes(built):
    layout, top, nets = built
    count, faults = layout_check.guard_faults(layout, top, nets)
    assert faults == []
    assert count > 100


def test_core_netlist_defines_each_cell_once():
    text = netlist.block_netlist(load_record())
    names = re.findall(r"^\.subckt (\S+)", text, re.MULTILINE)
    assert len(names) == len(set(names))
    core = netlist.core_netlist(load_record())
    assert core.startswith(netlist.quad_netlist(load_record()))
    used = set(re.findall(r"^X\S+ .* (rppd_pair_\w+)$", core, re.MULTILINE))
    assert used == {"rppd_pair_emitter", "rppd_pair_bias_emitter", "rppd_pair_load", "rppd_pair_bias"}
    assert used <= set(names)
