import klayout.db as db
import pytest

from placemix import pdk
from placemix.primitives import guard_ring


def ring(box, **options):
    layout = pdk.new_layout()
    cell = layout.create_cell("ring")
    outer = guard_ring.draw(cell, box, **options)
    shapes = {name: db.Region(cell.shapes(pdk.layer(layout, name))).merged() for name in ("Activ", "pSD", "Cont", "Metal1")}
    return outer, shapes


@pytest.mark.parametrize("box", [db.Box(0, 0, 5000, 3000), db.Box(-1235, -705, 4420, 9005)])
def test_ring_is_closed_and_contacted(box):
    outer, shapes = ring(box)
    activ = list(shapes["Activ"].each())
    assert len(activ) == 1 and activ[0].holes() == 1
    assert db.Region(activ[0]).bbox() == outer
    assert shapes["Activ"].inside(db.Region(box)).is_empty()
    contacts = shapes["Cont"]
    assert contacts.count() > 20
    assert (contacts - shapes["Activ"]).is_empty()
    assert (contacts - shapes["Metal1"]).is_empty()
    assert contacts.space_check(pdk.um(pdk.rule("Cnt.b"))).is_empty()
    assert contacts.enclosed_check(shapes["Activ"], pdk.um(pdk.rule("Cnt.c"))).is_empty()
    assert contacts.enclosed_check(shapes["pSD"], pdk.um(pdk.rule("Cnt.g2"))).is_empty()
    on_grid = pdk.um(pdk.GRID)
    for polygon in contacts.each():
        assert all(point.x % on_grid == 0 and point.y % on_grid == 0 for point in polygon.each_point_hull())
    # every side holds contacts
    for side in (db.Box(outer.left, box.bottom, box.left, box.top), db.Box(box.right, box.bottom, outer.right, box.top),
                 db.Box(box.left, outer.bottom, box.right, box.bottom), db.Box(box.left, box.top, box.right, outer.top)):
        assert not (contacts & db.Region(side)).is_empty()


def test_narrow_ring_is_refused():
    with pytest.raises(ValueError):
        ring(db.Box(0, 0, 5000, 3000), width=0.25)
