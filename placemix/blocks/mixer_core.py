import klayout.db as db

from placemix import cells, pdk
from placemix.pdk import um
from placemix.primitives import rppd_pair
from placemix.primitives.draw import label, pin, place, rppd_geometry, via_array, via_row
from placemix.primitives.draw import via_stack as stack

NAME = "mixer_core"
PORTS = ["VCC", "VSS", "RFIN", "LOP", "LON", "IFP", "IFN", "IBIAS", "VBQ"]

# placement, um
GAP = 1.0
SIDE_GAP = 3.5
FEED_CLEAR = 4.5

# signal wiring, um
RF_WIDTH = 0.8
LO_WIDTH = 0.8
LO_PITCH = 1.3
IF_WIDTH = 0.8
BRANCH_WIDTH = 1.5
PORT_WIDTH = 1.5
C3_DROP = 1.5
C3_OFFSET = 14.0
BIAS_WIDTH = 0.6
LANDING = 0.8
DETOUR = 0.8

# input stage and bias loop, um
LANDING_GAP = 2.0
WIDE_SPACE = 0.25
PLANE = 9.8

# supplies, um
RAIL = 4.0
RAIL_GAP = 1.5
FRAME = 0.6
FRAME_GAP = 0.65
SPINE = 3.0


def shapes(cell, metal):
    return cell.shapes(pdk.layer(cell.layout(), metal))


def wire(cell, metal, points, width):
    """Manhattan path of the given width through points (dbu); returns its length.

    Corners are filled, and the path stops exactly at its first and last point.
    """
    half = width // 2
    length = 0
    points = [db.Point(pdk.snap(point.x), pdk.snap(point.y)) for point in points]
    legs = list(zip(points, points[1:]))
    for index, (start, end) in enumerate(legs):
        box = db.Box(start, end)
        before = half if index > 0 else 0
        after = half if index < len(legs) - 1 else 0
        if start.x == end.x:
            low, high = (before, after) if start.y < end.y else (after, before)
            box = db.Box(box.left - half, box.bottom - low, box.right + half, box.top + high)
        else:
            low, high = (before, after) if start.x < end.x else (after, before)
            box = db.Box(box.left - low, box.bottom - half, box.right + high, box.top + half)
        shapes(cell, metal).insert(box)
        length += start.distance(end)
    return length


def square(x, y, size=LANDING):
    half = um(size) // 2
    x, y = pdk.snap(x), pdk.snap(y)
    return db.Box(x - half, y - half, x + half, y + half)


def across(box, x, width):
    """The part of a horizontal bar or track under a vertical wire of that width (dbu) at x."""
    half = width // 2
    return db.Box(x - half, box.bottom, x + half, box.top)


def moved(child, trans=db.Trans(), **where):
    """trans, shifted so that the child's box lands where asked (left, right, centre_x, bottom, top)."""
    box = trans * child.bbox()
    dx = dy = 0
    if "left" in where:
        dx = where["left"] - box.left
    if "right" in where:
        dx = where["right"] - box.right
    if "centre_x" in where:
        dx = where["centre_x"] - box.center().x
    if "bottom" in where:
        dy = where["bottom"] - box.bottom
    if "top" in where:
        dy = where["top"] - box.top
    return db.Trans(dx, dy) * trans


def local(child, name):
    return pin(child, name)[1]


def build(layout, record):
    cell = layout.create_cell(NAME)
    sub = cells.build_parts(layout, cells.mixer_core_cells(record))
    gap = um(GAP)
    placed = {}

    # centre column
    placed["upper"] = upper = place(cell, sub["npn_pair_input"])
    axis = upper.box("RFP").center().x
    child = sub["rppd_single_emitter"]
    room = um(LANDING_GAP)
    placed["re1"] = re1 = place(cell, child, moved(child, centre_x=axis, top=upper.bbox().bottom - room))
    child = sub["npn_pair_mirror"]
    placed["lower"] = lower = place(cell, child, moved(child, left=upper.bbox().left, top=re1.bbox().bottom - room))
    child = sub["rppd_pair_emitter"]
    turned = db.Trans(db.Trans.R180, 0, 0)
    placed["emitters"] = place(cell, child, moved(child, turned, centre_x=axis, top=lower.bbox().bottom - room))

    # bias stack beside the input row
    child = sub["npn_pair_bias"]
    trans = moved(child, left=upper.bbox().right + um(SIDE_GAP), bottom=upper.bbox().bottom)
    placed["bias"] = bias = place(cell, child, trans)
    child = sub["rppd_pair_bias_emitter"]
    offset = (local(child, "A1").center().x + local(child, "B1").center().x) // 2
    shift = db.Trans(bias.box("EB1").center().x - offset, 0)
    placed["bias_resistors"] = place(cell, child, moved(child, shift, bottom=bias.bbox().top + gap))

    # quad base feed
    child = sub["rppd_pair_bias"]
    trans = moved(child, right=axis - um(FEED_CLEAR), bottom=upper.bbox().top + gap)
    placed["feed"] = feed = place(cell, child, trans)
    middle = (feed.box("A2").center().y + feed.box("B1").center().y) // 2
    lo_y = {"LOP": middle - um(LO_PITCH) // 2, "LON": middle + um(LO_PITCH) // 2}

    # quad on the axis
    child = sub["hbt_quad"]
    pins_x = (local(child, "RFP").center().x + local(child, "RFN").center().x) // 2
    lift = max(lo_y["LON"] + um(LO_WIDTH) // 2 + gap - local(child, "LOP").bottom,
               feed.bbox().top + gap - local(child, "VSS").bottom)
    placed["quad"] = quad = place(cell, child, db.Trans(axis - pins_x, lift))

    # loads beside the quad
    child = sub["rppd_pair_load"]
    centre = (quad.box("IFP").center().y + quad.box("IFN").center().y) // 2
    own = (local(child, "A2").center().y + local(child, "B1").center().y) // 2
    placed["loads"] = place(cell, child, moved(child, db.Trans(0, centre - own), left=quad.bbox().right + gap))

    right = max(placed[name].bbox().right for name in ("bias", "bias_resistors", "loads", "upper")) + gap
    left = upper.bbox().left - um(FRAME_GAP) - um(FRAME) - gap

    ports = {}
    ports.update(draw_input_stage(cell, placed, axis))
    ports.update(draw_bias(cell, placed, right))
    ports.update(draw_rf_and_lo(cell, placed, lo_y, left))
    ports.update(draw_if(cell, placed, right))
    ports.update(draw_supplies(cell, placed, left, right))
    for name in PORTS:
        metal, box = ports[name]
        label(cell, metal, name, box)
    return cell


def resistor_pads(placed):
    """Metal1 pads of every rppd in a placed resistor cell, in the core frame, as (pad, outward step)."""
    found = []
    for instance in placed.cell.each_inst():
        body, pads = rppd_geometry(instance.cell)
        trans = placed.trans * instance.trans
        centre = (trans * body).center().y
        step = pads[0].height() + um(rppd_pair.TRACK_SPACE)
        found += [(pad, step if pad.center().y > centre else -step) for pad in (trans * box for box in pads)]
    return found


def pads_under(pads, bar):
    """Pads that a bus joins: a bus runs from the outer edge of its first pad to that of its last."""
    near = um(1.0)
    return [(pad, step) for pad, step in pads
            if abs(pad.center().y - bar.center().y) < near and (pad.left == bar.left or pad.right == bar.right)]


def via1_row(cell, pad, level):
    """One more row of Via1 over a pad's column, the given number of bus levels out from the pad."""
    box, step = pad
    row = box.moved(0, level * step)
    endcap = um(pdk.via_endcap("Via1"))
    via_row(cell, "Via1", row.enlarged(-endcap, 0))
    shapes(cell, "Metal1").insert(box + row)


def plates_of(placed, net):
    """Where an emitter net of a placed npn pair covers its own plates beside its pin track, as boxes."""
    layout = placed.cell.layout()
    track = db.Region(local(placed.cell, net))
    metal3 = db.Region(placed.cell.shapes(pdk.layer(layout, "Metal3"))).merged()
    return [placed.trans * polygon.bbox() for polygon in (metal3.interacting(track) - track).each()]


def emitter_straps(cell, placed, net, cover=None):
    """Metal4 over an emitter net's track and plates, and Metal5 over cover when given, with via arrays.

    Arrays on a plate stop short of the track, so that they keep clear of the track's own.
    """
    track = placed.box(net)
    seam = um(pdk.via_array_space("Via3")) + um(pdk.via_size("Via3"))
    boxes = [(track, track)]
    for plate in plates_of(placed, net):
        if plate.top <= track.bottom:
            boxes.append((plate, db.Box(plate.left, plate.bottom, plate.right, plate.top - seam)))
        else:
            boxes.append((plate, db.Box(plate.left, plate.bottom + seam, plate.right, plate.top)))
    for box, cuts in boxes:
        shapes(cell, "Metal4").insert(box)
        via_array(cell, "Via3", cuts)
        if cover:
            via_array(cell, "Via4", cuts)
    if cover:
        shapes(cell, "Metal5").insert(cover)


def draw_input_stage(cell, placed, axis):
    upper, re1, lower, emitters = (placed[name] for name in ("upper", "re1", "lower", "emitters"))
    space = um(WIDE_SPACE)

    # E1 straps and drop onto RE1
    track = upper.box("E1")
    emitter_straps(cell, upper, "E1", track + upper.box("C3"))
    bar = re1.box("A2")
    landing = db.Box(bar.left, bar.bottom, bar.right, upper.box("IBIAS").bottom - space)
    stack(cell, landing, "Metal2", "Metal5")
    drop = db.Box(bar.left, landing.top, bar.right, track.bottom)
    stack(cell, drop, "Metal4", "Metal5")

    # RFIN junction under RE1
    bar = re1.box("A1")
    landing = db.Box(bar.left, lower.bbox().top + space, bar.right, bar.top)
    stack(cell, landing, "Metal2", "Metal5")
    collector = lower.box("RFIN")
    junction = db.Box(bar.left, collector.bottom, bar.right, landing.bottom)
    for metal in ("Metal4", "Metal5"):
        shapes(cell, metal).insert(junction)
    via_array(cell, "Via3", db.Box(bar.left, collector.bottom, bar.right, collector.top))

    # C3 between the rows
    top, bottom = upper.box("C3"), lower.box("C3")
    for side in (-1, 1):
        x = axis + side * um(C3_OFFSET)
        stack(cell, across(top, x, um(C3_DROP)), "Metal3", "Metal4")
        stack(cell, across(bottom, x, um(C3_DROP)), "Metal3", "Metal4")
        wire(cell, "Metal4", [db.Point(x, bottom.center().y), db.Point(x, top.center().y)], um(C3_DROP))

    # E2 and E3 onto RE2 and RE3, E2 on Metal5 over E3
    # The two buses lie 0.21 um apart, under the wide-metal space, so wide metal of either net
    # keeps off the stretch where the other bus runs beside its own. Above the buses E3 takes
    # the half over its outer end and E2 the other.
    inner, outer = emitters.box("A1"), emitters.box("B1")
    pads = resistor_pads(emitters)
    ceiling = lower.bbox().bottom - space
    split = pdk.snap((inner.left + outer.right) // 2)

    track = lower.box("E3")
    emitter_straps(cell, lower, "E3")
    side = db.Box(outer.left, inner.bottom, inner.left - space, ceiling)
    stack(cell, side, "Metal2", "Metal3")
    body = db.Box(outer.left, inner.top + space, split, ceiling)
    stack(cell, body, "Metal3", "Metal4")
    via_array(cell, "Via2", db.Box(inner.left, outer.bottom, split - space, outer.top), spread=True)
    shapes(cell, "Metal4").insert(db.Box(outer.left, ceiling, split, track.bottom))
    for pad in pads_under(pads, outer):
        if pad[0].right <= side.right:
            via1_row(cell, pad, 0)

    track = lower.box("E2")
    emitter_straps(cell, lower, "E2", track + lower.box("E3"))
    side = db.Box(outer.right + space, inner.bottom, inner.right, ceiling)
    shapes(cell, "Metal2").insert(side)
    body = db.Box(split + space, inner.bottom, inner.right, ceiling)
    stack(cell, body, "Metal3", "Metal5")
    shapes(cell, "Metal3").insert(inner)
    via_array(cell, "Via2", db.Box(inner.left, inner.bottom, outer.right, inner.top), spread=True)
    via_array(cell, "Via2", db.Box(side.left, outer.top + space, side.right, ceiling))
    # under 10 um wide, so that the neighbours need only the wide-metal space (Mn.f)
    drop = db.Box(max(outer.left, inner.right - um(PLANE)), inner.bottom, inner.right, track.bottom)
    shapes(cell, "Metal5").insert(drop)
    for pad in pads_under(pads, inner):
        if pad[0].left >= side.left:
            via1_row(cell, pad, 1)

    # The input route reaches RFIN from above at the junction, so none of it lies in series with RE1.
    return {"RFIN": ("Metal5", junction)}


def draw_bias(cell, placed, right):
    upper, bias, resistors = placed["upper"], placed["bias"], placed["bias_resistors"]
    width = um(BIAS_WIDTH)
    landing = um(LANDING)

    # IBIAS round the row end
    start, end = upper.box("IBIAS"), bias.box("IBIAS")
    first = db.Point(start.right - landing, start.center().y)
    last = db.Point(end.left + landing, end.center().y)
    x = (upper.bbox().right + bias.bbox().left) // 2 + um(FRAME)
    stack(cell, square(first.x, first.y), "Metal3", "Metal4")
    stack(cell, square(last.x, last.y), "Metal3", "Metal4")
    wire(cell, "Metal4", [first, db.Point(x, first.y), db.Point(x, last.y), last], width)
    y = bias.bbox().bottom - um(GAP) - um(PORT_WIDTH) // 2
    wire(cell, "Metal4", [db.Point(x, first.y), db.Point(x, y), db.Point(right, y)], width)
    port = db.Box(right - um(PORT_WIDTH), y - width // 2, right, y + width // 2)

    # EB1 and EB2 up to RB1 and RB2
    space = um(WIDE_SPACE)
    pads = resistor_pads(resistors)
    inner, outer = resistors.box("A1"), resistors.box("B1")
    floor = bias.bbox().top + space
    corner = db.Point(resistors.bbox().left - um(DETOUR), bias.box("NB").center().y)

    track = bias.box("EB1")
    stack(cell, track, "Metal3", "Metal4")
    landing = db.Box(corner.x + um(LANDING) // 2 + space, floor, outer.left - space, inner.top)
    stack(cell, landing, "Metal2", "Metal4")
    shapes(cell, "Metal4").insert(db.Box(landing.left, track.top, landing.right, floor))
    for pad in pads_under(pads, inner):
        via1_row(cell, pad, 1)

    track = bias.box("EB2")
    stack(cell, track, "Metal3", "Metal5")
    landing = db.Box(outer.left, floor, track.right, inner.top)
    stack(cell, landing, "Metal2", "Metal5")
    shapes(cell, "Metal5").insert(db.Box(landing.left, track.top, landing.right, floor))
    for pad in pads_under(pads, outer):
        via1_row(cell, pad, 0)

    # NB back to QB2
    bar = resistors.box("A2")
    stack(cell, bar, "Metal2", "Metal4")
    top = resistors.bbox().top + um(DETOUR)
    stack(cell, square(corner.x, corner.y), "Metal3", "Metal4")
    wire(cell, "Metal4", [bar.center(), db.Point(bar.center().x, top), db.Point(corner.x, top), corner], width)
    return {"IBIAS": ("Metal4", port)}


def draw_rf_and_lo(cell, placed, lo_y, left):
    upper, quad, feed = placed["upper"], placed["quad"], placed["feed"]

    # RFN runs on past its own track to the end of RFP, so the two lines mirror each other
    bottom = upper.box("RFP").bottom
    for net in ("RFP", "RFN"):
        start = quad.box(net)
        x = start.center().x
        wire(cell, "Metal4", [db.Point(x, start.center().y), db.Point(x, bottom)], um(RF_WIDTH))
        stack(cell, across(upper.box(net), x, um(RF_WIDTH)), "Metal3", "Metal4")

    # LOP turns west one pitch lower than LON, which makes up for the longer LON run
    width = um(LO_WIDTH)
    ports = {}
    for net, bar in (("LOP", "A2"), ("LON", "B1")):
        start = quad.box(net)
        x, y = start.center().x, lo_y[net]
        wire(cell, "Metal4", [db.Point(x, start.center().y), db.Point(x, y)], width)
        stack(cell, square(x, y), "Metal3", "Metal4")
        wire(cell, "Metal3", [db.Point(x, y), db.Point(left, y)], width)
        end = feed.box(bar)
        stack(cell, end, "Metal2", "Metal3")
        wire(cell, "Metal3", [db.Point(end.center().x, y), end.center()], width)
        ports[net] = ("Metal3", db.Box(left, y - width // 2, left + um(PORT_WIDTH), y + width // 2))

    # VBQ round the feed pair
    width = um(BIAS_WIDTH)
    low, high = feed.box("A1"), feed.box("B2")
    for bar in (low, high):
        stack(cell, bar, "Metal2", "Metal4")
    top = feed.bbox().top + um(DETOUR) // 2
    x = feed.bbox().left - um(DETOUR)
    wire(cell, "Metal4", [high.center(), db.Point(high.center().x, top), db.Point(x, top),
                          db.Point(x, low.center().y), low.center()], width)
    y = low.center().y
    wire(cell, "Metal4", [db.Point(x, y), db.Point(left, y)], width)
    ports["VBQ"] = ("Metal4", db.Box(left, y - width // 2, left + um(PORT_WIDTH), y + width // 2))
    return ports


def draw_if(cell, placed, right):
    quad, loads = placed["quad"], placed["loads"]
    width = um(IF_WIDTH)
    x = quad.bbox().right + um(GAP) // 2
    ports = {}
    for net, bar in (("IFP", "A2"), ("IFN", "B1")):
        start = quad.box(net)
        y = start.center().y
        wire(cell, "Metal3", [db.Point(start.center().x, y), db.Point(x, y)], width)
        stack(cell, square(x, y), "Metal3", "Metal4")
        wire(cell, "Metal4", [db.Point(x, y), db.Point(right, y)], width)
        end = loads.box(bar)
        stack(cell, end, "Metal2", "Metal4")
        wire(cell, "Metal4", [db.Point(end.center().x, y), end.center()], um(BRANCH_WIDTH))
        ports[net] = ("Metal4", db.Box(right - um(PORT_WIDTH), y - width // 2, right, y + width // 2))
    return ports


def draw_supplies(cell, placed, left, right):
    upper, lower, emitters, loads = (placed[name] for name in ("upper", "lower", "emitters", "loads"))
    resistors = placed["bias_resistors"]
    frame = um(FRAME)

    # VSS rail over RE2 and RE3
    space = um(WIDE_SPACE)
    outer, inner = emitters.box("A2"), emitters.box("B2")
    bars = outer + inner
    vss = db.Box(left, bars.top - um(RAIL), right, bars.top)
    shapes(cell, "Metal5").insert(vss)
    pads = resistor_pads(emitters)
    step = abs(pads[0][1])
    stack(cell, db.Box(bars.left, vss.bottom, bars.right, bars.top + step), "Metal2", "Metal5")
    for pad in pads_under(pads, outer):
        for level in (-1, 0):
            via1_row(cell, pad, level)
    for pad in pads_under(pads, inner):
        for level in (-1, 1):
            via1_row(cell, pad, level)
    ceiling = lower.bbox().bottom - space
    shapes(cell, "Metal5").insert(db.Box(left, vss.top, emitters.box("B1").left - space, ceiling))
    shapes(cell, "Metal5").insert(db.Box(emitters.box("A1").right + space, vss.top, right, ceiling))

    # RB2 down the east edge to the rail
    bar = resistors.box("B2")
    landing = db.Box(bar.left, bar.bottom, resistors.bbox().right, resistors.bbox().top)
    stack(cell, landing, "Metal2", "Metal5")
    for pad in pads_under(resistor_pads(resistors), bar):
        via1_row(cell, pad, 1)
    shapes(cell, "Metal5").insert(db.Box(landing.left, landing.bottom, right, landing.top))
    shapes(cell, "Metal5").insert(db.Box(right - um(SPINE), vss.bottom, right, landing.top))

    # VCC rail and load feeds
    top = max(placed[name].bbox().top for name in placed) + um(RAIL_GAP) + frame
    vcc = db.Box(left, top, right, top + um(RAIL))
    shapes(cell, "Metal5").insert(vcc)
    for name in ("A1", "B2"):
        bar = loads.box(name)
        stack(cell, bar, "Metal2", "Metal5")
        shapes(cell, "Metal5").insert(db.Box(bar.left, bar.bottom, bar.right, vcc.top))

    # Metal1 frame joining the rings
    west_x = upper.bbox().left - um(FRAME_GAP)
    west = db.Box(west_x - frame, vss.center().y, west_x, top - frame)
    east_x = upper.bbox().right + um(FRAME_GAP)
    east = db.Box(east_x, vss.center().y, east_x + frame, resistors.box("VSS").top)
    ceiling = db.Box(west.left, top - um(RAIL_GAP), loads.box("VSS").right, top - um(RAIL_GAP) + frame)
    for box in (west, east, ceiling):
        shapes(cell, "Metal1").insert(box)
    for box in (west, east):
        foot = db.Box(box.left, vss.center().y - frame, box.right, vss.center().y + frame)
        stack(cell, foot, "Metal1", "Metal5")

    for name in ("upper", "lower", "re1", "feed", "quad"):
        ring = placed[name].box("VSS")
        shapes(cell, "Metal1").insert(db.Box(west.left, ring.bottom, ring.right, ring.top))
    for name in ("bias", "bias_resistors"):
        ring = placed[name].box("VSS")
        shapes(cell, "Metal1").insert(db.Box(east.left, ring.bottom, ring.right, ring.top))
    ring = loads.box("VSS")
    shapes(cell, "Metal1").insert(db.Box(ring.left, ring.bottom, ring.right, ceiling.top))

    # emitter pair ring
    ring = emitters.box("VSS")
    stack(cell, ring, "Metal1", "Metal5")
    shapes(cell, "Metal5").insert(db.Box(ring.left, vss.bottom, ring.right, ring.top))
    return {"VCC": ("Metal5", vcc), "VSS": ("Metal5", vss)}
