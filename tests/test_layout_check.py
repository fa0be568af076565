import klayout.db as db
import pytest

from placemix import pdk
from placemix.checks import layout as check
from placemix.checks.connectivity import LayoutError
from placemix.primitives import guard_ring

WIDTH = 0.42


def um(value):
    return pdk.um(value)


def label(cell, metal, name, box):
    layout = cell.layout()
    cell.shapes(pdk.layer(layout, metal, "pin")).insert(box)
    cell.shapes(pdk.layer(layout, metal, "text")).insert(db.Text(name, db.Trans(box.center().x, box.center().y)))


def resistor(cell, box):
    cell.shapes(pdk.layer(cell.layout(), "PolyRes")).insert(box)


def hand_ring(cell, inner, contacts):
    """A p+ ring of WIDTH around inner, contacted only at the given x positions on its bottom side
    and fully on the other three sides."""
    layout = cell.layout()
    width = um(WIDTH)
    outer = inner.enlarged(width, width)
    ring = db.Region(outer) - db.Region(inner)
    for name in ("Activ", "Metal1"):
        cell.shapes(pdk.layer(layout, name)).insert(ring)
    cell.shapes(pdk.layer(layout, "pSD")).insert(db.Region(outer.enlarged(100, 100)) - db.Region(inner.enlarged(-100, -100)))
    size = um(0.16)
    pitch = um(0.34)
    offset = (width - size) // 2
    shapes = cell.shapes(pdk.layer(layout, "Cont"))
    for x in contacts:
        shapes.insert(db.Box(x, outer.bottom + offset, x + size, outer.bottom + offset + size))
    x = outer.left + offset
    while x + size <= outer.right - offset:
        shapes.insert(db.Box(x, inner.top + offset, x + size, inner.top + offset + size))
        x += pitch
    y = inner.bottom + offset
    while y + size <= inner.top - offset:
        for left in (outer.left + offset, inner.right + offset):
            shapes.insert(db.Box(left, y, left + size, y + size))
        y += pitch
    return outer


def write(layout, tmp_path, name="case"):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def ringed(tmp_path, ring_net="VSS", contacts=None, draw=True):
    layout = pdk.new_layout()
    cell = layout.create_cell("case")
    inner = db.Box(0, 0, um(20), um(6))
    resistor(cell, db.Box(um(2), um(2), um(18), um(4)))
    if draw:
        if contacts is None:
            outer = guard_ring.draw(cell, inner)
        else:
            outer = hand_ring(cell, inner, contacts)
        label(cell, "Metal1", ring_net, db.Box(outer.left, inner.bottom, inner.left, inner.top))
    return layout, cell


def findings(path, routes=()):
    found, counts = check.check([path], routes)
    return found


def test_ringed_device_passes(tmp_path):
    layout, _ = ringed(tmp_path)
    assert findings(write(layout, tmp_path)) == []


def test_ring_removed_fails(tmp_path):
    layout, _ = ringed(tmp_path, draw=False)
    assert any("no closed guard ring around rppd" in line for line in findings(write(layout, tmp_path)))


def test_ring_with_gap_fails(tmp_path):
    layout, cell = ringed(tmp_path)
    activ = pdk.layer(layout, "Activ")
    slot = db.Region(db.Box(um(10), um(-1), um(10.2), um(0)))
    kept = db.Region(cell.shapes(activ)) - slot
    cell.shapes(activ).clear()
    cell.shapes(activ).insert(kept)
    assert any("no closed guard ring" in line for line in findings(write(layout, tmp_path)))


def test_ring_on_other_net_fails(tmp_path):
    layout, _ = ringed(tmp_path, ring_net="VCC")
    assert any("is on net VCC, not VSS" in line for line in findings(write(layout, tmp_path)))


def test_ring_without_label_fails(tmp_path):
    layout, cell = ringed(tmp_path)
    cell.shapes(pdk.layer(layout, "Metal1", "text")).clear()
    assert any("is on net unnamed" in line for line in findings(write(layout, tmp_path)))


def contacts_with_gap(gap):
    """Bottom-side contacts at full pitch, with one gap of the given edge-to-edge size in the middle."""
    size, pitch = um(0.16), um(0.34)
    start, stop = um(-0.42 + 0.13), um(20.42 - 0.13 - 0.16)
    middle = um(10)
    left_edge = middle - um(gap) // 2
    right_edge = left_edge + um(gap)
    positions = []
    x = left_edge - size
    while x >= start:
        positions.append(x)
        x -= pitch
    x = right_edge
    while x <= stop:
        positions.append(x)
        x += pitch
    return positions


@pytest.mark.parametrize("gap, passes", [(2 * check.REACH, True), (2 * check.REACH + 0.01, False)])
def test_contact_reach_limit(tmp_path, gap, passes):
    layout, _ = ringed(tmp_path, contacts=contacts_with_gap(gap))
    found = findings(write(layout, tmp_path))
    assert (found == []) == passes
    if not passes:
        assert "farther than 1.0 um from a contact" in found[0]


@pytest.mark.parametrize("order", [(3.0, 6.0), (6.0, 3.0)])
def test_widest_contact_gap_is_reported(tmp_path, order):
    size, pitch = um(0.16), um(0.34)
    positions = []
    x = um(-0.29)
    stops = [(um(4), um(4) + um(order[0])), (um(12), um(12) + um(order[1]))]
    while x <= um(20.13):
        if not any(low - size < x < high for low, high in stops):
            positions.append(x)
        x += pitch
    layout, _ = ringed(tmp_path, contacts=positions)
    found = findings(write(layout, tmp_path))
    assert len(found) == 1
    length = float(found[0].split(" has ")[1].split(" um")[0])
    assert 3.5 < length < 4.7


def nested(tmp_path, inner_net, outer_net):
    layout = pdk.new_layout()
    cell = layout.create_cell("case")
    inner = db.Box(0, 0, um(20), um(6))
    resistor(cell, db.Box(um(2), um(2), um(18), um(4)))
    first = guard_ring.draw(cell, inner)
    label(cell, "Metal1", inner_net, db.Box(first.left, inner.bottom, inner.left, inner.top))
    hole = first.enlarged(um(2), um(2))
    second = guard_ring.draw(cell, hole, fill_implant=False)
    label(cell, "Metal1", outer_net, db.Box(second.left, hole.bottom, hole.left, hole.top))
    return findings(write(layout, tmp_path))


@pytest.mark.parametrize("inner_net, outer_net", [("VSS", "VCC"), ("VCC", "VSS")])
def test_one_good_ring_is_enough(tmp_path, inner_net, outer_net):
    assert nested(tmp_path, inner_net, outer_net) == []


def test_innermost_ring_is_reported(tmp_path):
    found = nested(tmp_path, "VCC", "VDD")
    assert len(found) == 1 and "is on net VCC" in found[0]


def test_mos_and_cmim_need_a_ring(tmp_path):
    layout = pdk.new_layout()
    cell = layout.create_cell("case")
    cell.shapes(pdk.layer(layout, "Activ")).insert(db.Box(0, 0, um(2), um(1)))
    cell.shapes(pdk.layer(layout, "GatPoly")).insert(db.Box(um(0.8), um(-0.2), um(1.2), um(1.2)))
    cell.shapes(pdk.layer(layout, "MIM")).insert(db.Box(um(5), 0, um(10), um(5)))
    cell.shapes(pdk.layer(layout, "EmWind")).insert(db.Box(um(12), 0, um(12.07), um(0.9)))
    found = findings(write(layout, tmp_path))
    assert sorted(line.split(" around ")[1].split(" at ")[0] for line in found) == ["MOS", "cmim", "npn13G2"]


def route(tmp_path, shield_gap=0.5, shields=("top", "bottom"), plane=True, shield_net="VSS", vias=True, bridge=None, split=False):
    layout = pdk.new_layout()
    cell = layout.create_cell("route")
    length, width, space = um(40), um(0.5), um(0.5)
    gap = um(shield_gap)
    metal3 = cell.shapes(pdk.layer(layout, "Metal3"))
    p = db.Box(0, space // 2, length, space // 2 + width)
    n = db.Box(0, -space // 2 - width, length, -space // 2)
    if split:
        metal3.insert(db.Box(p.left, p.bottom, um(20), p.top))
        metal3.insert(db.Box(um(20.5), p.bottom, p.right, p.top))
        label(cell, "Metal3", "P", db.Box(p.right - width, p.bottom, p.right, p.top))
    else:
        metal3.insert(p)
    metal3.insert(n)
    label(cell, "Metal3", "P", db.Box(0, p.bottom, width, p.top))
    label(cell, "Metal3", "N", db.Box(0, n.bottom, width, n.top))
    boxes = {"top": db.Box(-um(1), p.top + gap, length + um(1), p.top + gap + width),
             "bottom": db.Box(-um(1), n.bottom - gap - width, length + um(1), n.bottom - gap)}
    for side in shields:
        metal3.insert(boxes[side])
        label(cell, "Metal3", shield_net, boxes[side])
    if plane:
        box = db.Box(-um(1), boxes["bottom"].bottom, length + um(1), boxes["top"].top)
        cell.shapes(pdk.layer(layout, "Metal2")).insert(box)
        label(cell, "Metal2", "VSS", db.Box(box.left, box.bottom, box.left + width, box.top))
        for side in shields if vias else ():
            centre = boxes[side].center()
            cell.shapes(pdk.layer(layout, "Via2")).insert(db.Box(centre.x - 95, centre.y - 95, centre.x + 95, centre.y + 95))
    if bridge:
        metal3.insert(bridge)
    path = write(layout, tmp_path, "route")
    declared = [{"cell": "route", "nets": ["P", "N"], "layer": "Metal3", "plane": "Metal2"}]
    return check.check([path], declared)[0]


def test_shielded_route_passes(tmp_path):
    assert route(tmp_path) == []


@pytest.mark.parametrize("side, net", [("top", "P"), ("bottom", "N")])
def test_shield_removed_fails(tmp_path, side, net):
    kept = tuple(other for other in ("top", "bottom") if other != side)
    found = route(tmp_path, shields=kept)
    assert len(found) == 1 and f"shield missing beside {net} for 40.00 um" in found[0]


def test_plane_removed_fails(tmp_path):
    found = route(tmp_path, plane=False)
    assert any("Metal2 plane missing under 40.00 um2" in line for line in found)
    assert any("net VSS is open, in 2 pieces" in line for line in found)


def test_floating_shield_fails(tmp_path):
    found = route(tmp_path, shield_net="SHIELD", vias=False)
    assert sum("shield missing" in line for line in found) == 2


def test_ground_without_vias_is_open(tmp_path):
    found = route(tmp_path, vias=False)
    assert len(found) == 1 and "net VSS is open, in 3 pieces" in found[0]


def test_split_conductor_fails(tmp_path):
    assert any("net P is open, in 2 pieces" in line for line in route(tmp_path, split=True))


def test_shorted_conductors_fail(tmp_path):
    found = route(tmp_path, bridge=db.Box(um(20), -um(0.3), um(20.5), um(0.3)))
    assert any("no net P on Metal3" in line for line in found)


@pytest.mark.parametrize("gap, passes", [(check.GAP, True), (check.GAP + 0.01, False)])
def test_shield_gap_limit(tmp_path, gap, passes):
    assert (route(tmp_path, shield_gap=gap) == []) == passes


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(LayoutError):
        check.check([tmp_path / "absent.gds"])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(LayoutError):
        check.check([garbled])
    assert check.main([str(tmp_path / "absent.gds")]) == 2


def test_bad_route_files_fail(tmp_path):
    with pytest.raises(LayoutError):
        check.load_routes(tmp_path / "absent.toml")
    bad = tmp_path / "bad.toml"
    for text in ("[[route]]\ncell = 'x'\n", "[[route]]\ncell = 'x'\nnets = ['P']\nlayer = 'Metal3'\nplane = 'Metal2'\n",
                 "route = [", "[[road]]\ncell = 'x'\n"):
        bad.write_text(text)
        with pytest.raises(LayoutError):
            check.load_routes(bad)


def test_route_of_an_unchecked_cell_fails(tmp_path):
    layout, _ = ringed(tmp_path)
    path = write(layout, tmp_path)
    with pytest.raises(LayoutError):
        check.check([path], [{"cell": "elsewhere", "nets": ["P", "N"], "layer": "Metal3", "plane": "Metal2"}])


def test_nothing_to_judge_fails(tmp_path):
    layout = pdk.new_layout()
    layout.create_cell("empty").shapes(pdk.layer(layout, "Metal1")).insert(db.Box(0, 0, 100, 100))
    assert check.main([str(write(layout, tmp_path, "empty"))]) == 1
