import klayout.db as db

from placemix import pdk
from placemix.primitives import guard_ring
from placemix.primitives.guard_ring import contact_row


# labels and pins

def label(cell, metal, name, box):
    layout = cell.layout()
    cell.shapes(pdk.layer(layout, metal, "pin")).insert(box)
    cell.shapes(pdk.layer(layout, metal, "text")).insert(db.Text(name, db.Trans(box.center().x, box.center().y)))


def pins(cell):
    """Pin boxes of a cell's own labels, as {name: [(metal, box), ...]} in the cell's frame (dbu).

    A pin is a pin-purpose box of a metal with a text of the same metal inside it.
    """
    layout = cell.layout()
    found = {}
    for metal in pdk.LAYERS:
        if metal in ("prBoundary",):
            continue
        boxes = [shape.box for shape in cell.shapes(pdk.layer(layout, metal, "pin")).each() if shape.is_box()]
        for shape in cell.shapes(pdk.layer(layout, metal, "text")).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            inside = [box for box in boxes if box.contains(db.Point(point.x, point.y))]
            if len(inside) != 1:
                raise RuntimeError(f"{cell.name}: label {shape.text.string} on {metal} is not on one pin box")
            found.setdefault(shape.text.string, []).append((metal, inside[0]))
    return found


def pin(cell, name, metal=None, trans=db.Trans()):
    """The one pin of that name (and metal), moved by trans into a parent's frame."""
    boxes = [(layer, box) for layer, box in pins(cell).get(name, []) if metal in (None, layer)]
    if len(boxes) != 1:
        raise RuntimeError(f"{cell.name} has {len(boxes)} pins {name}{'' if metal is None else ' on ' + metal}, not one")
    layer, box = boxes[0]
    return layer, trans * box


class Placed:
    """A child cell placed in a parent, with its pins read back in the parent's frame."""

    def __init__(self, parent, child, trans):
        self.cell = child
        self.trans = trans
        self.instance = parent.insert(db.CellInstArray(child.cell_index(), trans))
        self.pins = {name: [(layer, trans * box) for layer, box in boxes] for name, boxes in pins(child).items()}

    def pin(self, name, metal=None):
        boxes = [(layer, box) for layer, box in self.pins.get(name, []) if metal in (None, layer)]
        if len(boxes) != 1:
            raise RuntimeError(f"{self.cell.name} has {len(boxes)} pins {name}, not one")
        return boxes[0]

    def box(self, name, metal=None):
        return self.pin(name, metal)[1]

    def bbox(self):
        return self.trans * self.cell.bbox()


def place(parent, child, trans=db.Trans()):
    return Placed(parent, child, trans)


# vias

def via(cell, name, centre):
    size = pdk.um(pdk.via_size(name))
    x, y = pdk.snap(centre.x), pdk.snap(centre.y)
    cell.shapes(pdk.layer(cell.layout(), name)).insert(db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))


def via_row(cell, name, box, horizontal=True):
    """Fill box with a centred row of vias at minimum pitch."""
    layout = cell.layout()
    size = pdk.um(pdk.via_size(name))
    pitch = size + pdk.um(pdk.via_space(name))
    length = box.width() if horizontal else box.height()
    count = max(1, (length - size) // pitch + 1)
    start = pdk.snap((box.left if horizontal else box.bottom) + (length - (count - 1) * pitch - size) // 2)
    shapes = cell.shapes(pdk.layer(layout, name))
    for index in range(count):
        if horizontal:
            x, y = start + index * pitch, pdk.snap(box.center().y - size // 2)
        else:
            x, y = pdk.snap(box.center().x - size // 2), start + index * pitch
        shapes.insert(db.Box(x, y, x + size, y + size))


def via_pair(cell, name, centre, horizontal=True):
    size = pdk.um(pdk.via_size(name))
    pitch = size + pdk.um(pdk.via_space(name))
    shapes = cell.shapes(pdk.layer(cell.layout(), name))
    for step in (-1, 1):
        dx, dy = (step * pitch // 2, 0) if horizontal else (0, step * pitch // 2)
        x, y = pdk.snap(centre.x) + dx, pdk.snap(centre.y) + dy
        shapes.insert(db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))


def via_array(cell, name, box, spread=False):
    """Fill box with one level of vias, inside the endcap enclosure on every side.

    An array of more than three rows keeps its columns at the array space, and so does a
    spread row. Magic reads each such column as a contact of its own, so the extraction
    spreads the current over the array instead of joining it at the array's centre.
    """
    size = pdk.um(pdk.via_size(name))
    endcap = pdk.um(pdk.via_endcap(name))
    inner = box.enlarged(-endcap, -endcap)
    if inner.width() < size or inner.height() < size:
        return
    row_pitch = size + pdk.um(pdk.via_space(name))
    rows = (inner.height() - size) // row_pitch + 1
    space = pdk.via_array_space(name) if spread or rows > 3 else pdk.via_space(name)
    column_pitch = size + pdk.um(space)
    columns = (inner.width() - size) // column_pitch + 1
    left = pdk.snap(inner.left + (inner.width() - (columns - 1) * column_pitch - size) // 2)
    bottom = pdk.snap(inner.bottom + (inner.height() - (rows - 1) * row_pitch - size) // 2)
    cuts = cell.shapes(pdk.layer(cell.layout(), name))
    for row in range(rows):
        for column in range(columns):
            x, y = left + column * column_pitch, bottom + row * row_pitch
            cuts.insert(db.Box(x, y, x + size, y + size))


def via_stack(cell, box, low, high):
    """Metals low to high over box, with a via array at every level between them."""
    first, last = pdk.METALS.index(low), pdk.METALS.index(high)
    for metal in pdk.METALS[first:last + 1]:
        cell.shapes(pdk.layer(cell.layout(), metal)).insert(box)
    for cut in pdk.CUTS[first:last]:
        via_array(cell, cut, box)


# contacts and substrate ties

def contact_band(cell, band):
    layout = cell.layout()
    size = pdk.um(pdk.rule("Cnt.a"))
    pitch = size + pdk.um(pdk.rule("Cnt.b"))
    margin = pdk.um(pdk.rule("Cnt.c"))
    contacts = cell.shapes(pdk.layer(layout, "Cont"))
    if band.width() >= band.height():
        y = pdk.snap(band.center().y - size // 2)
        for x in contact_row(band.left, band.right, pitch, size, margin):
            contacts.insert(db.Box(x, y, x + size, y + size))
    else:
        x = pdk.snap(band.center().x - size // 2)
        for y in contact_row(band.bottom, band.top, pitch, size, margin):
            contacts.insert(db.Box(x, y, x + size, y + size))


def tie_sides(geometry, trans):
    """The four sides of one npn's substrate tie, corners left out."""
    outer, hole = geometry["outer"], geometry["hole"]
    sides = [
        db.Box(outer.left, hole.bottom, hole.left, hole.top),
        db.Box(hole.right, hole.bottom, outer.right, hole.top),
        db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
        db.Box(hole.left, hole.top, hole.right, outer.top),
    ]
    return [trans * side for side in sides]


def tie_dummy(cell, geometry, trans, array_hole, bar):
    """Join a dummy npn's collector, base and emitter to the guard ring on Metal1."""
    metal1 = cell.shapes(pdk.layer(cell.layout(), "Metal1"))
    strips = [trans * geometry["collector"], trans * geometry["base"]]
    emitters = [trans * box for box in geometry["emitter_strips"]]
    span = db.Box()
    for box in emitters:
        span += box
    middle = pdk.snap(span.center().y)
    strips.append(db.Box(span.left, middle - bar // 2, span.right, middle + bar // 2))
    for strip in strips:
        if strip.center().x < array_hole.center().x:
            metal1.insert(db.Box(array_hole.left, strip.bottom, strip.left, strip.top))
        else:
            metal1.insert(db.Box(strip.right, strip.bottom, array_hole.right, strip.top))
        metal1.insert(strip)


def npn_row(cell, device, geometry, order):
    """One row of npn13G2 instances with shared ties, ringed, the inner tie bands contacted.

    Returns the (letter, trans) of every site and the outer box and hole of the row's ties.
    """
    layout = cell.layout()
    outer, hole, ring = geometry["outer"], geometry["hole"], geometry["ring"]
    pitch = outer.width() - ring
    sites = []
    for column, letter in enumerate(order):
        trans = db.Trans(column * pitch, 0)
        cell.insert(db.CellInstArray(device.cell_index(), trans))
        sites.append((letter, trans))

    # guard ring on the outer band of the ties, inner bands contacted too
    array_outer = db.Box()
    for letter, trans in sites:
        array_outer += trans * outer
    array_hole = array_outer.enlarged(-ring, -ring)
    guard_ring.draw(cell, array_hole, width=pdk.dbu_to_um(ring), fill_implant=False)
    ties = db.Region()
    inner = set()
    for letter, trans in sites:
        ties += db.Region(trans * outer) - db.Region(trans * hole)
        for side in tie_sides(geometry, trans):
            if array_hole.contains(side.center()):
                inner.add((side.left, side.bottom, side.right, side.top))
    cell.shapes(pdk.layer(layout, "Metal1")).insert(ties.merged())
    for box in sorted(inner):
        contact_band(cell, db.Box(*box))
    return sites, array_outer, array_hole


# device geometry

def npn_geometry(device):
    """Pins and rings of one npn13G2 PCell variant, in its own frame (dbu).

    The kit's npn13G2 has its collector strip above the emitters and its base
    strip below, both on Metal1, and the emitters on a Metal2 plate.
    """
    layout = device.layout()

    def boxes(name, purpose="drawing"):
        return [shape.box for shape in device.each_shape(pdk.layer(layout, name, purpose)) if shape.is_box()]

    metal1_pins = boxes("Metal1", "pin")
    collector = [box for box in metal1_pins if box.center().y > 0]
    base = [box for box in metal1_pins if box.center().y < 0]
    plate = boxes("Metal2")
    emitters = boxes("EmWind")
    if len(collector) != 1 or len(base) != 1 or len(plate) != 1 or not emitters:
        raise RuntimeError("npn13G2 PCell pins are not as expected")
    emitter_strips = [box for box in boxes("Metal1") if any(box.contains(e.center()) for e in emitters)]
    space = pdk.um(pdk.rule("Mn.b"))
    if collector[0].bottom - plate[0].top < space or plate[0].bottom - base[0].top < space:
        raise RuntimeError("npn13G2 pins leave no Metal2 space for the stubs beside the emitter plate")

    activ = db.Region(device.begin_shapes_rec(pdk.layer(layout, "Activ"))).merged()
    ring = max(activ.each(), key=lambda polygon: polygon.area())
    if ring.holes() != 1:
        raise RuntimeError("npn13G2 substrate tie is not one ring")
    outer = ring.bbox()
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    width = outer.right - hole.right
    if {outer.top - hole.top, hole.left - outer.left, hole.bottom - outer.bottom} != {width}:
        raise RuntimeError("npn13G2 substrate tie has unequal sides")
    return {
        "collector": collector[0],
        "base": base[0],
        "plate": plate[0],
        "emitter_strips": emitter_strips,
        "outer": outer,
        "hole": hole,
        "ring": width,
    }


def mos_geometry(device):
    """Activ, gate, source and drain strips and layer extents of one MOS PCell variant (dbu)."""
    layout = device.layout()

    def region(name, purpose="drawing"):
        return db.Region(device.begin_shapes_rec(pdk.layer(layout, name, purpose))).merged()

    activ = region("Activ")
    gate = region("GatPoly")
    strips = sorted((polygon.bbox() for polygon in region("Metal1").each()), key=lambda box: box.left)
    if activ.count() != 1 or gate.count() != 1 or len(strips) != 2:
        raise RuntimeError("MOS PCell is not one gate between two strips")
    return {
        "activ": activ.bbox(),
        "gate": gate.bbox(),
        "source": strips[0],
        "drain": strips[1],
        "oxide": region("ThickGateOx").bbox(),
        "psd": region("pSD").bbox(),
    }


def rppd_geometry(device):
    """Body and the two Metal1 pads of one rppd PCell variant (dbu), pads lowest first."""
    layout = device.layout()
    body = db.Region(device.begin_shapes_rec(pdk.layer(layout, "PolyRes"))).bbox()
    pads = [shape.box for shape in device.each_shape(pdk.layer(layout, "Metal1", "pin")) if shape.is_box()]
    if len(pads) != 2 or body.empty():
        raise RuntimeError("rppd PCell pins are not as expected")
    return body, sorted(pads, key=lambda box: (box.bottom, box.left))


def cmim_geometry(device):
    """MIM, bottom plate and top plate boxes of one cmim PCell variant (dbu)."""
    layout = device.layout()

    def box(index, name):
        boxes = [shape.box for shape in device.each_shape(index) if shape.is_box()]
        if len(boxes) != 1:
            raise RuntimeError(f"cmim PCell has {len(boxes)} {name} boxes, not one")
        return boxes[0]

    return {
        "mim": box(layout.layer(*pdk.LAYERS["MIM"]), "MIM"),
        "plate": box(pdk.layer(layout, "Metal5"), "Metal5"),
        "top": box(pdk.layer(layout, "TopMetal1"), "TopMetal1"),
    }
