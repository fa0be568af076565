import klayout.db as db

from placemix import pdk, templates
from placemix.primitives import guard_ring
from placemix.primitives.draw import (contact_band, contact_row, label, mos_geometry, npn_geometry, npn_row,
                                      tie_dummy, via, via_pair)

PCELLS = {"npn": "npn13G2", "nmos": "nmosHV", "pmos": "pmosHV"}
PORTS = {"npn": ["IN", "OUT", "VSS"], "nmos": ["IN", "OUT", "VSS"], "pmos": ["IN", "OUT", "VCC", "VSS"]}
RAIL = {"nmos": "VSS", "pmos": "VCC"}
MAX_UNITS = 16

# mos unit, um
WIDTH = 2.0
LENGTH = 1.0
WIDTH_RANGE = (1.5, 20.0)
LENGTH_RANGE = {"nmos": (0.45, 10.0), "pmos": (0.4, 10.0)}
ACTIV_GAP = 0.3
BUS = (0.18, 0.48)
TRACK = 0.4
TIE = 0.4
RING = 0.42
# clears TGO.b and NW.f, and keeps the ring's pSD a pSD.b away from the pSD over the pmos gate pads
RING_SPACE = 0.45
PAD_IMPLANT = 0.05

# npn wiring, um
TIE_BAR = 0.3
EMITTER_LINE = 0.7
NPN_TRACK = 0.8
NPN_TRACK_GAP = 0.6
NPN_TRACK_CLEAR = 0.5


def arrangement(input_units, output_units):
    """Unit order of the row without its dummies, A for input and B for output units.

    The order is a palindrome, so both devices have their centroid in the middle
    of the row. That needs at most one device with an odd count of units.
    """
    if input_units % 2 and output_units % 2:
        raise ValueError(f"{input_units} input and {output_units} output units have no symmetric order, "
                         "make one count even")
    inputs, outputs = input_units // 2, output_units // 2
    count = inputs + outputs
    places = {index * count // inputs for index in range(inputs)} if inputs else set()
    half = "".join("A" if index in places else "B" for index in range(count))
    middle = "A" if input_units % 2 else "B" if output_units % 2 else ""
    return half + middle + half[::-1]


def check(device, input_units, output_units, w, l):
    if device not in PCELLS:
        raise ValueError(f"device must be one of {', '.join(PCELLS)}, not {device!r}")
    for name, units in (("input", input_units), ("output", output_units)):
        if not isinstance(units, int) or units < 1:
            raise ValueError(f"{name} units must be a whole number of at least 1, not {units!r}")
    if input_units + output_units > MAX_UNITS:
        raise ValueError(f"{input_units + output_units} units exceed the limit of {MAX_UNITS}")
    arrangement(input_units, output_units)
    if device == "npn":
        if w is not None or l is not None:
            raise ValueError("an npn13G2 unit takes no w or l")
        return None, None
    w = WIDTH if w is None else w
    l = LENGTH if l is None else l
    check_unit(device, w, l)
    return w, l


def check_unit(device, w, l):
    """The w and l of one mos unit, within the unit frame's range and on the grid."""
    if not WIDTH_RANGE[0] <= w <= WIDTH_RANGE[1]:
        raise ValueError(f"w must lie from {WIDTH_RANGE[0]} to {WIDTH_RANGE[1]} um, not {w}")
    low, high = LENGTH_RANGE[device]
    if not low <= l <= high:
        raise ValueError(f"l of {device} must lie from {low} to {high} um, not {l}")
    for name, value in (("w", w), ("l", l)):
        if abs(value / pdk.GRID - round(value / pdk.GRID)) > 1e-6:
            raise ValueError(f"{name} must be a multiple of {pdk.GRID} um, not {value}")


def build(layout, name, device, input_units, output_units, w=None, l=None):
    w, l = check(device, input_units, output_units, w, l)
    order = "D" + arrangement(input_units, output_units) + "D"
    cell = layout.create_cell(name)
    if device == "npn":
        build_npn(cell, order)
    else:
        build_mos(cell, device, order, w, l)
    return cell


def schematic(name, device, input_units, output_units, w=None, l=None):
    w, l = check(device, input_units, output_units, w, l)
    return templates.render("mirror", cell=name, device=device, ports=" ".join(PORTS[device]),
                            input_units=input_units, output_units=output_units,
                            w=None if w is None else f"{w:g}u", l=None if l is None else f"{l:g}u")


def build_npn(cell, order):
    layout = cell.layout()
    device = pdk.pcell(layout, "npn13G2", Nx=1)
    geometry = npn_geometry(device)
    outer, ring = geometry["outer"], geometry["ring"]
    pitch = outer.width() - ring
    sites, array_outer, array_hole = npn_row(cell, device, geometry, order)

    # emitter plates joined to every tie band on Metal2
    metal2 = cell.shapes(pdk.layer(layout, "Metal2"))
    middle = pdk.snap(geometry["plate"].center().y)
    half = pdk.um(EMITTER_LINE) // 2
    metal2.insert(db.Box(array_outer.left, middle - half, array_outer.right, middle + half))
    for column in range(len(order) + 1):
        x = outer.left + ring // 2 + column * pitch
        via_pair(cell, "Via1", db.Point(x, middle), horizontal=False)

    # tracks: IN and OUT above the row for the collectors, IN below for the bases
    track = pdk.um(NPN_TRACK)
    gap = pdk.um(NPN_TRACK_GAP)
    clear = pdk.um(NPN_TRACK_CLEAR)
    in_top = (array_outer.top + clear, array_outer.top + clear + track)
    out_top = (in_top[1] + gap, in_top[1] + gap + track)
    in_bottom = (array_outer.bottom - clear - track, array_outer.bottom - clear)
    collector_track = {"A": in_top, "B": out_top}

    stub = pdk.um(max(pdk.via_pair_width("Via1"), pdk.via_pair_width("Via2")))
    centre_x = geometry["plate"].center().x
    active = []
    for letter, trans in sites:
        if letter == "D":
            tie_dummy(cell, geometry, trans, array_hole, pdk.um(TIE_BAR))
            continue
        x = (trans * db.Point(centre_x, 0)).x
        active.append(x)
        for pin, (bottom, top) in ((geometry["collector"], collector_track[letter]), (geometry["base"], in_bottom)):
            strip = trans * pin
            metal2.insert(db.Box(x - stub // 2, min(strip.bottom, bottom), x + stub // 2, max(strip.top, top)))
            via_pair(cell, "Via1", db.Point(x, strip.center().y))
            via_pair(cell, "Via2", db.Point(x, (bottom + top) // 2))

    # IN tracks joined over the dummies
    metal3 = cell.shapes(pdk.layer(layout, "Metal3"))
    ends = [(trans * db.Point(centre_x, 0)).x for letter, trans in (sites[0], sites[-1])]
    for x in ends:
        metal3.insert(db.Box(x - track // 2, in_bottom[0], x + track // 2, in_top[1]))
    left, right = ends[0] - track // 2, ends[1] + track // 2
    metal3.insert(db.Box(left, in_top[0], right, in_top[1]))
    metal3.insert(db.Box(left, in_bottom[0], right, in_bottom[1]))
    out_box = db.Box(min(active) - stub // 2, out_top[0], max(active) + stub // 2, out_top[1])
    metal3.insert(out_box)

    label(cell, "Metal3", "IN", db.Box(left, in_top[0], left + track, in_top[1]))
    label(cell, "Metal3", "OUT", db.Box(out_box.left, out_box.bottom, out_box.left + stub, out_box.top))
    label(cell, "Metal1", "VSS", db.Box(array_outer.left, array_hole.bottom, array_hole.left, array_hole.bottom + ring))


def gate_pad(cell, geometry, trans, bottom, top):
    """GatPoly extended to a contacted pad whose contacts lie centred between bottom and top."""
    layout = cell.layout()
    gate = geometry["gate"]
    size = pdk.um(pdk.rule("Cnt.a"))
    enclosure = pdk.um(pdk.rule("Cnt.d"))
    y = pdk.snap((bottom + top - size) // 2)
    end = gate.top if y > gate.center().y else gate.bottom
    low, high = min(y - enclosure, end), max(y + size + enclosure, end)
    cell.shapes(pdk.layer(layout, "GatPoly")).insert(trans * db.Box(gate.left, low, gate.right, high))
    pitch = size + pdk.um(pdk.rule("Cnt.b"))
    contacts = cell.shapes(pdk.layer(layout, "Cont"))
    for x in contact_row(gate.left, gate.right, pitch, size, enclosure):
        contacts.insert(trans * db.Box(x, y, x + size, y + size))


def build_mos(cell, device_kind, order, w, l):
    layout = cell.layout()
    device = pdk.pcell(layout, PCELLS[device_kind], w=f"{w:g}u", l=f"{l:g}u", ng=1)
    geometry = mos_geometry(device)
    activ, source, drain = geometry["activ"], geometry["source"], geometry["drain"]
    height = activ.height()
    pitch = pdk.snap(activ.width() + pdk.um(ACTIV_GAP))
    shapes = {name: cell.shapes(pdk.layer(layout, name)) for name in ("Activ", "Metal1", "Metal2", "NWell", "pSD")}

    sites = []
    for column, letter in enumerate(order):
        trans = db.Trans(column * pitch, 0)
        cell.insert(db.CellInstArray(device.cell_index(), trans))
        sites.append((letter, trans))
    active = [trans for letter, trans in sites if letter != "D"]

    # unit frame: gate bus above the Activ, dummy gate contacts below
    bus = (activ.top + pdk.um(BUS[0]), activ.top + pdk.um(BUS[1]))
    below = (activ.bottom - pdk.um(BUS[1]), activ.bottom - pdk.um(BUS[0]))
    drain_x = pdk.snap(drain.center().x)
    out_y = pdk.snap(activ.bottom + height // 4)
    in_y = pdk.snap(activ.bottom + 3 * height // 4)

    # rail: VSS running into the guard ring, or VCC on an n+ well tie below the oxide
    row = db.Box()
    for letter, trans in sites:
        row += trans * device.bbox()
    if device_kind == "pmos":
        tie_top = geometry["oxide"].bottom - pdk.um(pdk.rule("TGO.b"))
        first, last = sites[0][1], sites[-1][1]
        rail = db.Box((first * activ).left, tie_top - pdk.um(TIE), (last * activ).right, tie_top)
        shapes["Activ"].insert(rail)
        contact_band(cell, rail)
        well = row + rail.enlarged(pdk.um(pdk.rule("NW.e")), pdk.um(pdk.rule("NW.e")))
        shapes["NWell"].insert(well)
        row += well

        # pSD over the gate pads too, so no pad is partly n+
        margin = pdk.um(PAD_IMPLANT)
        shapes["pSD"].insert(db.Box((first * geometry["psd"]).left, below[0] - margin,
                                    (last * geometry["psd"]).right, bus[1] + margin))
    hole = row.enlarged(pdk.um(RING_SPACE), pdk.um(RING_SPACE))
    if device_kind == "nmos":
        rail = db.Box(hole.left, below[0], hole.right, below[1])
    shapes["Metal1"].insert(rail)

    # units: sources to the rail, drains up to a Via1, dummies shorted to the rail
    pad = pdk.um(pdk.via_size("Via1") + 2 * pdk.rule("V1.c"))
    for letter, trans in sites:
        if letter == "D":
            gate_pad(cell, geometry, trans, below[0], below[1])
            shapes["Metal1"].insert(trans * db.Box(source.left, rail.bottom, drain.right, activ.bottom))
            continue
        gate_pad(cell, geometry, trans, bus[0], bus[1])
        shapes["Metal1"].insert(trans * db.Box(source.left, rail.bottom, source.right, activ.bottom))
        shapes["Metal1"].insert(trans * db.Box(drain_x - pad // 2, drain.bottom, drain_x + pad // 2, drain.top))
        y = in_y if letter == "A" else out_y
        via(cell, "Via1", trans * db.Point(drain_x, y))
        if letter == "A":
            via(cell, "Via1", trans * db.Point(drain_x, (bus[0] + bus[1]) // 2))

    # gate bus and drain tracks over the active units
    left = active[0].disp.x + source.left
    right = active[-1].disp.x + drain_x + pdk.um(pdk.via_size("Via1")) // 2 + pdk.um(pdk.via_endcap("Via1"))
    shapes["Metal1"].insert(db.Box(left, bus[0], right, bus[1]))
    track = pdk.um(TRACK)
    out_box = db.Box(left, out_y - track // 2, right, out_y + track // 2)
    in_box = db.Box(left, in_y - track // 2, right, bus[1])
    shapes["Metal2"].insert(out_box)
    shapes["Metal2"].insert(in_box)

    outer = guard_ring.draw(cell, hole, width=RING, fill_implant=False)
    width = pdk.um(RING)
    label(cell, "Metal2", "IN", db.Box(left, in_box.bottom, left + track, in_box.bottom + track))
    label(cell, "Metal2", "OUT", db.Box(left, out_box.bottom, left + track, out_box.top))
    label(cell, "Metal1", "VSS", db.Box(outer.left, hole.bottom, outer.left + width, hole.bottom + width))
    if device_kind == "pmos":
        label(cell, "Metal1", "VCC", db.Box(rail.left, rail.bottom, rail.left + rail.height(), rail.top))
