import klayout.db as db

from placemix import netlist, pdk
from placemix.primitives import guard_ring, rppd_pair
from placemix.primitives.draw import label, rppd_geometry, via_stack

PORTS = ["A1", "A2", "VSS"]
REACH = 2.0


def build(layout, name, width, length, bends, reach=REACH):
    """One rppd between two dummies, its pads brought up as Metal2 pins A1 (low) and A2 (high)."""
    rppd_pair.check(width, length, bends, 1, "parallel")
    cell = layout.create_cell(name)
    device = pdk.pcell(layout, "rppd", w=width * 1e-6, l=length * 1e-6, b=bends,
                       ps=rppd_pair.BEND_SPACE * 1e-6)
    body, pads = rppd_geometry(device)
    pitch = body.width() + pdk.um(rppd_pair.SEGMENT_GAP)
    sites = [db.Trans(column * pitch - body.left, 0) for column in range(3)]
    for trans in sites:
        cell.insert(db.CellInstArray(device.cell_index(), trans))

    # pads widened outward for more rows of Via1
    centre = (sites[1] * body).center().y
    bars = []
    for pad in (sites[1] * pad for pad in pads):
        if pad.center().y < centre:
            bar = db.Box(pad.left, pad.bottom - pdk.um(reach), pad.right, pad.top)
        else:
            bar = db.Box(pad.left, pad.bottom, pad.right, pad.top + pdk.um(reach))
        via_stack(cell, bar, "Metal1", "Metal2")
        bars.append(bar)

    hole = cell.bbox().enlarged(pdk.um(rppd_pair.RING_MARGIN), pdk.um(rppd_pair.RING_MARGIN))
    outer = guard_ring.draw(cell, hole, fill_implant=False)

    # dummies tied to the ring
    metal1 = cell.shapes(pdk.layer(layout, "Metal1"))
    for trans in (sites[0], sites[2]):
        low, high = (trans * pad for pad in pads)
        metal1.insert(db.Box(low.left, hole.bottom, low.right, low.top))
        metal1.insert(db.Box(high.left, high.bottom, high.right, hole.top))

    label(cell, "Metal2", "A1", bars[0])
    label(cell, "Metal2", "A2", bars[1])
    ring = (outer.width() - hole.width()) // 2
    label(cell, "Metal1", "VSS", db.Box(outer.left, hole.bottom, hole.left, hole.bottom + ring))
    return cell


def schematic(name, width, length, bends, reach=REACH):
    rppd_pair.check(width, length, bends, 1, "parallel")
    return netlist.render("rppd_single", cell=name, width=width, length=length, bends=bends)
