import klayout.db as db

from placemix import pdk, templates
from placemix.primitives import guard_ring, rppd_pair
from placemix.primitives.draw import label, rppd_geometry, via_stack

PORTS = ["A1", "A2", "VSS"]
REACH = 2.0
MAX_BENDS = 5


def check(width, length, bends):
    # Magic extracts a shorted dummy with an even b of 2 or more at twice its length and a
    # wrong, often negative, width, and lvs and pex then fail, so only 0 and odd b are taken.
    allowed = (0,) + tuple(range(1, MAX_BENDS + 1, 2))
    if isinstance(bends, bool) or not isinstance(bends, int) or bends not in allowed:
        raise ValueError(f"a single resistor may have {', '.join(map(str, allowed))} bends, not {bends!r}")
    # width and length follow the pair's rules, its bend rule is not ours
    rppd_pair.check(width, length, 0, 1, "parallel")


def metal2_bars(bars):
    """The pads' Metal2 bars, cut back from their gap to the Mn.e space where they sit side by side."""
    if len(bars) != 2:
        raise ValueError(f"a single resistor has two pads, not {len(bars)}")
    left, right = sorted(range(2), key=lambda at: bars[at].left)
    first, second = bars[left], bars[right]
    short = pdk.um(pdk.rule("Mn.e")) - (second.left - first.right)
    if short <= 0 or first.top <= second.bottom or second.top <= first.bottom:
        return list(bars)
    step = pdk.um(pdk.GRID)
    cut = -(-short // (2 * step)) * step
    trimmed = list(bars)
    trimmed[left] = db.Box(first.left, first.bottom, first.right - cut, first.top)
    trimmed[right] = db.Box(second.left + cut, second.bottom, second.right, second.top)
    return trimmed


def build(layout, name, width, length, bends, reach=REACH):
    """One rppd between two dummies, its pads brought up as Metal2 pins A1 and A2.

    A1 is the lower pad, or the left one where both lie below the body (odd b).
    """
    check(width, length, bends)
    cell = layout.create_cell(name)
    device = pdk.pcell(layout, "rppd", w=width * 1e-6, l=length * 1e-6, b=bends,
                       ps=rppd_pair.BEND_SPACE * 1e-6)
    body, pads = rppd_geometry(device)
    pitch = body.width() + pdk.um(rppd_pair.SEGMENT_GAP)
    sites = [db.Trans(column * pitch - body.left, 0) for column in range(3)]
    for trans in sites:
        cell.insert(db.CellInstArray(device.cell_index(), trans))

    # with an odd b both heads lie below the body, and from b = 3 on the last one sits a few nm lower
    centre = body.center().y
    pads = sorted(pads, key=lambda pad: (pad.center().y > centre, pad.left))

    # pads widened outward for more rows of Via1
    bars = []
    for pad in (sites[1] * pad for pad in pads):
        if pad.center().y < centre:
            bar = db.Box(pad.left, pad.bottom - pdk.um(reach), pad.right, pad.top)
        else:
            bar = db.Box(pad.left, pad.bottom, pad.right, pad.top + pdk.um(reach))
        cell.shapes(pdk.layer(layout, "Metal1")).insert(bar)
        bars.append(bar)
    bars = metal2_bars(bars)
    for bar in bars:
        via_stack(cell, bar, "Metal1", "Metal2")

    hole = cell.bbox().enlarged(pdk.um(rppd_pair.RING_MARGIN), pdk.um(rppd_pair.RING_MARGIN))
    outer = guard_ring.draw(cell, hole, fill_implant=False)

    # dummies tied to the nearer ring wall
    metal1 = cell.shapes(pdk.layer(layout, "Metal1"))
    for trans in (sites[0], sites[2]):
        for pad in (trans * pad for pad in pads):
            if pad.center().y < centre:
                metal1.insert(db.Box(pad.left, hole.bottom, pad.right, pad.top))
            else:
                metal1.insert(db.Box(pad.left, pad.bottom, pad.right, hole.top))

    label(cell, "Metal2", "A1", bars[0])
    label(cell, "Metal2", "A2", bars[1])
    ring = (outer.width() - hole.width()) // 2
    label(cell, "Metal1", "VSS", db.Box(outer.left, hole.bottom, hole.left, hole.bottom + ring))
    return cell


def schematic(name, width, length, bends, reach=REACH):
    check(width, length, bends)
    return templates.render("rppd_single", cell=name, width=width, length=length, bends=bends)
