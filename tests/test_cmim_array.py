import klayout.db as db
import pytest

from placemix import cells, pdk
from placemix.checks import layout as layout_check
from placemix.checks.connectivity import Nets
from placemix.primitives import cmim_array

PAIRED = [name for name in sorted(cells.CMIM_ARRAY) if len(cmim_array.capacitors(**cells.CMIM_ARRAY[name])) == 2]


@pytest.fixture(scope="module", params=sorted(cells.CMIM_ARRAY))
def built(request):
    name = request.param
    params = cells.CMIM_ARRAY[name]
    layout = pdk.new_layout()
    top = cmim_array.build(layout, name, **params)
    nets = Nets(layout, top)
    mims = sorted(
        (polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(layout.layer(*pdk.LAYERS["MIM"]))).each()),
        key=lambda box: (box.center().y, box.center().x),
    )
    units = [(box, nets.name_at("TopMetal1", box.center()), nets.name_at("Metal5", box.center())) for box in mims]
    return {"name": name, "params": params, "layout": layout, "top": top, "nets": nets, "units": units}


def grid(built):
    arrangement = built["params"]["arrangement"]
    return len(arrangement) + 2, len(arrangement[0]) + 2


def test_cell_builds_with_its_name(built):
    assert built["top"].name == built["name"]
    rows, columns = grid(built)
    assert len(built["units"]) == rows * columns
    side = pdk.um(built["params"]["unit"])
    assert all(box.width() == side and box.height() == side for box, _, _ in built["units"])


def test_units_follow_arrangement_inside_dummy_ring(built):
    arrangement = built["params"]["arrangement"]
    rows, columns = grid(built)
    single = set("".join(arrangement)) == {"A"}
    for index, (box, top, bottom) in enumerate(built["units"]):
        row, column = divmod(index, columns)
        if row in (0, rows - 1) or column in (0, columns - 1):
            assert (top, bottom) == ("VSS", "VSS")
            continue
        suffix = "" if single else arrangement[row - 1][column - 1]
        assert (top, bottom) == ("PLUS" + suffix, "MINUS" + suffix)


def test_centroids_meet_at_array_centre(built):
    units = built["units"]
    boxes = db.Box()
    for box, _, _ in units:
        boxes += box
    centre = boxes.center()
    for net in {top for _, top, _ in units} - {"VSS"}:
        centres = [box.center() for box, top, _ in units if top == net]
        assert sum(point.x for point in centres) == len(centres) * centre.x
        assert sum(point.y for point in centres) == len(centres) * centre.y


@pytest.mark.parametrize("built", PAIRED, indirect=True)
def test_capacitors_are_wired_alike(built):
    nets = built["nets"]
    for plate, layers in (("PLUS", ("TopMetal1", "Metal5", "Metal4", "Metal3")), ("MINUS", ("Metal5", "Metal4", "Metal3"))):
        for name in layers:
            assert nets.shapes(plate + "A", name).area() == nets.shapes(plate + "B", name).area()


def test_ring_is_closed_contacted_and_on_vss(built):
    count, faults = layout_check.guard_faults(built["layout"], built["top"], built["nets"])
    assert count == len(built["units"])
    assert faults == []


def test_every_port_is_labelled_once(built):
    nets = built["nets"]
    for port in cmim_array.ports(cmim_array.capacitors(**built["params"])):
        assert nets.pieces(port) == 1


def test_schematic_lists_every_unit():
    text = cmim_array.schematic("cmim_array_coupling", **cells.CMIM_ARRAY["cmim_array_coupling"])
    lines = text.splitlines()
    assert ".subckt cmim_array_coupling PLUSA MINUSA PLUSB MINUSB VSS" in lines
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 24
    assert all(device[3:] == ["cap_cmim", "w=5u", "l=5u"] for device in devices)
    assert sum(device[1:3] == ["PLUSA", "MINUSA"] for device in devices) == 4
    assert sum(device[1:3] == ["VSS", "VSS"] for device in devices) == 16


@pytest.mark.parametrize("arrangement, unit", [
    (("AAAA",), 5.0),
    (("AB", "B"), 5.0),
    (("AC", "CA"), 5.0),
    (("AB", "AB"), 5.0),
    (("AAB", "ABB"), 5.0),
    (("AB", "BA"), 4.0),
    (("AB", "BA"), 31.0),
    (("AB", "BA"), 5.002),
    (("AB", "BA"), "5"),
    ("ABBA", 5.0),
    ((), 5.0),
])
def test_bad_parameters_are_refused(arrangement, unit):
    layout = pdk.new_layout()
    with pytest.raises(ValueError):
        cmim_array.build(layout, "cmim_array_bad", arrangement, unit)
    with pytest.raises(ValueError):
        cmim_array.schematic("cmim_array_bad", arrangement, unit)
