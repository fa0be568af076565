import re

import klayout.db as db

from placemix import pdk, templates
from placemix.primitives import guard_ring
from placemix.primitives.draw import contact_band, contact_row, label, mos_geometry, via, via_row

PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
RAIL = {"nmos": "VSS", "pmos": "VCC"}
GROUND = "VSS"
TERMINALS = ("drain", "gate", "source")
KEYS = {"name", "w", "l", *TERMINALS}
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
DUMMIES = ("DUMMY1", "DUMMY2")
MAX_DEVICES = 24
MAX_NETS = 14
TOP, BOTTOM = 1, -1

# device limits, um
MIN_WIDTH = 0.3
# below this the gate riser comes closer than Mn.b to a strip riser on the same side
MIN_LENGTH = 0.45

# wiring, um
ACTIV_GAP = 0.3
PAD = (0.22, 0.52)
RISER = 0.2
TRACK = 0.4
TRACK_GAP = 0.3
TRACK_CLEAR = 0.3
TRACK_END = 0.2
PIN = 0.4
TIE = 0.4
RING = 0.42
# clears TGO.b and NW.f, as in the mirror
RING_SPACE = 0.45
PAD_IMPLANT = 0.05


def rails(device):
    return [RAIL[device], GROUND] if device == "pmos" else [GROUND]


def on_grid(value):
    return abs(value / pdk.GRID - round(value / pdk.GRID)) < 1e-6


def check(device, devices, dummies=True):
    if device not in PCELLS:
        raise ValueError(f"device must be one of {', '.join(PCELLS)}, not {device!r}")
    if not isinstance(dummies, bool):
        raise ValueError(f"dummies must be True or False, not {dummies!r}")
    if not isinstance(devices, (list, tuple)) or not devices:
        raise ValueError("devices must be a list of at least one device")
    if len(devices) > MAX_DEVICES:
        raise ValueError(f"{len(devices)} devices exceed the limit of {MAX_DEVICES}")
    names = set()
    nets = {net.upper(): net for net in rails(device)}
    for index, entry in enumerate(devices):
        if not isinstance(entry, dict):
            raise ValueError(f"device {index + 1} is not a dict: {entry!r}")
        if set(entry) != KEYS:
            missing, extra = sorted(KEYS - set(entry)), sorted(set(entry) - KEYS)
            raise ValueError(f"device {index + 1} lacks {missing} and has unknown {extra}")
        for key in ("name", *TERMINALS):
            value = entry[key]
            if not isinstance(value, str) or not NAME.fullmatch(value):
                raise ValueError(f"{key} of device {index + 1} is not a name: {value!r}")
        name = entry["name"]
        if name.upper() in names or name.upper() in DUMMIES:
            raise ValueError(f"device name {name} is taken")
        names.add(name.upper())
        for key, low in (("w", MIN_WIDTH), ("l", MIN_LENGTH)):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= low:
                raise ValueError(f"{key} of {name} must be at least {low} um, not {value!r}")
            if not on_grid(value):
                raise ValueError(f"{key} of {name} must be a multiple of {pdk.GRID} um, not {value}")
        for terminal in TERMINALS:
            net = entry[terminal]
            seen = nets.setdefault(net.upper(), net)
            if seen != net:
                raise ValueError(f"nets {seen} and {net} differ only in case")
    count = len(set(nets.values()) - set(rails(device)))
    if count > MAX_NETS:
        raise ValueError(f"{count} nets exceed the limit of {MAX_NETS}")
    return [dict(entry) for entry in devices]


def ports(device, devices):
    check(device, devices)
    fixed = rails(device)
    found = []
    for entry in devices:
        for terminal in TERMINALS:
            net = entry[terminal]
            if net not in found and net not in fixed:
                found.append(net)
    return found + fixed


def schematic(name, device, devices, dummies=True):
    devices = check(device, devices, dummies)
    rail = RAIL[device]
    rows = [(entry["name"], entry["drain"], entry["gate"], entry["source"], entry["w"], entry["l"])
            for entry in devices]
    if dummies:
        first, last = devices[0], devices[-1]
        rows = ([(DUMMIES[0], rail, rail, rail, first["w"], first["l"])] + rows
                + [(DUMMIES[1], rail, rail, rail, last["w"], last["l"])])
    rows = [(*row[:4], f"{row[4]:g}u", f"{row[5]:g}u") for row in rows]
    return templates.render("mos_row", cell=name, ports=" ".join(ports(device, devices)), model=MODELS[device],
                            bulk=rail, dummies=dummies, devices=rows)


class Site:
    """One placed device of the row; entry is None for a dummy."""

    def __init__(self, entry, geometry, trans):
        self.entry = entry
        self.geometry = geometry
        self.trans = trans
        self.activ = trans * geometry["activ"]

    def x(self, terminal):
        return self.trans.disp.x + pdk.snap(self.geometry[terminal].center().x)

    def strip(self, terminal):
        return self.trans * self.geometry[terminal]

    def gate(self):
        return self.trans * self.geometry["gate"]

    def pad(self, side):
        if side == TOP:
            return self.activ.top + pdk.um(PAD[0]), self.activ.top + pdk.um(PAD[1])
        return self.activ.bottom - pdk.um(PAD[1]), self.activ.bottom - pdk.um(PAD[0])


def place(cell, device, devices, dummies):
    layout = cell.layout()
    variants = {}
    row = [(entry, entry) for entry in devices]
    if dummies:
        row = [(None, devices[0])] + row + [(None, devices[-1])]
    sites = []
    x = 0
    for entry, size in row:
        w, l = size["w"], size["l"]
        if (w, l) not in variants:
            variant = pdk.pcell(layout, PCELLS[device], w=f"{w:g}u", l=f"{l:g}u", ng=1)
            variants[(w, l)] = (variant, mos_geometry(variant))
        variant, geometry = variants[(w, l)]
        activ = geometry["activ"]
        if sites:
            x = pdk.snap(sites[-1].activ.right + pdk.um(ACTIV_GAP) - activ.left)
        trans = db.Trans(x, -activ.bottom - pdk.snap(activ.height() / 2))
        cell.insert(db.CellInstArray(variant.cell_index(), trans))
        sites.append(Site(entry, geometry, trans))

    # every strip riser must clear the gate riser beside it
    for site in sites:
        gap = min(site.x("gate") - site.x("source"), site.x("drain") - site.x("gate")) - pdk.um(RISER)
        if gap < pdk.um(pdk.rule("Mn.b")):
            raise RuntimeError(f"{PCELLS[device]} PCell leaves {pdk.dbu_to_um(gap)} um between gate and strip risers")
    return sites


def terminals(sites):
    """(site, terminal, net, x) of every device terminal."""
    return [(site, terminal, site.entry[terminal], site.x(terminal))
            for site in sites if site.entry is not None for terminal in TERMINALS]


def spans(sites, fixed):
    found = {}
    end = pdk.um(TRACK_END)
    for site, terminal, net, x in terminals(sites):
        if net in fixed:
            continue
        left, right = found.get(net, (x - end, x + end))
        found[net] = (min(left, x - end), max(right, x + end))
    return found


def pack(intervals):
    """Left-edge channel assignment, as {net: level}; tracks on one level keep TRACK_GAP apart."""
    gap = pdk.um(TRACK_GAP)
    ends = []
    levels = {}
    for net in sorted(intervals, key=lambda net: (intervals[net][0], net)):
        left, right = intervals[net]
        for level, end in enumerate(ends):
            if end + gap <= left:
                ends[level] = right
                levels[net] = level
                break
        else:
            levels[net] = len(ends)
            ends.append(right)
    return levels


def choose_sides(intervals):
    """The channel of every net, chosen for the fewest levels in all and then the fewest on the fuller side."""
    nets = sorted(intervals)
    best = None
    for mask in range(2 ** len(nets)):
        sides = {net: TOP if mask >> index & 1 else BOTTOM for index, net in enumerate(nets)}
        counts = [len(set(pack({net: intervals[net] for net in nets if sides[net] == side}).values()))
                  for side in (TOP, BOTTOM)]
        cost = (sum(counts), max(counts))
        if best is None or cost < best[0]:
            best = (cost, sides)
    return best[1]


def ordered(a, b):
    return (a, b) if a <= b else (b, a)


def build(layout, name, device, devices, dummies=True):
    devices = check(device, devices, dummies)
    fixed = rails(device)
    cell = layout.create_cell(name)
    sites = place(cell, device, devices, dummies)
    shapes = {key: cell.shapes(pdk.layer(layout, key))
              for key in ("Activ", "GatPoly", "Cont", "Metal1", "Metal2", "Metal3", "NWell", "pSD", "ThickGateOx")}

    # channels
    intervals = spans(sites, fixed)
    sides = choose_sides(intervals)
    levels = {side: pack({net: span for net, span in intervals.items() if sides[net] == side}) for side in (TOP, BOTTOM)}
    counts = {side: len(set(found.values())) for side, found in levels.items()}
    # rail terminals cross the emptier channel
    rail_side = TOP if counts[TOP] < counts[BOTTOM] else BOTTOM

    reach = {TOP: max(site.activ.top for site in sites) + pdk.um(PAD[1]),
             BOTTOM: min(site.activ.bottom for site in sites) - pdk.um(PAD[1])}
    track, gap, clear = pdk.um(TRACK), pdk.um(TRACK_GAP), pdk.um(TRACK_CLEAR)

    def track_band(side, level):
        near = reach[side] + side * (clear + level * (track + gap))
        return ordered(near, near + side * track)

    channel_end = {side: track_band(side, counts[side] - 1)[side == TOP] if counts[side] else reach[side]
                   for side in (TOP, BOTTOM)}

    # oxide, ties and ring
    oxide = db.Box()
    for site in sites:
        oxide += site.trans * site.geometry["oxide"]
    oxide += db.Box(oxide.left, reach[BOTTOM], oxide.right, reach[TOP])
    shapes["ThickGateOx"].insert(oxide)

    def around(inner_space):
        space = pdk.um(inner_space)
        return db.Box(oxide.left - space, min(channel_end[BOTTOM] - clear, oxide.bottom - space),
                      oxide.right + space, max(channel_end[TOP] + clear, oxide.top + space))

    ring, tie = pdk.um(RING), pdk.um(TIE)
    if device == "pmos":
        tie_hole = around(pdk.rule("TGO.b"))
        tie_outer = tie_hole.enlarged(tie, tie)
        tie_ring = db.Region(tie_outer) - db.Region(tie_hole)
        shapes["Activ"].insert(tie_ring)
        shapes["Metal1"].insert(tie_ring)
        for band in (db.Box(tie_outer.left, tie_hole.top, tie_outer.right, tie_outer.top),
                     db.Box(tie_outer.left, tie_outer.bottom, tie_outer.right, tie_hole.bottom),
                     db.Box(tie_outer.left, tie_hole.bottom, tie_hole.left, tie_hole.top),
                     db.Box(tie_hole.right, tie_hole.bottom, tie_outer.right, tie_hole.top)):
            contact_band(cell, band)
        well = tie_outer.enlarged(pdk.um(pdk.rule("NW.e")), pdk.um(pdk.rule("NW.e")))
        shapes["NWell"].insert(well)
        hole = well.enlarged(pdk.um(RING_SPACE), pdk.um(RING_SPACE))

        # pSD over the gate pads too, so no pad is partly n+
        implant = db.Box()
        for site in sites:
            implant += site.trans * site.geometry["psd"]
        margin = pdk.um(PAD_IMPLANT)
        shapes["pSD"].insert(db.Box(implant.left, reach[BOTTOM] - margin, implant.right, reach[TOP] + margin))
    else:
        hole = around(RING_SPACE)
    outer = guard_ring.draw(cell, hole, width=RING, fill_implant=False)
    edge = {TOP: cell.bbox().top, BOTTOM: cell.bbox().bottom}

    def rail_band(net, side):
        if net == GROUND:
            inner, width = (hole.top, ring) if side == TOP else (hole.bottom, ring)
        else:
            inner, width = (tie_hole.top, tie) if side == TOP else (tie_hole.bottom, tie)
        return ordered(inner, inner + side * width)

    # tracks
    for side in (TOP, BOTTOM):
        for net, level in levels[side].items():
            low, high = track_band(side, level)
            shapes["Metal3"].insert(db.Box(intervals[net][0], low, intervals[net][1], high))

    # risers; the leftmost riser of a net runs on to the cell edge as its pin
    half = pdk.um(RISER) // 2
    reach_via = pdk.um(pdk.via_size("Via1")) // 2 + pdk.um(pdk.via_endcap("Via1"))
    exits = {}
    for site, terminal, net, x in terminals(sites):
        if net not in fixed and x < exits.get(net, x + 1):
            exits[net] = x

    for site, terminal, net, x in terminals(sites):
        side = rail_side if net in fixed else sides[net]
        target = rail_band(net, side) if net in fixed else track_band(side, levels[side][net])
        middle = (target[0] + target[1]) // 2
        far = target[side == TOP]
        if exits.get(net) == x:
            far = edge[side]
        if terminal == "gate":
            low, high = site.pad(side)
            gate_pad(cell, site, low, high)
            centre = pdk.snap((low + high) // 2)
            via(cell, "Via1", db.Point(x, centre))
            near = centre - side * reach_via
        else:
            strip = site.strip(terminal)
            metal_half = pdk.um(pdk.via_size("Via1") + 2 * pdk.rule("V1.c")) // 2
            shapes["Metal1"].insert(db.Box(x - metal_half, strip.bottom, x + metal_half, strip.top))
            endcap = pdk.um(pdk.via_endcap("Via1"))
            via_row(cell, "Via1", db.Box(x - half, strip.bottom + endcap, x + half, strip.top - endcap),
                    horizontal=False)
            near = strip.bottom if side == TOP else strip.top
        shapes["Metal2"].insert(db.Box(x - half, min(near, far), x + half, max(near, far)))
        via(cell, "Via1" if net in fixed else "Via2", db.Point(x, middle))
        if far == edge[side]:
            low, high = ordered(far, far - side * pdk.um(PIN))
            label(cell, "Metal2", net, db.Box(x - half, low, x + half, high))

    # dummies tied to the rail beside them
    rail = RAIL[device]
    if rail == GROUND:
        sides_x = (hole.left - ring // 2, hole.right + ring // 2)
    else:
        sides_x = (tie_hole.left - tie // 2, tie_hole.right + tie // 2)
    for site in (sites[0], sites[-1]) if dummies else ():
        low, high = site.pad(BOTTOM)
        gate_pad(cell, site, low, high)
        if site is sites[0]:
            block = db.Box(sides_x[0], low, site.strip("drain").right, site.activ.bottom)
        else:
            block = db.Box(site.strip("source").left, low, sides_x[1], site.activ.bottom)
        shapes["Metal1"].insert(block)

    # rail pins
    label(cell, "Metal1", GROUND, db.Box(outer.left, hole.bottom, outer.left + ring, hole.bottom + ring))
    if device == "pmos":
        x = sides_x[0]
        centre = tie_hole.top + tie // 2
        via(cell, "Via1", db.Point(x, centre))
        shapes["Metal2"].insert(db.Box(x - half, centre - reach_via, x + half, edge[TOP]))
        label(cell, "Metal2", rail, db.Box(x - half, edge[TOP] - pdk.um(PIN), x + half, edge[TOP]))
    return cell


def gate_pad(cell, site, low, high):
    """GatPoly from the gate's end out to a contacted pad between low and high, with its Metal1."""
    layout = cell.layout()
    gate = site.gate()
    size = pdk.um(pdk.rule("Cnt.a"))
    enclosure = pdk.um(pdk.rule("Cnt.d"))
    end = gate.top if low > gate.center().y else gate.bottom
    cell.shapes(pdk.layer(layout, "GatPoly")).insert(db.Box(gate.left, min(low, end), gate.right, max(high, end)))
    cell.shapes(pdk.layer(layout, "Metal1")).insert(db.Box(gate.left, low, gate.right, high))
    y = pdk.snap((low + high - size) // 2)
    pitch = size + pdk.um(pdk.rule("Cnt.b"))
    contacts = cell.shapes(pdk.layer(layout, "Cont"))
    for x in contact_row(gate.left, gate.right, pitch, size, enclosure):
        contacts.insert(db.Box(x, y, x + size, y + size))
