import klayout.db as db
import pytest

from placemix import pdk
from placemix.checks import layout as layout_check
from placemix.checks.connectivity import Nets
from placemix.primitives import npn_pair
from placemix.primitives.draw import npn_geometry, pins

CASES = {
    "npn_pair_shared_base": {"nx": 8, "order": "DABBAD",
                             "nets": {"A": ("RFP", "IBIAS", "E1"), "B": ("RFN", "IBIAS", "C3")}},
    "npn_pair_diode": {"nx": 2, "order": "DABBAD",
                       "nets": {"A": ("RFIN", "RFIN", "E2"), "B": ("C3", "RFIN", "E3")}},
    "npn_pair_stack": {"nx": 1, "order": "DABD",
                       "nets": {"A": ("IBIAS", "IBIAS", "EB1"), "B": ("NB", "NB", "EB2")}},
    "npn_pair_tail": {"nx": 1, "order": "DAABBAABD",
                      "nets": {"A": ("OUTP", "INP", "TAIL"), "B": ("OUTN", "INN", "TAIL")}},
}


@pytest.fixture(scope="module", params=sorted(CASES))
def built(request):
    name = request.param
    params = CASES[name]
    layout = pdk.new_layout()
    top = npn_pair.build(layout, name, **params)
    units = sorted(top.each_inst(), key=lambda instance: instance.trans.disp.x)
    return name, params, layout, top, units


def test_pins_by_name(built):
    name, params, layout, top, units = built
    found = pins(top)
    assert sorted(found) == sorted(npn_pair.ports(params["nets"]))
    assert [metal for metal, box in found["VSS"]] == ["Metal1"]
    for net in npn_pair.ports(params["nets"])[:-1]:
        assert [metal for metal, box in found[net]] == ["Metal3"]


def test_row_and_centroids(built):
    name, params, layout, top, units = built
    assert len(units) == len(params["order"])
    assert len({unit.cell_index for unit in units}) == 1
    assert int(units[0].cell.pcell_parameters_by_name()["Nx"]) == params["nx"]
    xs = [unit.trans.disp.x for unit in units]
    assert len({right - left for left, right in zip(xs, xs[1:])}) == 1
    if params["order"] == params["order"][::-1]:
        centroids = []
        for letter in "AB":
            placed = [x for x, mark in zip(xs, params["order"]) if mark == letter]
            centroids.append(sum(placed) / len(placed))
        assert centroids[0] == centroids[1] == (xs[0] + xs[-1]) / 2


def test_terminals_traced(built):
    name, params, layout, top, units = built
    nets = Nets(layout, top)
    geometry = npn_geometry(units[0].cell)
    for letter, unit in zip(params["order"], units):
        expected = ("VSS",) * 3 if letter == "D" else params["nets"][letter]
        found = (
            nets.name_at("Metal1", unit.trans * geometry["collector"].center()),
            nets.name_at("Metal1", unit.trans * geometry["base"].center()),
            nets.name_at("Metal2", unit.trans * geometry["plate"].center()),
        )
        assert found == tuple(expected)
    for net in npn_pair.ports(params["nets"]):
        assert nets.pieces(net) == 1


def test_emitter_covers_own_plates(built):
    name, params, layout, top, units = built
    nets = Nets(layout, top)
    geometry = npn_geometry(units[0].cell)
    plate = geometry["plate"]
    for letter, unit in zip(params["order"], units):
        if letter == "D":
            continue
        for corner in (plate.p1, plate.p2):
            point = unit.trans * db.Point((corner.x + plate.center().x) // 2, (corner.y + plate.center().y) // 2)
            assert nets.name_at("Metal3", point) == params["nets"][letter][2]
        cuts = db.Region(top.shapes(pdk.layer(layout, "Via2"))) & db.Region(unit.trans * plate)
        assert cuts.count() >= 3 * params["nx"]


def test_emitter_fingers_joined(built):
    name, params, layout, top, units = built
    nets = Nets(layout, top)
    fingers = sorted(npn_geometry(units[0].cell)["emitter_strips"], key=lambda box: box.left)
    for letter, unit in zip(params["order"], units):
        if letter == "D":
            continue
        for first, second in zip(fingers, fingers[1:]):
            gap = unit.trans * db.Box(first.right, first.bottom, second.left, first.top)
            assert nets.name_at("Metal1", gap.center()) == params["nets"][letter][2]
            cuts = db.Region(top.shapes(pdk.layer(layout, "Via1"))) & db.Region(gap)
            assert cuts.count() >= 4


def test_guard_ring(built):
    name, params, layout, top, units = built
    count, faults = layout_check.guard_faults(layout, top, Nets(layout, top))
    assert count == len(units) * params["nx"] and faults == []


def test_schematic(built):
    name, params, layout, top, units = built
    lines = npn_pair.schematic(name, **params).splitlines()
    assert lines[1] == f".subckt {name} {' '.join(npn_pair.ports(params['nets']))}"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert [words[0][1] for words in devices] == list(params["order"])
    for words, letter in zip(devices, params["order"]):
        expected = ["VSS"] * 3 if letter == "D" else list(params["nets"][letter])
        assert words[1:5] == expected + ["VSS"]
        assert f"Nx={params['nx']}" in words


NETS = {"A": ("C1", "B1", "E1"), "B": ("C2", "B2", "E2")}


@pytest.mark.parametrize("nx, order, nets", [
    (2, "ABBA", NETS),
    (2, "DABBA", NETS),
    (2, "DABDBAD", NETS),
    (2, "DAXBD", NETS),
    (2, "DD", NETS),
    (2, "D" + "AB" * 8 + "D", NETS),
    (0, "DABD", NETS),
    (11, "DABD", NETS),
    (2, "DABD", {"A": ("C1", "B1", "E1")}),
    (2, "DABD", {"A": ("C1", "B1"), "B": ("C2", "B2", "E2")}),
    (2, "DABD", {"A": ("C1", "B1", "VSS"), "B": ("C2", "B2", "E2")}),
    (2, "DABD", {"A": ("C1", "B1", "B2"), "B": ("C2", "B2", "E2")}),
    (2, "DABD", {"A": ("C 1", "B1", "E1"), "B": ("C2", "B2", "E2")}),
])
def test_bad_parameters(nx, order, nets):
    with pytest.raises(ValueError):
        npn_pair.build(pdk.new_layout(), "npn_pair_bad", nx, order, nets)
    with pytest.raises(ValueError):
        npn_pair.schematic("npn_pair_bad", nx, order, nets)



RISERS = {"track": 0.8, "gap": 2.0, "clear": 2.0, "riser": 1.0}


def test_collector_risers():
    params = CASES["npn_pair_shared_base"]
    layout = pdk.new_layout()
    top = npn_pair.build(layout, "npn_pair_risers", **params, collectors=RISERS)
    nets = Nets(layout, top)
    units = sorted(top.each_inst(), key=lambda instance: instance.trans.disp.x)
    geometry = npn_geometry(units[0].cell)
    for letter, unit in zip(params["order"], units):
        expected = "VSS" if letter == "D" else params["nets"][letter][0]
        assert nets.name_at("Metal1", unit.trans * geometry["collector"].center()) == expected
    for net in npn_pair.ports(params["nets"]):
        assert nets.pieces(net) == 1

    found = pins(top)
    [(_, low)], [(_, high)] = found["RFP"], found["RFN"]
    assert low.height() == high.height() == pdk.um(RISERS["track"])
    assert high.bottom - low.top == pdk.um(RISERS["gap"])
    assert (low.left, low.right) == (high.left, high.right)

    # the tracks end at the outer risers, and each riser is the given width where it leaves the strip
    centres = [(unit.trans * geometry["plate"].center()).x for letter, unit in zip(params["order"], units)
               if letter != "D"]
    half = pdk.um(RISERS["riser"]) // 2
    assert (low.left, low.right) == (min(centres) - half, max(centres) + half)
    metal2 = db.Region(top.shapes(pdk.layer(layout, "Metal2"))).merged()
    for letter, unit in zip(params["order"], units):
        if letter == "D":
            continue
        strip = unit.trans * geometry["collector"]
        band = db.Box(strip.left, strip.top + 1, strip.right, low.bottom)
        assert (metal2 & db.Region(band)).area() == 2 * half * band.height()


def test_collector_risers_need_every_size():
    params = CASES["npn_pair_shared_base"]
    with pytest.raises(ValueError):
        npn_pair.build(pdk.new_layout(), "npn_pair_bad", **params, collectors={"riser": 1.0})
