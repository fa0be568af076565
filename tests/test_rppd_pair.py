import klayout.db as db
import pytest

from placemix import cells, pdk
from placemix.checks.connectivity import Nets
from placemix.primitives import draw, rppd_pair
from placemix.sizing.mixer import load_record

RECORD_PARTS = {"rppd_pair_load": "load", "rppd_pair_bias": "quad_bias"}


@pytest.fixture(scope="module", params=sorted(cells.RPPD_PAIR))
def built(request):
    name = request.param
    layout = pdk.new_layout()
    top = rppd_pair.build(layout, name, **cells.RPPD_PAIR[name])
    return name, layout, top


def flat(layout, top, name, purpose="drawing"):
    return db.Region(top.begin_shapes_rec(pdk.layer(layout, name, purpose))).merged()


def segments(layout, top):
    """Each rppd instance as (x, pads), left to right."""
    found = []
    for instance in top.each_inst():
        device = layout.cell(instance.cell_index)
        pads = [instance.cplx_trans * shape.box for shape in device.each_shape(pdk.layer(layout, "Metal1", "pin"))]
        found.append((instance.bbox().center().x, pads))
    return sorted(found, key=lambda item: item[0])


def test_cell_is_named_and_sized(built):
    name, layout, top = built
    params = cells.RPPD_PAIR[name]
    assert top.name == name
    variants = {instance.cell_index for instance in top.each_inst()}
    assert len(variants) == 1
    device = layout.cell(variants.pop()).pcell_parameters_by_name()
    assert float(device["w"]) * 1e6 == pytest.approx(params["width"])
    assert float(device["l"]) * 1e6 == pytest.approx(params["length"])
    assert int(device["b"]) == params["bends"]
    assert len(list(top.each_inst())) == 2 * params["segments"] + 2
    assert (params["bends"] > 0) == (name == "rppd_pair_bias")


@pytest.mark.parametrize("name", sorted(cells.RPPD_PAIR))
def test_total_matches_record(name):
    params = cells.RPPD_PAIR[name]
    part = load_record()["resistors"][RECORD_PARTS[name]]
    assert params["width"] == part["w_um"]
    total = rppd_pair.resistance(params["length"], params["width"], params["bends"], params["segments"])
    assert total == pytest.approx(part["ohm_typ"], rel=0.01)


def probe(nets, layer, point):
    dbu = nets.layout.dbu
    return nets.l2n.probe_net(nets.layers[layer], db.DPoint(point.x * dbu, point.y * dbu)).cluster_id


def labelled(nets, layout, top):
    """Net of every Metal1 and Metal2 label of the top cell, as {net: label}."""
    labels = {}
    for metal in ("Metal1", "Metal2"):
        for shape in top.shapes(pdk.layer(layout, metal, "text")).each():
            labels[probe(nets, metal, shape.text.trans.disp)] = shape.text.string
    return labels


def test_row_alternates_with_dummies(built):
    name, layout, top = built
    nets = Nets(layout, top)
    labels = labelled(nets, layout, top)
    row = [[probe(nets, "Metal1", pad.center()) for pad in pads] for x, pads in segments(layout, top)]
    assert [labels.get(net) for net in row[0] + row[-1]] == ["VSS"] * 4

    # follow each resistor from its first port to its second
    owner = {}
    for resistor in "AB":
        net = next(cluster for cluster, label in labels.items() if label == resistor + "1")
        chain = []
        while True:
            column = next((column for column in range(1, len(row) - 1)
                           if column not in owner and column not in chain and net in row[column]), None)
            if column is None:
                break
            chain.append(column)
            net = next(other for other in row[column] if other != net)
        assert labels.get(net) == resistor + "2"
        assert len(chain) == cells.RPPD_PAIR[name]["segments"]
        owner.update(dict.fromkeys(chain, resistor))
    assert "".join(owner[column] for column in range(1, len(row) - 1)) == "AB" * cells.RPPD_PAIR[name]["segments"]


def test_half_turn_maps_a_onto_b(built):
    name, layout, top = built
    body = flat(layout, top, "PolyRes").bbox()
    turn = db.Trans(db.Trans.R180, body.left + body.right, body.bottom + body.top)
    for layer in ("PolyRes", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"):
        drawn = flat(layout, top, layer)
        assert (drawn ^ drawn.transformed(turn)).is_empty(), layer


def test_ring_is_closed_and_contacted(built):
    name, layout, top = built
    activ = flat(layout, top, "Activ")
    rings = list(activ.each())
    assert len(rings) == 1 and rings[0].holes() == 1
    assert (activ - flat(layout, top, "pSD")).is_empty()
    hole = db.Region(db.Polygon(list(rings[0].each_point_hole(0))))
    assert (flat(layout, top, "PolyRes") - hole).is_empty()
    contacts = flat(layout, top, "Cont") & activ
    assert (activ - contacts.sized(pdk.um(1.0))).is_empty()


def test_every_port_is_labelled(built):
    name, layout, top = built
    found = {}
    for metal in ("Metal1", "Metal2"):
        pins = flat(layout, top, metal, "pin")
        for shape in top.shapes(pdk.layer(layout, metal, "text")).each():
            assert pins.interacting(db.Region(db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1))).count() == 1
            found[shape.text.string] = metal
    assert sorted(found) == sorted(rppd_pair.PORTS)
    assert found["VSS"] == "Metal1"


def test_schematic_has_every_segment(built):
    name, layout, top = built
    params = cells.RPPD_PAIR[name]
    text = rppd_pair.schematic(name, **params)
    assert f".subckt {name} A1 A2 B1 B2 VSS" in text
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 2 * params["segments"] + 2
    assert all(f"l={params['length']}u" in line and f"b={params['bends']}" in line for line in lines)
    assert sum(line.split()[1:3] == ["VSS", "VSS"] for line in lines) == 2


@pytest.mark.parametrize("change", [
    {"width": 0.4},
    {"length": 0.3},
    {"width": 1.003},
    {"width": "2"},
    {"bends": 2},
    {"segments": 1},
    {"segments": 2.0},
])
def test_bad_parameters_are_refused(change):
    params = {**cells.RPPD_PAIR["rppd_pair_load"], **change}
    with pytest.raises(ValueError):
        rppd_pair.build(pdk.new_layout(), "rppd_pair_bad", **params)
    with pytest.raises(ValueError):
        rppd_pair.schematic("rppd_pair_bad", **params)


PARALLEL = {
    "rppd_pair_parallel_one": {"width": 2.0, "length": 3.55, "bends": 0, "segments": 1},
    "rppd_pair_parallel_two": {"width": 2.0, "length": 0.5, "bends": 0, "segments": 2},
    "rppd_pair_parallel_bent": {"width": 1.0, "length": 1.18, "bends": 1, "segments": 3},
}


@pytest.fixture(scope="module", params=sorted(PARALLEL))
def parallel(request):
    name = request.param
    layout = pdk.new_layout()
    top = rppd_pair.build(layout, name, connection="parallel", **PARALLEL[name])
    return name, layout, top


def test_parallel_pins(parallel):
    name, layout, top = parallel
    found = draw.pins(top)
    assert sorted(found) == sorted(rppd_pair.PORTS)
    assert all([metal for metal, box in found[port]] == ["Metal2"] for port in ("A1", "A2", "B1", "B2"))
    assert [metal for metal, box in found["VSS"]] == ["Metal1"]


def test_parallel_segments_span_both_ports(parallel):
    name, layout, top = parallel
    nets = Nets(layout, top)
    labels = labelled(nets, layout, top)
    row = [sorted(labels.get(probe(nets, "Metal1", pad.center())) or "?" for pad in pads)
           for x, pads in segments(layout, top)]
    assert row[0] == row[-1] == ["VSS", "VSS"]
    owners = "".join(ends[0][0] if ends in (["A1", "A2"], ["B1", "B2"]) else "?" for ends in row[1:-1])
    assert owners == "AB" * PARALLEL[name]["segments"]


def test_parallel_half_turn_maps_a_onto_b(parallel):
    name, layout, top = parallel
    body = flat(layout, top, "PolyRes").bbox()
    turn = db.Trans(db.Trans.R180, body.left + body.right, body.bottom + body.top)
    for layer in ("PolyRes", "Cont", "Metal1", "Via1", "Metal2"):
        drawn = flat(layout, top, layer)
        assert (drawn ^ drawn.transformed(turn)).is_empty(), layer


def test_parallel_resistance_divides(parallel):
    name, layout, top = parallel
    params = PARALLEL[name]
    one = rppd_pair.resistance(params["length"], params["width"], params["bends"], 1)
    total = rppd_pair.resistance(**params, connection="parallel")
    assert total == pytest.approx(one / params["segments"])


def test_parallel_sizing_meets_the_termination():
    part = load_record()["lo_buffer"]["termination"]
    halves = rppd_pair.sized({**part, "w_um": part["w_um"] / 2}, bends=0, segments=2, connection="parallel")
    assert halves["length"] == part["l_um"]
    assert rppd_pair.resistance(**halves) == pytest.approx(part["ohm_typ"], rel=0.01)


def test_parallel_schematic(parallel):
    name, layout, top = parallel
    params = PARALLEL[name]
    text = rppd_pair.schematic(name, connection="parallel", **params)
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 2 * params["segments"] + 2
    ends = [line[1:3] for line in lines]
    assert ends.count(["A1", "A2"]) == ends.count(["B1", "B2"]) == params["segments"]
    assert ends.count(["VSS", "VSS"]) == 2


@pytest.mark.parametrize("change", [{"connection": "star"}, {"connection": "parallel", "segments": 0}])
def test_bad_connection_is_refused(change):
    params = {**cells.RPPD_PAIR["rppd_pair_load"], **change}
    with pytest.raises(ValueError):
        rppd_pair.build(pdk.new_layout(), "rppd_pair_bad", **params)
    with pytest.raises(ValueError):
        rppd_pair.schematic("rppd_pair_bad", **params)
