import klayout.db as db

from placemix import cells, pdk
from placemix.primitives import diff_route
from placemix.primitives.draw import label, pin, place, via_row

NAME = "lo_buffer"
PORTS = ["VCC", "VSS", "LOP", "LON", "QBP", "QBN", "TAIL", "VLB"]

# floorplan, um
GAP = 1.0
ROUTE_TAIL = 2.0
FRAME = 1.0
FRAME_GAP = 0.6

# wiring, um
LINE = 0.5
STRAP_OFFSET = 1.0
SUPPLY = 0.6
RAIL_GAP = 0.6
JOG = 0.9
JOG_SPACE = 0.3


def middle(cell, first, second):
    a, b = pin(cell, first)[1].center(), pin(cell, second)[1].center()
    return db.Point((a.x + b.x) // 2, (a.y + b.y) // 2)


def beside(cell, rotation, reference, left):
    """Turn cell, put reference on the axis and the left edge of its box at left."""
    turned = db.Trans(rotation, 0, 0)
    point = turned * reference
    trans = db.Trans(rotation, -point.x, -pdk.snap(point.y))
    box = trans * cell.bbox()
    return db.Trans(pdk.snap(left - box.left), 0) * trans


def cut(cell, name, box):
    """Vias of one level over box, held inside by the endcap on every side."""
    endcap = pdk.um(pdk.via_endcap(name))
    inner = box.enlarged(-endcap, -endcap)
    if min(inner.width(), inner.height()) < pdk.um(pdk.via_size(name)):
        raise ValueError(f"{name} does not fit in {box.to_dtype(pdk.DBU)}")
    via_row(cell, name, inner, horizontal=inner.width() >= inner.height())


def width_band(box, width, vertical=True):
    """Box of the given width centred on box, across its short side."""
    half = pdk.um(width) // 2
    if vertical:
        x = pdk.snap(box.center().x)
        return db.Box(x - half, box.bottom, x + half, box.top)
    y = pdk.snap(box.center().y)
    return db.Box(box.left, y - half, box.right, y + half)


def build(layout, record):
    parts = cells.lo_buffer_cells(record)
    children = cells.build_parts(layout, {name: entry for name, entry in parts.items() if entry[0] != "diff_route"})
    term, pair = children["rppd_pair_lo_term"], children["npn_pair_lo"]
    load, coupling = children["rppd_pair_lo_load"], children["cmim_array_lo_coupling"]
    top = layout.create_cell(NAME)

    # floorplan on the axis y = 0, left to right
    rt = place(top, term, beside(term, db.Trans.R90, middle(term, "A1", "B2"), 0))
    ql = place(top, pair, beside(pair, db.Trans.R270, middle(pair, "TAIL", "TAIL"), rt.bbox().right + pdk.um(GAP)))
    rl = place(top, load, beside(load, db.Trans.R270, middle(load, "A1", "B2"), ql.bbox().right + pdk.um(GAP)))
    route_start = pdk.snap(rl.bbox().right + pdk.um(GAP))
    cc = place(top, coupling, beside(coupling, db.Trans.R0, middle(coupling, "MINUSA", "MINUSB"),
                                     route_start + pdk.um(GAP)))
    route_end = pdk.snap(cc.bbox().right + pdk.um(ROUTE_TAIL))

    params = parts["diff_route_lo"][1]
    length = pdk.dbu_to_um(route_end - route_start)
    route_cell = diff_route.build(layout, "diff_route_lo", path=[(0, 0), (round(length, 3), 0)], **params)
    route = place(top, route_cell, db.Trans(route_start, 0))

    groups = db.Box()
    for placed in (rt, ql, rl, cc):
        groups += placed.bbox()
    gap = pdk.um(FRAME_GAP) + pdk.um(FRAME)
    frame = db.Box(groups.left - gap, groups.bottom - gap, route_end, groups.top + gap)

    shapes = {name: db.Region() for name in ("Metal1", "Metal3", "Metal4")}
    line = pdk.um(LINE)
    supply = pdk.um(SUPPLY)

    # input straps from the left edge to the bases, one via stack onto each termination
    for net, bus, sign in (("LOP", rt.box("A1"), -1), ("LON", rt.box("B1"), 1)):
        y = sign * pdk.um(STRAP_OFFSET)
        track = ql.box(net)
        strap = db.Box(frame.left, y - line // 2, track.right, y + line // 2)
        shapes["Metal4"].insert(strap)
        cut(top, "Via3", track & strap)
        pad = db.Box(bus.left, strap.bottom, bus.right, strap.top)
        shapes["Metal3"].insert(pad)
        cut(top, "Via2", pad)
        cut(top, "Via3", pad)
        label(top, "Metal4", net, db.Box(frame.left, strap.bottom, frame.left + line, strap.top))

    # termination centre up to the top edge
    first, second = rt.box("A2"), rt.box("B2")
    riser = db.Box(min(first.left, second.left), max(first.bottom, second.bottom),
                   max(first.right, second.right), frame.top)
    shapes["Metal3"].insert(riser)
    for bus in (first, second):
        cut(top, "Via2", bus & riser)
    label(top, "Metal3", "VLB", db.Box(riser.left, frame.top - riser.width(), riser.right, frame.top))

    # tail down to the bottom edge
    emitter = ql.box("TAIL")
    tail = db.Box(emitter.left, frame.bottom, emitter.right, emitter.center().y)
    shapes["Metal3"].insert(tail)
    label(top, "Metal3", "TAIL", db.Box(tail.left, frame.bottom, tail.right, frame.bottom + tail.width()))

    # buffer outputs on Metal4 from the collectors over the loads to the top plates
    start = min(ql.box("BN").left, ql.box("BP").left)
    for net, plate, resistor in (("BP", "PLUSA", "A2"), ("BN", "PLUSB", "B1")):
        target = cc.box(plate)
        output = db.Box(start, target.bottom, target.right, target.top)
        shapes["Metal4"].insert(output)
        cut(top, "Via3", target)
        cut(top, "Via3", ql.box(net) & output)
        end = rl.box(resistor)
        shapes["Metal3"].insert(end)
        shapes["Metal4"].insert(end)
        cut(top, "Via2", end)
        cut(top, "Via3", end)

    # supply: the upper end of the loads rises to a rail, the lower end leaves to the right
    # Keep the riser off the pair's collector tracks. Beside the BP track it coupled 1.3 fF to BP alone.
    upper, lower = rl.box("A1"), rl.box("B2")
    rail = rl.bbox().top + pdk.um(RAIL_GAP)
    riser_x = pdk.snap((rl.bbox().right + route_start) // 2)
    feed = width_band(db.Box(upper.left, upper.bottom, upper.right, rail + supply), SUPPLY)
    outlet = width_band(db.Box(lower.left, lower.bottom, riser_x, lower.top), SUPPLY, vertical=False)
    vcc = db.Box(riser_x - supply // 2, outlet.bottom, riser_x + supply // 2, frame.top)
    for box in (feed, lower, outlet, vcc, db.Box(feed.left, rail, vcc.right, rail + supply)):
        shapes["Metal3"].insert(box)
    for end in (upper, lower):
        cut(top, "Via2", end)
    label(top, "Metal3", "VCC", db.Box(vcc.left, frame.top - vcc.width(), vcc.right, frame.top))

    # bottom plates over the ring to the route conductors
    # The array labels its ports at the left end only, so the outputs leave on the left and the
    # route brings them back to the right edge through the array's channel, under its tracks.
    for net, side, plate, minus in (("QBP", "N", "PLUSA", "MINUSA"), ("QBN", "P", "PLUSB", "MINUSB")):
        ends = sorted((box for metal, box in route.pins[side]), key=lambda box: box.left)
        track = cc.box(minus)
        right = cc.box(plate).left - pdk.um(JOG_SPACE)
        left = right - pdk.um(JOG)
        jog = db.Box(left, min(track.bottom, ends[0].bottom), right, max(track.top, ends[0].top))
        shapes["Metal3"].insert(jog)
        shapes["Metal3"].insert(db.Box(left, track.bottom, track.right, track.top))
        cut(top, "Via2", db.Box(left, ends[0].bottom, right, ends[0].top))
        label(top, "Metal2", net, ends[-1])

    # VSS frame, every ring tied to it
    inner = frame.enlarged(-pdk.um(FRAME), -pdk.um(FRAME))
    shapes["Metal1"].insert(db.Region(frame) - db.Region(inner))
    for placed in (rt, ql, rl, cc):
        tie = placed.box("VSS", "Metal1")
        if tie.center().y > 0:
            shapes["Metal1"].insert(db.Box(tie.left, tie.bottom, tie.right, frame.top))
        else:
            shapes["Metal1"].insert(db.Box(tie.left, frame.bottom, tie.right, tie.top))
    label(top, "Metal1", "VSS", db.Box(frame.left, frame.bottom, frame.left + pdk.um(FRAME), frame.bottom + pdk.um(FRAME)))

    for name, region in shapes.items():
        top.shapes(pdk.layer(layout, name)).insert(region.merged())
    return top
