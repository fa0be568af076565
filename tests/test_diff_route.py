import klayout.db as db
import pytest

from placemix import cells, pdk
from placemix.primitives import diff_route

REACH = 1.0


def drawn(name, **changes):
    params = dict(cells.DIFF_ROUTE[name], **changes)
    layout = pdk.new_layout()
    cell = diff_route.build(layout, name, **params)

    def shapes(layer, purpose="drawing"):
        return db.Region(cell.shapes(pdk.layer(layout, layer, purpose))).merged()

    texts = {}
    for shape in cell.shapes(pdk.layer(layout, "Metal3", "text")).each():
        texts.setdefault(shape.text.string, []).append(shape.text.trans.disp.to_p())
    metal = shapes("Metal3")
    lines = {}
    for polygon in metal.each():
        names = {text for text, points in texts.items() if any(polygon.inside(point) for point in points)}
        assert len(names) == 1
        lines.setdefault(names.pop(), []).append(db.Region(polygon))
    return {"layout": layout, "cell": cell, "params": params, "texts": texts, "lines": lines,
            "plane": shapes("Metal2"), "vias": shapes("Via2"), "metal": metal}


@pytest.fixture(scope="module", params=sorted(cells.DIFF_ROUTE))
def route(request):
    return drawn(request.param)


def test_cell_and_ports(route):
    assert route["cell"].name in cells.DIFF_ROUTE
    assert {name: len(points) for name, points in route["texts"].items()} == {"P": 2, "N": 2, "VSS": 4}
    assert len(route["lines"]["P"]) == 1 and len(route["lines"]["N"]) == 1
    assert len(route["lines"]["VSS"]) == 2
    assert diff_route.schematic(route["cell"].name).splitlines()[1] == f".subckt {route['cell'].name} P N VSS"


def test_equal_lengths(route):
    params = route["params"]
    width = pdk.um(params["width"])
    measured = {net: pdk.dbu_to_um(route["lines"][net][0].area() / width) for net in ("P", "N")}
    path = params["path"]
    centre = sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(path, path[1:]))
    assert measured["P"] == measured["N"] == pytest.approx(centre, abs=1e-9)
    assert diff_route.lengths(**params) == {"P": centre, "N": centre}


def test_shields_along_whole_length(route):
    width = pdk.um(route["params"]["width"])
    shields = route["lines"]["VSS"][0] + route["lines"]["VSS"][1]
    for net, partner in (("P", "N"), ("N", "P")):
        conductor = route["lines"][net][0]
        beside = shields + route["lines"][partner][0]
        facing = conductor.separation_check(beside, pdk.um(REACH) + 1, False, db.Region.Projection).first_edges()
        bare = (conductor.edges() - facing).merged()
        assert all(edge.length() <= width for edge in bare.each())

        # one shield on the outer side, not only the partner
        outer = conductor.separation_check(shields, pdk.um(REACH) + 1, False, db.Region.Projection).first_edges()
        assert outer.length() >= conductor.area() / width - 2 * width


def test_plane_and_vias(route):
    lines = route["metal"]
    assert (lines - route["plane"]).is_empty()
    assert route["plane"].count() == 1 and route["plane"].bbox() == lines.bbox()

    pitch = pdk.via_size("Via2") + pdk.via_space("Via2")
    for shield in route["lines"]["VSS"]:
        vias = route["vias"] & shield
        assert (vias.sized(pdk.um(pdk.via_endcap("Via2"))) - shield).is_empty()
        length = shield.area() / pdk.um(diff_route.SHIELD_WIDTH)
        assert vias.count() >= pdk.dbu_to_um(length) / pitch - 10
    assert (route["vias"] - route["lines"]["VSS"][0] - route["lines"]["VSS"][1]).is_empty()
    assert route["vias"].space_check(pdk.um(pdk.via_space("Via2"))).is_empty()


@pytest.mark.parametrize("changes", [
    {"width": 0.15},
    {"width": 12},
    {"spacing": 0.2},
    {"spacing": 0.505},
    {"shield_gap": 0.7},
    {"shield_gap": 0.2},
    {"shield_width": 0.25},
    {"path": ((0, 0),)},
    {"path": ((0, 0), (20, 0), (20, 20))},
    {"path": ((0, 0), (20, 5))},
    {"path": ((0, 0), (20, 0), (10, 0))},
    {"path": ((0, 0), (20, 0), (30, 0))},
    {"path": ((0, 0), (20, 0), (20, 2), (40, 2))},
    {"path": ((0, 0), (20.002, 0))},
    {"path": ((0, 0), (20, 0), (20, 3.4), (10, 3.4), (10, 6.8), (30, 6.8))},
])
def test_bad_parameters(changes):
    with pytest.raises(ValueError):
        drawn("diff_route_straight", **changes)
