import klayout.db as db

from placemix import pdk
from placemix.pdk import um
from placemix.blocks import bias_dac, lo_buffer, mixer_core
from placemix.primitives.draw import label, place, via_array, via_stack

NAME = "micromixer"
PORTS = ["VCC", "VSS", "RFIN", "LOP", "LON", "IFP", "IFN", "EN1", "EN2"]

# kit layers that pdk.LAYERS leaves out
TOP_VIA2 = (133, 0)
TOP_METAL2 = (134, 0)

# top via rules, um: size, space, enclosure below, enclosure above
TOP_VIAS = {
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}

# floorplan, um
EDGE = 1.0
GAP = 2.0
CHANNEL_SPACE = 0.6
CHANNEL_CLEAR = 1.2

# left channel, outermost first: the net and its vertical's width, um
VERTICALS = [("VSS", 2.0), ("VLB", 0.6), ("VCC", 2.0), ("TAIL", 1.0), ("IBIAS", 0.6), ("VBQ", 0.6)]
# tracks over the DAC, lowest first
TRACKS = [("VBQ", 0.6), ("IBIAS", 0.6), ("TAIL", 1.0)]
ENABLES = ("EN1", "EN2")

# wiring, um
BRANCH = 0.6
TAIL_BRANCH = 2.0
EXTENSION = 1.5
PLANE_CLEAR = 0.3
CROSSING_CLEAR = 1.0
RISE = 0.8
RAIL_SPACE = 2.5
SUPPLY_STACK = 3.0

# shielded routes, um
LO_WIDTH = 1.0
LO_SPACING = 0.5
SHIELD_GAP = 0.5
SHIELD_WIDTH = 1.0
TOP_PLANE_MARGIN = 0.4
IF_ROUTE_MIN = 10.0
PLANE_STRAP = 4.0



class Metals:
    """Top-cell wiring gathered by layer and merged once at the end."""

    def __init__(self, cell):
        self.cell = cell
        self.regions = {}

    def add(self, metal, box):
        self.regions.setdefault(metal, db.Region()).insert(box)

    def write(self):
        layout = self.cell.layout()
        for metal, region in self.regions.items():
            index = layout.layer(*TOP_METAL2) if metal == "TopMetal2" else pdk.layer(layout, metal)
            self.cell.shapes(index).insert(region.merged())


def enclosed(name, box):
    """The part of box where cuts of a top via may sit when both of its metals cover box exactly."""
    margin = um(max(TOP_VIAS[name][2:]))
    return box.enlarged(-margin, -margin)


def top_cuts(cell, name, inner):
    """An array of TopVia1 or TopVia2 centred in inner, which already allows for the enclosures."""
    size, space = um(TOP_VIAS[name][0]), um(TOP_VIAS[name][1])
    if inner.width() < size or inner.height() < size:
        raise ValueError(f"{name} does not fit in {inner.to_dtype(pdk.DBU)}")
    pitch = size + space
    columns = (inner.width() - size) // pitch + 1
    rows = (inner.height() - size) // pitch + 1
    left = pdk.snap(inner.left + (inner.width() - (columns - 1) * pitch - size) // 2)
    bottom = pdk.snap(inner.bottom + (inner.height() - (rows - 1) * pitch - size) // 2)
    layout = cell.layout()
    index = layout.layer(*TOP_VIA2) if name == "TopVia2" else pdk.layer(layout, name)
    shapes = cell.shapes(index)
    for row in range(rows):
        for column in range(columns):
            x, y = left + column * pitch, bottom + row * pitch
            shapes.insert(db.Box(x, y, x + size, y + size))


def stack_up(cell, metals, box, low, high):
    """Metals from low (Metal1 to Metal5) up to TopMetal1 or TopMetal2 over box, with every via level."""
    via_stack(cell, box, low, "Metal5")
    metals.add("TopMetal1", box)
    top_cuts(cell, "TopVia1", enclosed("TopVia1", box))
    if high == "TopMetal2":
        metals.add("TopMetal2", box)
        top_cuts(cell, "TopVia2", enclosed("TopVia2", box))


def span(centre, width):
    half = um(width) // 2
    return pdk.snap(centre) - half, pdk.snap(centre) + half


def horizontal(left, right, centre, width):
    low, high = span(centre, width)
    return db.Box(left, low, right, high)


def vertical(bottom, top, centre, width):
    low, high = span(centre, width)
    return db.Box(low, bottom, high, top)


def shield_lines(metals, conductors, start, end):
    """Shield lines on Metal5 either side of a horizontal pair, and the route's footprint."""
    low = min(box.bottom for box in conductors)
    high = max(box.top for box in conductors)
    gap, width = um(SHIELD_GAP), um(SHIELD_WIDTH)
    shields = [db.Box(start, low - gap - width, end, low - gap), db.Box(start, high + gap, end, high + gap + width)]
    for box in list(conductors) + shields:
        metals.add("Metal5", box)
    return shields, db.Box(start, shields[0].bottom, end, shields[1].top)


def ground_shields(cell, metals, shields, footprint, plane):
    """A Metal4 plane under the route and a TopMetal1 cover over it, both joined to the shield lines."""
    metals.add("Metal4", plane)
    cover = footprint.enlarged(0, um(TOP_PLANE_MARGIN))
    metals.add("TopMetal1", cover)
    for shield in shields:
        via_array(cell, "Via4", shield & plane)
        inner = shield.enlarged(-um(TOP_VIAS["TopVia1"][3]), -um(TOP_VIAS["TopVia1"][2]))
        top_cuts(cell, "TopVia1", inner)
    return cover


def build(layout, record):
    core_cell = mixer_core.build(layout, record)
    buffer_cell = lo_buffer.build(layout, record)
    dac_cell = bias_dac.build(layout, record)
    top = layout.create_cell(NAME)
    metals = Metals(top)

    # left channel, then the DAC beside it
    space = um(CHANNEL_SPACE)
    columns = {}
    x = um(EDGE)
    for net, width in VERTICALS:
        columns[net] = (x, x + um(width))
        x += um(width) + space
    dac = place(top, dac_cell, db.Trans(x - dac_cell.bbox().left, -dac_cell.bbox().bottom))

    # tracks over the DAC, the core over them and the buffer left of the core, on the core's LO axis
    levels = {}
    y = dac.bbox().top + um(CHANNEL_CLEAR)
    for net, width in TRACKS:
        levels[net] = (y, y + um(width))
        y += um(width) + space
    core_left = dac.bbox().left + buffer_cell.bbox().width() + um(GAP)
    core_bottom = y - space + um(CHANNEL_CLEAR)
    core = place(top, core_cell, db.Trans(core_left - core_cell.bbox().left, core_bottom - core_cell.bbox().bottom))
    axis = pdk.snap((core.box("LOP").center().y + core.box("LON").center().y) // 2)
    buffer = place(top, buffer_cell, db.Trans(core.bbox().left - um(GAP) - buffer_cell.bbox().right, axis))

    block = db.Box(0, 0, max(dac.bbox().right, core.bbox().right + um(IF_ROUTE_MIN)), core.bbox().top)
    gap_centre = pdk.snap((buffer.bbox().right + core.bbox().left) // 2)
    rail = core.box("VSS")
    vcc_stack = db.Box(columns["VCC"][0], rail.top + um(RAIL_SPACE),
                       columns["VCC"][1], rail.top + um(RAIL_SPACE + SUPPLY_STACK))
    lo_bottom = axis - um(LO_WIDTH + LO_SPACING / 2 + SHIELD_GAP + SHIELD_WIDTH)

    # risers from the tracks to the pins that they feed
    risers = {
        "VBQ": vertical(levels["VBQ"][0], core.box("VBQ").top, gap_centre, BRANCH),
        "IBIAS": vertical(levels["IBIAS"][0], core.box("IBIAS").top, core.bbox().right + um(EXTENSION), BRANCH),
        "TAIL": vertical(levels["TAIL"][0], buffer.box("TAIL").top, buffer.box("TAIL").center().x, TAIL_BRANCH),
    }
    tops = {"VSS": axis, "VLB": lo_bottom - um(CROSSING_CLEAR), "VCC": vcc_stack.top}

    # DAC ports out on Metal4 into the left channel, up its columns and east along the tracks
    for net, (left, right) in columns.items():
        pin = dac.box(net)
        metals.add("Metal4", db.Box(left, pin.bottom, pin.right, pin.top))
        if net in levels:
            low, high = levels[net]
            metals.add("Metal4", db.Box(left, pin.bottom, right, high))
            metals.add("Metal4", db.Box(left, low, risers[net].right, high))
            metals.add("Metal3", risers[net])
            via_array(top, "Via3", db.Box(risers[net].left, low, risers[net].right, high))
        else:
            metals.add("Metal4", db.Box(left, pin.bottom, right, tops[net]))

    # enables under the columns on Metal3 to the left edge
    for net in ENABLES:
        pin = dac.box(net)
        via_array(top, "Via3", pin)
        metals.add("Metal3", db.Box(block.left, pin.bottom, pin.right, pin.top))
        label(top, "Metal3", net, db.Box(block.left, pin.bottom, block.left + pin.height(), pin.top))

    # VBQ and IBIAS step onto the core's Metal4 pins
    for net in ("VBQ", "IBIAS"):
        pin, riser = core.box(net), risers[net]
        metals.add("Metal4", db.Box(min(pin.left, riser.left), pin.bottom, max(pin.right, riser.right), pin.top))
        via_array(top, "Via3", db.Box(riser.left, pin.bottom, riser.right, pin.top))

    # VLB under the LO route on Metal3 and over the buffer's top edge onto its pin
    pin = buffer.box("VLB")
    left, right = columns["VLB"]
    over = buffer.bbox().top + um(RISE)
    metals.add("Metal3", db.Box(left, tops["VLB"] - um(BRANCH), right, over + um(BRANCH)))
    via_array(top, "Via3", db.Box(left, tops["VLB"] - um(BRANCH), right, tops["VLB"]))
    metals.add("Metal3", db.Box(left, over, pin.right, over + um(BRANCH)))
    metals.add("Metal3", db.Box(pin.left, pin.bottom, pin.right, over + um(BRANCH)))

    # QBP and QBN straight across the gap onto the core's LO inputs, Metal2 to Metal3 at its middle
    joint = um(0.4)
    for output, entry in (("QBP", "LOP"), ("QBN", "LON")):
        start, end = buffer.box(output), core.box(entry)
        metals.add("Metal2", db.Box(start.left, start.bottom, gap_centre + joint, start.top))
        metals.add("Metal3", db.Box(gap_centre - joint, end.bottom, end.right, end.top))
        via_array(top, "Via2", db.Box(gap_centre - joint, start.bottom, gap_centre + joint, start.top))

    draw_lo_route(top, metals, buffer, block)
    draw_if_route(top, metals, core, block)
    draw_supplies(top, metals, core, buffer, columns, block, vcc_stack)

    # RFIN from above, on a TopMetal1 pad over the core's pin
    pin = core.box("RFIN")
    metals.add("TopMetal1", pin)
    top_cuts(top, "TopVia1", enclosed("TopVia1", pin))
    label(top, "TopMetal1", "RFIN", pin)

    metals.write()
    return top


def draw_lo_route(cell, metals, buffer, block):
    """LOP and LON on Metal5 from the left edge to the buffer's pins."""
    ends = {net: buffer.box(net) for net in ("LOP", "LON")}
    axis = (ends["LOP"].center().y + ends["LON"].center().y) // 2
    offset = (um(LO_SPACING) + um(LO_WIDTH)) // 2
    end = ends["LOP"].right
    conductors = {"LOP": horizontal(block.left, end, axis - offset, LO_WIDTH),
                  "LON": horizontal(block.left, end, axis + offset, LO_WIDTH)}
    shields, footprint = shield_lines(metals, conductors.values(), block.left, end)

    # Metal4 stubs out of the pins take the drop, and the plane stops short of them
    extension = um(EXTENSION)
    for net, pin in ends.items():
        stub = db.Box(pin.left - extension, pin.bottom, pin.right, pin.top)
        metals.add("Metal4", stub)
        via_array(cell, "Via4", stub)
        conductor = conductors[net]
        label(cell, "Metal5", net, db.Box(block.left, conductor.bottom, block.left + conductor.height(), conductor.top))
    plane = db.Box(block.left, footprint.bottom, buffer.bbox().left - extension - um(PLANE_CLEAR), footprint.top)
    ground_shields(cell, metals, shields, footprint, plane)


def draw_if_route(cell, metals, core, block):
    """IFP and IFN on Metal5 from the core's pins to the right edge."""
    ends = {net: core.box(net) for net in ("IFP", "IFN")}
    start = ends["IFP"].left
    conductors = {net: db.Box(start, pin.bottom, block.right, pin.top) for net, pin in ends.items()}
    shields, footprint = shield_lines(metals, conductors.values(), start, block.right)

    extension = um(EXTENSION)
    for net, pin in ends.items():
        stub = db.Box(pin.left, pin.bottom, pin.right + extension, pin.top)
        metals.add("Metal4", stub)
        via_array(cell, "Via4", stub)
        conductor = conductors[net]
        port = db.Box(block.right - conductor.height(), conductor.bottom, block.right, conductor.top)
        label(cell, "Metal5", net, port)
    plane = db.Box(core.bbox().right + extension + um(PLANE_CLEAR), footprint.bottom, block.right, footprint.top)
    cover = ground_shields(cell, metals, shields, footprint, plane)

    # the cover is grounded by a TopMetal1 strap down the right edge to the VSS rail
    rail = core.box("VSS")
    metals.add("TopMetal1", db.Box(block.right - um(PLANE_STRAP), rail.bottom, block.right, cover.bottom))


def draw_supplies(cell, metals, core, buffer, columns, block, vcc_stack):
    """VCC and VSS rails on TopMetal1 and TopMetal2 over the core's own rails, across the block."""
    rails = {}
    for net in ("VCC", "VSS"):
        pin = core.box(net)
        rail = db.Box(block.left, pin.bottom, block.right, pin.top)
        rails[net] = rail
        metals.add("TopMetal1", rail)
        metals.add("TopMetal2", rail)
        top_cuts(cell, "TopVia1", enclosed("TopVia1", pin))
        top_cuts(cell, "TopVia2", enclosed("TopVia2", rail))
        label(cell, "TopMetal1", net, db.Box(rail.left, rail.bottom, rail.left + rail.height(), rail.top))

    # DAC: VSS straight up into its rail, VCC on a TopMetal2 strap to the top rail
    left, right = columns["VSS"]
    stack_up(cell, metals, db.Box(left, rails["VSS"].bottom, right, rails["VSS"].top), "Metal4", "TopMetal1")
    stack_up(cell, metals, vcc_stack, "Metal4", "TopMetal2")
    metals.add("TopMetal2", db.Box(vcc_stack.left, vcc_stack.bottom, vcc_stack.right, rails["VCC"].top))

    # buffer: VCC rises to the top rail, and its VSS corner joins the VSS column on Metal1
    pin = buffer.box("VCC")
    size = um(SUPPLY_STACK)
    landing = db.Box(pin.left, rails["VCC"].bottom, pin.left + size, rails["VCC"].bottom + size)
    metals.add("Metal3", db.Box(pin.left, pin.bottom, pin.right, landing.top))
    stack_up(cell, metals, landing, "Metal3", "TopMetal1")

    pin = buffer.box("VSS")
    metals.add("Metal1", db.Box(left, pin.bottom, pin.right, pin.top))
    via_stack(cell, db.Box(left, pin.bottom, right, pin.top), "Metal1", "Metal4")
