import klayout.db as db

from placemix import pdk, templates
from placemix.primitives import guard_ring
from placemix.primitives.draw import contact_band, label, npn_geometry, tie_dummy, tie_sides, via_pair

# collector, base, emitter of each quad device
DEVICES = {
    "Q5": ("IFP", "LOP", "RFP"),
    "Q6": ("IFN", "LON", "RFP"),
    "Q7": ("IFP", "LON", "RFN"),
    "Q8": ("IFN", "LOP", "RFN"),
}
LETTERS = {"A": "Q5", "B": "Q6", "C": "Q7", "D": "Q8"}
ARRANGEMENT = ("ABCD", "DCBA")
PORTS = ["IFP", "IFN", "LOP", "LON", "RFP", "RFN", "VSS"]

COLLECTOR_TRACK = 0.8
COLLECTOR_GAP = 0.6
BASE_TRACK = 0.5
BASE_GAP = 0.3
BASE_CLEAR = 0.25
EMITTER_TRACK = 0.5
EMITTER_PITCH = 0.9
COLLECTOR_STUB_OFFSET = 0.5
STRAP = 0.8
STRAP_GAP = 0.5
TIE_BAR = 0.3

# each LO strap sits beside each RF strap once, so both LO nets couple equally to both RF nets
STRAP_ORDER = {"left": ["RFP", "LOP", "LON", "RFN"], "right": ["RFP", "LON", "LOP", "RFN"]}


def check(nx, arrangement):
    if nx % 2 or not 2 <= nx <= 20:
        raise ValueError(f"Nx of a quad device must be even, from 2 to 20, not {nx}")
    if len(arrangement) != 2 or any(len(row) != len(arrangement[0]) for row in arrangement):
        raise ValueError("the arrangement must be two rows of equal length")
    if sorted("".join(arrangement)) != sorted("AABBCCDD"):
        raise ValueError("every device must appear exactly twice in the arrangement")


def build(layout, name="hbt_quad", nx=2, arrangement=ARRANGEMENT):
    check(nx, arrangement)
    cell = layout.create_cell(name)
    device = pdk.pcell(layout, "npn13G2", Nx=nx // 2)
    geometry = npn_geometry(device)
    outer, hole, ring = geometry["outer"], geometry["hole"], geometry["ring"]
    pitch = outer.width() - ring
    columns = len(arrangement[0]) + 2

    # placement: row 1 is row 0 turned by 180 degrees, ties overlapping
    row_y = 2 * outer.top - ring
    sites = []
    for column in range(columns):
        x = column * pitch
        dummy = column in (0, columns - 1)
        for row in (0, 1):
            if row == 0:
                trans = db.Trans(db.Trans.R0, x, 0)
            else:
                trans = db.Trans(db.Trans.R180, x + outer.left + outer.right, row_y)
            letter = None if dummy else arrangement[row][column - 1]
            sites.append({"row": row, "trans": trans, "letter": letter})
            cell.insert(db.CellInstArray(device.cell_index(), trans))

    # guard ring on the outer band of the ties, inner bands contacted too
    array_outer = db.Box()
    for site in sites:
        array_outer += site["trans"] * outer
    array_hole = array_outer.enlarged(-ring, -ring)
    guard_ring.draw(cell, array_hole, width=pdk.dbu_to_um(ring), fill_implant=False)
    metal1 = cell.shapes(pdk.layer(layout, "Metal1"))
    ties = db.Region()
    inner = set()
    for site in sites:
        ties += db.Region(site["trans"] * outer) - db.Region(site["trans"] * hole)
        for side in tie_sides(geometry, site["trans"]):
            if array_hole.contains(side.center()):
                inner.add((side.left, side.bottom, side.right, side.top))
    metal1.insert(ties.merged())
    for left, bottom, right, top in sorted(inner):
        contact_band(cell, db.Box(left, bottom, right, top))

    # tracks, physical coordinates
    row0 = sites[0]["trans"]
    row1 = sites[1]["trans"]
    collector0 = row0 * geometry["collector"]
    collector1 = row1 * geometry["collector"]
    middle = pdk.snap((collector0.top + collector1.bottom) // 2)
    track = pdk.um(COLLECTOR_TRACK)
    gap = pdk.um(COLLECTOR_GAP)
    collector_tracks = {
        "low": (middle - gap // 2 - track, middle - gap // 2),
        "high": (middle + gap // 2, middle + gap // 2 + track),
    }

    base = pdk.um(BASE_TRACK)
    base_gap = pdk.um(BASE_GAP)
    clear = pdk.um(BASE_CLEAR)
    local_base = geometry["base"]
    near = (local_base.bottom - clear - base, local_base.bottom - clear)
    far = (near[0] - base_gap - base, near[0] - base_gap)
    plate = geometry["plate"]
    emitter = pdk.um(EMITTER_TRACK)
    spacing = pdk.um(EMITTER_PITCH)
    plate_middle = pdk.snap(plate.center().y)
    upper = (plate_middle + spacing // 2 - emitter // 2, plate_middle + spacing // 2 + emitter // 2)
    lower = (plate_middle - spacing // 2 - emitter // 2, plate_middle - spacing // 2 + emitter // 2)

    def row_band(row, local):
        trans = row0 if row == 0 else row1
        box = trans * db.Box(0, local[0], 1, local[1])
        return box.bottom, box.top

    # every device reaches a near track with one half and a far one with the other, and RFP and RFN
    # take turns beside the LO tracks, so both couple equally to them
    track_of = {}
    for row in (0, 1):
        track_of[(row, "IFP")] = collector_tracks["low"]
        track_of[(row, "IFN")] = collector_tracks["high"]
        track_of[(row, "LOP")] = row_band(row, near if row == 0 else far)
        track_of[(row, "LON")] = row_band(row, far if row == 0 else near)
        track_of[(row, "RFP")] = row_band(row, upper if row == 0 else lower)
        track_of[(row, "RFN")] = row_band(row, lower if row == 0 else upper)

    # straps over the dummies join the rows
    left_dummy = sites[0]["trans"] * hole
    right_dummy = sites[-1]["trans"] * hole
    strap = pdk.um(max(STRAP, pdk.via_pair_width("Via3")))
    strap_pitch = strap + pdk.um(STRAP_GAP)
    straps = {}
    for side, box in (("left", left_dummy), ("right", right_dummy)):
        order = STRAP_ORDER[side]
        first = box.center().x - (len(order) - 1) * strap_pitch // 2
        for index, net in enumerate(order):
            x = pdk.snap(first + index * strap_pitch)
            straps[(side, net)] = (x - strap // 2, x + strap // 2)
    x_low = min(edges[0] for edges in straps.values())
    x_high = max(edges[1] for edges in straps.values())

    metal2 = cell.shapes(pdk.layer(layout, "Metal2"))
    metal3 = cell.shapes(pdk.layer(layout, "Metal3"))
    metal4 = cell.shapes(pdk.layer(layout, "Metal4"))
    # sorted, so that the shapes are written in one order whatever the string hash
    tracks = sorted({(net, band) for (row, net), band in track_of.items()})
    for net, (bottom, top) in tracks:
        metal3.insert(db.Box(x_low, bottom, x_high, top))

    strap_low = min(bottom for net, (bottom, top) in tracks)
    strap_high = max(top for net, (bottom, top) in tracks)
    for (side, net), (left, right) in straps.items():
        metal4.insert(db.Box(left, strap_low, right, strap_high))
        for track_net, (bottom, top) in tracks:
            if track_net == net:
                via_pair(cell, "Via3", db.Point((left + right) // 2, (bottom + top) // 2))
        if side == "left":
            label(cell, "Metal4", net, db.Box(left, strap_low, right, strap_low + strap))

    for net in ("IFP", "IFN"):
        bottom, top = track_of[(0, net)]
        label(cell, "Metal3", net, db.Box(x_high - strap, bottom, x_high, top))

    # device wiring
    stub = pdk.um(max(pdk.via_pair_width("Via1"), pdk.via_pair_width("Via2")))
    offset = pdk.um(COLLECTOR_STUB_OFFSET)
    centre_x = geometry["plate"].center().x
    for site in sites:
        trans = site["trans"]
        if site["letter"] is None:
            tie_dummy(cell, geometry, trans, array_hole, pdk.um(TIE_BAR))
            continue
        collector_net, base_net, emitter_net = DEVICES[LETTERS[site["letter"]]]
        row = site["row"]
        for pin, net, shift in ((geometry["collector"], collector_net, -offset), (geometry["base"], base_net, 0)):
            strip = trans * pin
            x = (trans * db.Point(centre_x + shift, 0)).x
            bottom, top = track_of[(row, net)]
            low = min(strip.bottom, bottom)
            high = max(strip.top, top)
            metal2.insert(db.Box(x - stub // 2, low, x + stub // 2, high))
            via_pair(cell, "Via1", db.Point(x, strip.center().y))
            via_pair(cell, "Via2", db.Point(x, (bottom + top) // 2))
        bottom, top = track_of[(row, emitter_net)]
        x = (trans * db.Point(centre_x, 0)).x
        via_pair(cell, "Via2", db.Point(x, (bottom + top) // 2))

    label(cell, "Metal1", "VSS", db.Box(array_outer.left, array_hole.bottom, array_hole.left, array_hole.bottom + ring))
    return cell


def schematic(name="hbt_quad", nx=2, arrangement=ARRANGEMENT):
    # the arrangement places the halves and leaves the circuit as it is
    check(nx, arrangement)
    return templates.render("hbt_quad", cell=name, half=nx // 2)
