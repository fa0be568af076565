import klayout.db as db

from placemix import pdk


def contact_row(start, end, pitch, size, margin):
    step = pdk.um(pdk.GRID)
    length = end - start - 2 * margin - 2 * step
    if length < size:
        return []
    count = (length - size) // pitch + 1
    used = (count - 1) * pitch + size
    first = start + (end - start - used) // 2
    first -= first % step
    return [first + index * pitch for index in range(count)]


def draw(cell, box, width=0.42, space=0.0, fill_implant=True):
    """Draw a p+ substrate ring around box (dbu) into cell and return its outer box.

    With fill_implant the pSD reaches in to box, so that it merges with the
    implant of a substrate tie drawn at the edge of box (an npn13G2 has one)
    instead of leaving a notch under pSD.b.
    """
    layout = cell.layout()
    ring_width = pdk.snap(pdk.um(width))
    gap = pdk.snap(pdk.um(space))
    size = pdk.um(pdk.rule("Cnt.a"))
    pitch = size + pdk.um(pdk.rule("Cnt.b"))
    enclosure = pdk.um(pdk.rule("Cnt.c"))
    if ring_width < size + 2 * enclosure:
        raise ValueError(f"ring width {width} um is below Cont plus twice Cnt.c")

    inner = db.Box(box.left - gap, box.bottom - gap, box.right + gap, box.top + gap)
    outer = inner.enlarged(ring_width, ring_width)
    ring = db.Region(outer) - db.Region(inner)

    cell.shapes(pdk.layer(layout, "Activ")).insert(ring)
    cell.shapes(pdk.layer(layout, "Metal1")).insert(ring)
    implant = pdk.snap(pdk.um(max(pdk.rule("pSD.c1"), pdk.rule("npnG2.c"))))
    hole = box if fill_implant else inner.enlarged(-implant, -implant)
    psd = db.Region(outer.enlarged(implant, implant)) - db.Region(hole)
    cell.shapes(pdk.layer(layout, "pSD")).insert(psd)

    contacts = cell.shapes(pdk.layer(layout, "Cont"))
    offset = (ring_width - size) // 2

    # top and bottom rows span the corners
    for x in contact_row(outer.left, outer.right, pitch, size, enclosure):
        for y in (outer.bottom + offset, inner.top + offset):
            contacts.insert(db.Box(x, y, x + size, y + size))

    # side rows stay clear of the corner contacts
    low = inner.bottom + pdk.um(pdk.rule("Cnt.b")) - offset
    high = inner.top - pdk.um(pdk.rule("Cnt.b")) + offset
    for y in contact_row(low, high, pitch, size, 0):
        for x in (outer.left + offset, inner.right + offset):
            contacts.insert(db.Box(x, y, x + size, y + size))

    return outer
