import itertools

import klayout.db as db

from placemix import cells, pdk
from placemix.blocks import channel
from placemix.primitives.draw import label, pins, place, via_array, via_stack

NAME = "bias_dac"
PORTS = ["VCC", "VSS", "EN1", "EN2", "IBIAS", "VBQ", "TAIL", "VLB"]
GROUND = "VSS"
SUPPLIES = ("VCC", "VSS")

# floorplan: lower row under channel 1, middle row between the channels, upper row over channel 2
ROWS = {
    "lower": [("unit_array_dac_pmos", db.Trans.R0), ("unit_array_dac_nmos", db.Trans.R0),
              ("npn_array_dac", db.Trans.R270)],
    "middle": [("mos_row_dac_cascode", db.Trans.R0), ("mos_row_dac_follower", db.Trans.R0),
               ("mos_row_dac_pmos", db.Trans.R0), ("mos_row_dac_nmos", db.Trans.R0),
               ("rppd_pair_dac_ctat", db.Trans.R0)],
    "upper": [("cmim_array_dac_pg", db.Trans.R90), ("rppd_single_dac_ptat", db.Trans.R0),
              ("rppd_single_dac_divider_top", db.Trans.R0), ("rppd_single_dac_divider_bottom", db.Trans.R0),
              ("rppd_single_dac_sink", db.Trans.R0), ("cmim_array_dac_vbq", db.Trans.R90),
              ("rppd_single_dac_lo_base", db.Trans.R0)],
}

# the nets on each sub-cell's pins, where they differ from the pin names
NETS = {
    "rppd_pair_dac_ctat": {"A1": "A", "A2": GROUND, "B1": "B", "B2": GROUND},
    "rppd_single_dac_ptat": {"A1": "B", "A2": "D"},
    "rppd_single_dac_divider_top": {"A1": "VCC", "A2": "VBQ"},
    "rppd_single_dac_divider_bottom": {"A1": "VBQ", "A2": "H"},
    "rppd_single_dac_sink": {"A1": "F", "A2": GROUND},
    "rppd_single_dac_lo_base": {"A1": "VCC", "A2": "VLB"},
    "cmim_array_dac_pg": {"PLUS": "PG", "MINUS": "VCC"},
    "cmim_array_dac_vbq": {"PLUS": "VBQ", "MINUS": GROUND},
}

# um
GAP = 2.0
LAND = 0.8
EDGE = 2.0
SIGNAL = 0.3
SUPPLY = 1.0
SUPPLY_TRACK = 1.5
RING_TAP = 1.0
JUMPER = 0.6
JUMPER_SPACE = 0.6
FRAME = 1.0


def ring_of(cell):
    """Outer box and width of the Metal1 guard ring that carries the cell's VSS label."""
    layout = cell.layout()
    metal, box = [entry for entry in pins(cell)[GROUND] if entry[0] == "Metal1"][0]
    metal1 = db.Region(cell.begin_shapes_rec(pdk.layer(layout, "Metal1"))).merged()
    for polygon in metal1.each():
        if polygon.holes() and polygon.bbox().contains(box.center()) and db.Region(polygon).interacting(
                db.Region(box)).count():
            hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
            return polygon.bbox(), hole.left - polygon.bbox().left
    raise RuntimeError(f"{cell.name}: no Metal1 ring under its {GROUND} label")


class Part:
    """A sub-cell turned for its row, with the pins that face each channel."""

    def __init__(self, cell, rotation):
        self.cell = cell
        self.rotation = db.Trans(rotation, 0, 0)
        self.box = self.rotation * cell.bbox()
        self.ring, self.ring_width = ring_of(cell)
        self.ring = self.rotation * self.ring
        nets = NETS.get(cell.name, {})
        self.pins = []
        for name, found in pins(cell).items():
            for metal, box in found:
                if name == GROUND and metal == "Metal1":
                    continue
                self.pins.append((nets.get(name, name), metal, self.rotation * box))

    def facing(self, side, dx, dy):
        """Pins within EDGE of the top or bottom edge, moved by (dx, dy)."""
        reach = pdk.um(EDGE)
        found = []
        for net, metal, box in self.pins:
            if side == "top" and self.box.top - box.top <= reach:
                found.append((net, metal, box.moved(dx, dy)))
            elif side == "bottom" and box.bottom - self.box.bottom <= reach:
                found.append((net, metal, box.moved(dx, dy)))
        return found

    def stray(self):
        """Pins on neither edge."""
        reach = pdk.um(EDGE)
        return [net for net, metal, box in self.pins
                if self.box.top - box.top > reach and box.bottom - self.box.bottom > reach]


def width(net, metal, box):
    """Branch width in dbu: supplies wide where the pin is, or on a ring tap."""
    if net in SUPPLIES and (metal == "Metal1" or min(box.width(), box.height()) >= pdk.um(SUPPLY)):
        return pdk.um(SUPPLY)
    return pdk.um(SIGNAL)


def lead(cell, net, metal, box, edge, side):
    """From a pin to a landing pad beyond edge, stacked to Metal3; returns the branch's x and outer end."""
    half = width(net, metal, box) // 2
    land = pdk.um(LAND)
    x = pdk.snap(box.center().x)
    narrow = min(box.width(), 2 * half)
    if side == "top":
        strip = db.Box(x - narrow // 2, box.bottom, x + narrow // 2, edge + land)
        pad = db.Box(x - half, edge, x + half, edge + land)
        end = pad.top
    else:
        strip = db.Box(x - narrow // 2, edge - land, x + narrow // 2, box.top)
        pad = db.Box(x - half, edge - land, x + half, edge)
        end = pad.bottom
    cell.shapes(pdk.layer(cell.layout(), metal)).insert(strip)
    via_stack(cell, pad, metal, "Metal3")
    return x, end


def ring_taps(part, dx, dy, side):
    """VSS taps from a ring's side that faces a channel, near both ends of that side, clear of the pins."""
    ring = part.ring.moved(dx, dy)
    half = pdk.um(SUPPLY) // 2
    clear = [(pdk.snap(box.center().x), width(net, metal, box) // 2) for net, metal, box in part.facing(side, dx, dy)]
    step = pdk.um(LAND)
    taps = []
    for start, direction in ((ring.left + pdk.um(RING_TAP), 1), (ring.right - pdk.um(RING_TAP), -1)):
        x = pdk.snap(start)
        while any(abs(x - other) < half + other_half + pdk.um(channel.SPACE) for other, other_half in clear):
            x += direction * step
        band = (db.Box(x - half, ring.top - part.ring_width, x + half, ring.top) if side == "top"
                else db.Box(x - half, ring.bottom, x + half, ring.bottom + part.ring_width))
        taps.append((GROUND, "Metal1", band))
    return taps


def place_row(parts, names, y, align):
    """x offsets of a row from 0, each part's lower or upper edge at y."""
    offsets = {}
    x = 0
    for name, rotation in names:
        part = parts[name]
        dx = x - part.box.left
        dy = y - (part.box.bottom if align == "bottom" else part.box.top)
        offsets[name] = (dx, dy)
        x += part.box.width() + pdk.um(GAP)
    return offsets


def jumper_sites(first, second, left, right):
    """An x for each net routed in both channels, apart from the others, near both spans."""
    used = []
    sites = {}
    pitch = pdk.um(JUMPER + JUMPER_SPACE)

    def free(x):
        return left + pitch <= x <= right - pitch and all(abs(x - other) >= pitch for other in used)

    for net in sorted(set(first) & set(second)):
        xs = first[net] + second[net]
        centre = pdk.snap(sum(xs) // len(xs))
        steps = (sign * step * pitch for step in itertools.count() for sign in (1, -1))
        sites[net] = next(centre + offset for offset in steps if free(centre + offset))
        used.append(sites[net])
    return sites


def build(layout, record):
    table = cells.bias_dac_cells(record)
    children = cells.build_parts(layout, table)
    top = layout.create_cell(NAME)
    parts = {name: Part(children[name], rotation) for row in ROWS.values() for name, rotation in row}
    for name, part in parts.items():
        if part.stray():
            raise RuntimeError(f"{name}: pins {part.stray()} face neither channel")

    # rows along x first; channel 1 lies over the lower row's tops at y = 0
    land = pdk.um(LAND)
    lower = place_row(parts, ROWS["lower"], 0, "top")
    middle = place_row(parts, ROWS["middle"], 0, "bottom")
    upper = place_row(parts, ROWS["upper"], 0, "bottom")
    right = max(offsets[name][0] + parts[name].box.right for offsets in (lower, middle, upper) for name in offsets)
    left = -pdk.um(FRAME + GAP)
    right += pdk.um(FRAME + GAP)

    def facing(offsets, side):
        found = []
        for name, (dx, dy) in offsets.items():
            found += parts[name].facing(side, dx, dy)
            found += ring_taps(parts[name], dx, dy, side)
        return found

    def xs(found):
        spread = {}
        for net, metal, box in found:
            spread.setdefault(net, []).append(pdk.snap(box.center().x))
        return spread

    def sketch(found, side):
        return [(net, pdk.snap(box.center().x), side, 0, width(net, metal, box)) for net, metal, box in found]

    jumpers = jumper_sites(xs(facing(lower, "top") + facing(middle, "bottom")),
                           xs(facing(middle, "top") + facing(upper, "bottom")), left, right)
    ports = {net: "left" for net in PORTS}
    tracks = {net: SUPPLY_TRACK for net in SUPPLIES}

    # channel 1 sized and the middle row set on it, then channel 2 and the upper row
    one = channel.Channel(sketch(facing(lower, "top"), "below") + sketch(facing(middle, "bottom"), "above"),
                          left, right, tracks, ports, jumpers)
    one_top = 2 * land + one.height
    middle = {name: (dx, dy + one_top) for name, (dx, dy) in middle.items()}
    middle_top = max(dy + parts[name].box.top for name, (dx, dy) in middle.items())
    second_ports = {net: side for net, side in ports.items() if net not in one.track_widths}
    two = channel.Channel(sketch(facing(middle, "top"), "below") + sketch(facing(upper, "bottom"), "above"),
                          left, right, tracks, second_ports, jumpers)
    two_bottom = middle_top + land
    upper_bottom = two_bottom + two.height + land
    upper = {name: (dx, dy + upper_bottom) for name, (dx, dy) in upper.items()}

    for offsets in (lower, middle, upper):
        for name, (dx, dy) in offsets.items():
            place(top, parts[name].cell, db.Trans(dx, dy) * parts[name].rotation)

    # leads from every pin to the channel edges, then the channels
    def leads(found, side, edge):
        result = []
        for net, metal, box in found:
            x, end = lead(top, net, metal, box, edge, side)
            result.append((net, x, "below" if side == "top" else "above", end, width(net, metal, box)))
        return result

    one = channel.Channel(leads(facing(lower, "top"), "top", 0)
                          + leads(facing(middle, "bottom"), "bottom", one_top),
                          left, right, tracks, ports, jumpers)
    tracks_one = one.draw(top, one_top - land)
    two = channel.Channel(leads(facing(middle, "top"), "top", middle_top)
                          + leads(facing(upper, "bottom"), "bottom", upper_bottom),
                          left, right, tracks, second_ports, jumpers)
    tracks_two = two.draw(top, upper_bottom - land)

    # jumpers on Metal5 over the middle row
    half = pdk.um(JUMPER) // 2
    metal5 = top.shapes(pdk.layer(layout, "Metal5"))
    for net, x in jumpers.items():
        low, high = tracks_one[net], tracks_two[net]
        metal5.insert(db.Box(x - half, low.bottom, x + half, high.top))
        for track in (low, high):
            via_array(top, "Via4", db.Box(x - half, track.bottom, x + half, track.top))

    # ports at the left edge
    for net in PORTS:
        track = tracks_one.get(net) or tracks_two[net]
        size = min(track.height(), pdk.um(SUPPLY))
        label(top, "Metal4", net, db.Box(track.left, track.bottom, track.left + size, track.bottom + size))
    return top
