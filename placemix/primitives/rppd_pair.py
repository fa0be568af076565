import klayout.db as db

from placemix import pdk, templates
from placemix.primitives import guard_ring
from placemix.primitives.draw import label, rppd_geometry, via_row

PORTS = ["A1", "A2", "B1", "B2", "VSS"]
CONNECTIONS = ("series", "parallel")

# typical rppd resistance (257 l + 70) / w, l and w in um, contacts included
SHEET_OHM = 257.0
HEADS_OHM_UM = 70.0
KAPPA = 1.85
WIDTH_BIAS = 0.006

BEND_SPACE = 0.18
SEGMENT_GAP = 0.82
TRACK_SPACE = 0.21
RING_MARGIN = 0.55
METAL2_AREA = 0.144
LENGTH_GRID = 0.01
MINIMUM = 0.5


def effective_length(length, width, bends):
    """Electrical length of one segment, as the kit's rppd model counts its bends."""
    return (bends + 1) * length + bends * (2 / KAPPA * (width + WIDTH_BIAS) + BEND_SPACE)


def resistance(length, width, bends, segments, connection="series"):
    if connection == "parallel":
        return (SHEET_OHM * effective_length(length, width, bends) + HEADS_OHM_UM) / width / segments
    return segments * (SHEET_OHM * effective_length(length, width, bends) + HEADS_OHM_UM) / width


def segment_length(target, width, bends, segments, connection="series"):
    per_segment = target * width * segments if connection == "parallel" else target * width / segments
    electrical = (per_segment - HEADS_OHM_UM) / SHEET_OHM
    bend_part = effective_length(0.0, width, bends)
    length = (electrical - bend_part) / (bends + 1)
    return round(round(length / LENGTH_GRID) * LENGTH_GRID, 3)


def bent_length(length, width, bends, segments=1):
    """PCell l of each of segments bent rppd in series that the model counts as one straight rppd of length."""
    per_segment = (length - (segments - 1) * HEADS_OHM_UM / SHEET_OHM) / segments
    electrical = per_segment - effective_length(0.0, width, bends)
    return round(round(electrical / (bends + 1) / pdk.GRID) * pdk.GRID, 3)


def sized(part, bends, segments, connection="series"):
    width = part["w_um"]
    params = {
        "width": width,
        "length": segment_length(part["ohm_typ"], width, bends, segments, connection),
        "bends": bends,
        "segments": segments,
    }
    if connection != "series":
        params["connection"] = connection
    return params


def check(width, length, bends, segments, connection="series"):
    for name, value in (("width", width), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"the segment {name} must be a number of um, not {value!r}")
        if value < MINIMUM:
            raise ValueError(f"the segment {name} must be at least {MINIMUM} um, not {value} um")
        if abs(value / pdk.GRID - round(value / pdk.GRID)) > 1e-6:
            raise ValueError(f"the segment {name} {value} um is off the {pdk.GRID} um grid")
    if isinstance(bends, bool) or bends not in (0, 1):
        raise ValueError(f"a segment may have 0 or 1 bend, not {bends!r}")
    if connection not in CONNECTIONS:
        raise ValueError(f"connection must be series or parallel, not {connection!r}")
    fewest = 2 if connection == "series" else 1
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < fewest:
        raise ValueError(f"each resistor needs at least {fewest} {connection} segments, not {segments!r}")


class Row:
    """Slots of the segment row and the half turn that maps resistor A onto B."""

    def __init__(self, body, columns):
        self.body = body
        self.pitch = body.width() + pdk.um(SEGMENT_GAP)
        right = (columns - 1) * self.pitch + body.width()
        self.image = db.Trans(db.Trans.R180, right, body.top + body.bottom)

    def slot(self, column, turned=False):
        x = column * self.pitch
        if turned:
            return db.Trans(db.Trans.R180, x + self.body.right, self.body.top + self.body.bottom)
        return db.Trans(db.Trans.R0, x - self.body.left, 0)

    def edge(self, box):
        return "bottom" if box.center().y < self.body.center().y else "top"


def chain(row, pads, segments):
    """Pads of resistor A in series order, as (in, out) for each segment."""
    ends = []
    for index in range(segments):
        trans = row.slot(2 * index + 1)
        first, second = (trans * pad for pad in pads)
        if row.edge(first) == row.edge(second):
            ends.append(sorted((first, second), key=lambda box: box.left))
        elif index % 2 == 0:
            ends.append((first, second))
        else:
            ends.append((second, first))
    return ends


def parallel_ends(row, pads, segments):
    """Pads of resistor A as (A1 end, A2 end) for each segment."""
    ends = []
    for index in range(segments):
        trans = row.slot(2 * index + 1)
        first, second = (trans * pad for pad in pads)
        if row.edge(first) == row.edge(second):
            first, second = sorted((first, second), key=lambda box: box.left)
        ends.append((first, second))
    return ends


def overlaps(first, second, space):
    return first.left < second.right + space and second.left < first.right + space


def track_levels(row, links):
    """Track of each link of A: 0 on the pads, 1 one row further out.

    A link of A that runs beside a link of B on the same edge takes the
    outer row at the bottom and the pad row at the top. Its twin in B then
    takes the other row, so the two never share one.
    """
    space = pdk.um(TRACK_SPACE)
    levels = []
    for start, end in links:
        span = start + end
        edge = row.edge(span)
        twins = [row.image * (other[0] + other[1]) for other in links]
        clash = any(row.edge(twin) == edge and overlaps(span, twin, space) for twin in twins)
        levels.append(1 if clash and edge == "bottom" else 0)
    return levels


def level_box(row, pad, level, height):
    """Row of the given level beside the pad, outward from the body."""
    step = level * (height + pdk.um(TRACK_SPACE))
    if row.edge(pad) == "bottom":
        return db.Box(pad.left, pad.bottom - step, pad.right, pad.top - step)
    return db.Box(pad.left, pad.bottom + step, pad.right, pad.top + step)


def port_pad(row, box):
    """Port row lengthened outward until it holds the Metal2 minimum area."""
    step = pdk.um(pdk.GRID)
    area = pdk.um(METAL2_AREA) * pdk.um(1.0)
    height = max(box.height(), -(-area // (box.width() * step)) * step)
    if row.edge(box) == "bottom":
        return db.Box(box.left, box.top - height, box.right, box.top)
    return db.Box(box.left, box.bottom, box.right, box.bottom + height)


def series_wiring(row, pads, segments, height, metal1, metal2, vias):
    ends = chain(row, pads, segments)
    links = [(ends[index][1], ends[index + 1][0]) for index in range(segments - 1)]
    levels = track_levels(row, links)
    port_level = max(levels) + 1

    # series links
    for (start, end), level in zip(links, levels):
        rows = [level_box(row, pad, level, height) for pad in (start, end)]
        metal2.insert(rows[0] + rows[1])
        for pad, box in zip((start, end), rows):
            metal1.insert(pad + box)
            vias.append(box)

    # port stubs
    ports = {}
    for port, pad in (("1", ends[0][0]), ("2", ends[-1][1])):
        box = level_box(row, pad, port_level, height)
        metal1.insert(pad + box)
        metal2.insert(port_pad(row, box))
        vias.append(box)
        ports[port] = port_pad(row, box)
    return ports


def parallel_wiring(row, pads, segments, height, metal1, metal2, vias):
    """One Metal2 bus for each end of A, the A1 bus on the pads and the A2 bus one row out.

    B is the half turn of A, so on every edge the bus of one resistor lies on
    the pads and the bus of the other one row further out, and never both on one row.
    """
    ends = parallel_ends(row, pads, segments)
    ports = {}
    for port, level, heads in (("1", 0, [end[0] for end in ends]), ("2", 1, [end[1] for end in ends])):
        boxes = [level_box(row, pad, level, height) for pad in heads]
        for pad, box in zip(heads, boxes):
            metal1.insert(pad + box)
            vias.append(box)
        bus = port_pad(row, boxes[0] + boxes[-1])
        metal2.insert(bus)
        ports[port] = bus
    return ports


def build(layout, name, width, length, bends, segments, connection="series"):
    check(width, length, bends, segments, connection)
    cell = layout.create_cell(name)
    device = pdk.pcell(layout, "rppd", w=width * 1e-6, l=length * 1e-6, b=bends, ps=BEND_SPACE * 1e-6)
    body, pads = rppd_geometry(device)
    row = Row(body, 2 * segments + 2)
    height = pads[0].height()

    # resistor A in the odd columns, B is its half turn
    for index in range(segments):
        trans = row.slot(2 * index + 1)
        for placed in (trans, row.image * trans):
            cell.insert(db.CellInstArray(device.cell_index(), placed))
    dummy = row.slot(0, turned=True)
    for placed in (dummy, row.image * dummy):
        cell.insert(db.CellInstArray(device.cell_index(), placed))

    metal1 = db.Region()
    metal2 = db.Region()
    vias = []
    wiring = series_wiring if connection == "series" else parallel_wiring
    ports = wiring(row, pads, segments, height, metal1, metal2, vias)

    for region in (metal1, metal2):
        region.insert(region.transformed(row.image))
    vias += [row.image * box for box in vias]
    cell.shapes(pdk.layer(layout, "Metal1")).insert(metal1.merged())
    cell.shapes(pdk.layer(layout, "Metal2")).insert(metal2.merged())
    endcap = pdk.um(pdk.via_endcap("Via1"))
    for box in vias:
        via_row(cell, "Via1", box.enlarged(-endcap, 0))

    # guard ring
    content = cell.bbox() + metal1.bbox() + metal2.bbox()
    hole = content.enlarged(pdk.um(RING_MARGIN), pdk.um(RING_MARGIN))
    outer = guard_ring.draw(cell, hole, fill_implant=False)

    # dummies tied to the ring
    ties = {}
    for placed in (dummy, row.image * dummy):
        for pad in (placed * box for box in pads):
            wall = hole.bottom if row.edge(pad) == "bottom" else hole.top
            key = (placed.disp.x, wall)
            ties[key] = ties.get(key, db.Box()) + pad + db.Box(pad.left, wall, pad.right, wall)
    for box in ties.values():
        cell.shapes(pdk.layer(layout, "Metal1")).insert(box)

    # labels
    for port, box in ports.items():
        label(cell, "Metal2", "A" + port, box)
        label(cell, "Metal2", "B" + ("2" if port == "1" else "1"), row.image * box)
    ring = (outer.width() - hole.width()) // 2
    label(cell, "Metal1", "VSS", db.Box(outer.left, hole.bottom, hole.left, hole.bottom + ring))
    return cell


def schematic(name, width, length, bends, segments, connection="series"):
    check(width, length, bends, segments, connection)
    return templates.render("rppd_pair", cell=name, width=width, length=length, bends=bends,
                            space=BEND_SPACE, segments=segments, connection=connection)
