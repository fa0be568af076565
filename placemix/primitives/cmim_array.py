import klayout.db as db

from placemix import pdk, templates
from placemix.primitives import guard_ring
from placemix.primitives.draw import cmim_geometry, label, via_pair, via_row

UNIT_MIN = 5.0
UNIT_MAX = 30.0

# spacing, um
GAP = 1.8
CHANNEL = 3.6
RING_SPACE = 1.0
RING_WIDTH = 0.5

# channel wiring, um
TRACK = 0.5
TRACK_SPACE = 0.25
STUB = 0.7
MINUS_OFFSET = 0.5
STACK_MARGIN = 0.6
ISLAND_GAP = 0.3

# kit rules, um
TOPMETAL1_WIDTH = 1.64
TOPVIA1 = 0.42
TOPVIA1_METAL5 = 0.10
TOPVIA1_TOPMETAL1 = 0.42


def capacitors(arrangement, unit):
    """Check the parameters and return the capacitor letters, A or A and B."""
    if isinstance(arrangement, str) or not all(isinstance(row, str) for row in arrangement):
        raise ValueError("the arrangement must be a sequence of row strings")
    rows = len(arrangement)
    if rows == 0 or rows % 2:
        raise ValueError(f"the arrangement needs an even number of rows, not {rows}")
    columns = len(arrangement[0])
    if columns == 0 or any(len(row) != columns for row in arrangement):
        raise ValueError("the rows of the arrangement must be of equal, nonzero length")
    units = "".join(arrangement)
    letters = sorted(set(units))
    if letters not in (["A"], ["A", "B"]):
        raise ValueError(f"the arrangement may hold A alone or A and B, not {''.join(letters)}")
    if units.count("A") != units.count(letters[-1]):
        raise ValueError(f"A and B need equal unit counts, not {units.count('A')} and {units.count('B')}")
    for letter in letters:
        x = sum(2 * column - columns + 1 for row in arrangement for column, cell in enumerate(row) if cell == letter)
        y = sum(2 * index - rows + 1 for index, row in enumerate(arrangement) for cell in row if cell == letter)
        if x or y:
            raise ValueError(f"the centroid of {letter} is off the array centre")
    if isinstance(unit, bool) or not isinstance(unit, (int, float)):
        raise ValueError(f"unit must be a number of um, not {unit!r}")
    if not UNIT_MIN <= unit <= UNIT_MAX:
        raise ValueError(f"unit must be from {UNIT_MIN} to {UNIT_MAX} um, not {unit}")
    if round(unit / pdk.GRID, 6) % 1:
        raise ValueError(f"unit {unit} um is off the {pdk.GRID} um grid")
    return letters


def suffixes(letters):
    return [""] if letters == ["A"] else letters


def ports(letters):
    names = []
    for suffix in suffixes(letters):
        names += ["PLUS" + suffix, "MINUS" + suffix]
    return names + ["VSS"]


def unit_frame(geometry):
    """Tab, islands and via sites of one unit in its own frame, tab side up.

    The TopMetal1 tab sits at the left end of the top edge. A unit turned by
    180 degrees across a channel then has its tab at the other end, and the
    two tabs clear TM1.b side by side.
    """
    mim, plate, top = geometry["mim"], geometry["plate"], geometry["top"]
    via4 = pdk.um(pdk.via_size("Via4"))
    endcap = pdk.um(pdk.via_endcap("Via4"))
    stub = pdk.um(STUB)
    topvia = pdk.um(TOPVIA1)
    tab_width = pdk.um(TOPMETAL1_WIDTH)

    island_bottom = plate.top + pdk.um(ISLAND_GAP)
    left = pdk.snap(top.left + (tab_width - topvia) // 2)
    bottom = island_bottom + pdk.um(TOPVIA1_METAL5)
    topvia_box = db.Box(left, bottom, left + topvia, bottom + topvia)
    tab = db.Box(top.left, top.top, top.left + tab_width, topvia_box.top + pdk.um(TOPVIA1_TOPMETAL1))

    plus_x = tab.center().x
    plus_bottom = topvia_box.top + 2 * endcap
    plus_via = db.Box(plus_x - stub // 2, plus_bottom, plus_x + stub // 2, plus_bottom + via4)
    island = db.Box(tab.left, island_bottom, tab.right, plus_via.top + 2 * endcap)

    minus_x = pdk.snap(mim.width() // 2 - pdk.um(MINUS_OFFSET))
    minus_bottom = pdk.snap(mim.top + (plate.top - mim.top - via4) // 2)
    minus_via = db.Box(minus_x - stub // 2, minus_bottom, minus_x + stub // 2, minus_bottom + via4)

    # dummy plates reach out over the ring
    ring_bottom = mim.top + pdk.um(RING_SPACE)
    stack = db.Box(topvia_box.right + pdk.um(pdk.via_space("Via4")), ring_bottom, mim.right - pdk.um(STACK_MARGIN), ring_bottom + pdk.um(RING_WIDTH))
    extension = db.Box(plate.left, plate.top, plate.right, max(stack.top, topvia_box.top) + pdk.um(TOPVIA1_METAL5))

    return {
        "tab": tab,
        "topvia": topvia_box,
        "island": island,
        "plus": plus_via,
        "minus": minus_via,
        "stack": stack,
        "extension": extension,
    }


def placed(rotation, target, local):
    turned = rotation * local
    return db.Trans(rotation, target.left - turned.left, target.bottom - turned.bottom)


def build(layout, name, arrangement, unit):
    letters = capacitors(arrangement, unit)
    cell = layout.create_cell(name)
    device = pdk.pcell(layout, "cmim", w=f"{unit:g}u", l=f"{unit:g}u")
    geometry = cmim_geometry(device)
    frame = unit_frame(geometry)
    mim = geometry["mim"]
    side = mim.width()
    gap = pdk.um(GAP)
    channel = pdk.um(CHANNEL)
    rows = len(arrangement)
    columns = len(arrangement[0])
    stub = pdk.um(STUB)
    endcap = pdk.um(pdk.via_endcap("Via4"))

    def shapes(layer_name):
        return cell.shapes(pdk.layer(layout, layer_name))

    # placement: rows pair up across a channel, dummy ring outside
    row_y = [0]
    for index in range(1, rows + 2):
        across = 2 <= index <= rows and index % 2 == 0
        row_y.append(row_y[-1] + side + (channel if across else gap))
    column_x = [index * (side + gap) for index in range(columns + 2)]

    sites = []
    for row in range(rows + 2):
        for column in range(columns + 2):
            letter = None
            if row == 0:
                rotation = db.Trans.R180
            elif row == rows + 1:
                rotation = db.Trans.R0
            elif column == 0:
                rotation = db.Trans.R90
            elif column == columns + 1:
                rotation = db.Trans.R270
            else:
                letter = arrangement[row - 1][column - 1]
                rotation = db.Trans.R0 if row % 2 else db.Trans.R180
            target = db.Box(column_x[column], row_y[row], column_x[column] + side, row_y[row] + side)
            trans = placed(rotation, target, mim)
            cell.insert(db.CellInstArray(device.cell_index(), trans))
            sites.append({"row": row - 1, "letter": letter, "trans": trans})

    # guard ring
    array_box = db.Box(column_x[0], row_y[0], column_x[-1] + side, row_y[-1] + side)
    ring_space = pdk.um(RING_SPACE)
    ring_width = pdk.um(RING_WIDTH)
    ring_hole = array_box.enlarged(ring_space, ring_space)
    ring_outer = guard_ring.draw(cell, ring_hole, width=RING_WIDTH, fill_implant=False)

    # channel tracks, lowest first
    # A VSS track parts the two capacitors so that their top plate tracks do not couple.
    nets = [("MINUS" + suffix, "PLUS" + suffix) for suffix in suffixes(letters)]
    order = list(nets[0])
    if len(nets) > 1:
        order += ["VSS", nets[1][1], nets[1][0]]
    track = pdk.um(TRACK)
    pitch = track + pdk.um(TRACK_SPACE)
    tracks = []
    for pair in range(rows // 2):
        first = row_y[2 * pair + 1] + side + (channel - len(order) * pitch + pdk.um(TRACK_SPACE)) // 2
        bands = {}
        for index, net in enumerate(order):
            low = pdk.snap(first + index * pitch)
            bands[net] = db.Box(array_box.left, low, array_box.right, low + track)
            shapes("Metal3").insert(bands[net])
        tracks.append(bands)

    # shield ends drop to the ring
    for bands in tracks:
        if "VSS" not in bands:
            continue
        band = bands.pop("VSS")
        shapes("Metal3").insert(db.Box(ring_outer.left, band.bottom, ring_outer.right, band.top))
        for left, right in ((ring_outer.left, ring_hole.left), (ring_hole.right, ring_outer.right)):
            pad = db.Box(left, band.bottom, right, band.top)
            shapes("Metal2").insert(pad)
            for via in ("Via1", "Via2"):
                via_row(cell, via, pad)

    # active units
    for site in sites:
        if site["letter"] is None:
            continue
        trans = site["trans"]
        suffix = "" if letters == ["A"] else site["letter"]
        bands = tracks[site["row"] // 2]
        shapes("TopMetal1").insert(trans * frame["tab"])
        shapes("TopVia1").insert(trans * frame["topvia"])
        shapes("Metal5").insert(trans * frame["island"])
        for net, via in (("PLUS" + suffix, frame["plus"]), ("MINUS" + suffix, frame["minus"])):
            via_box = trans * via
            band = bands[net]
            via_row(cell, "Via4", via_box)
            via_box = via_box.enlarged(0, endcap)
            shapes("Metal4").insert(db.Box(via_box.left, min(via_box.bottom, band.bottom), via_box.right, max(via_box.top, band.top)))
            via_pair(cell, "Via3", db.Point(via_box.center().x, band.center().y))

    # dummies, both plates down to the ring
    for site in sites:
        if site["letter"] is not None:
            continue
        trans = site["trans"]
        shapes("TopMetal1").insert(trans * frame["tab"])
        shapes("TopVia1").insert(trans * frame["topvia"])
        shapes("Metal5").insert(trans * frame["extension"])
        stack = trans * frame["stack"]
        for metal in ("Metal2", "Metal3", "Metal4"):
            shapes(metal).insert(stack)
        horizontal = stack.width() > stack.height()
        vias = stack.enlarged(-endcap, 0) if horizontal else stack.enlarged(0, -endcap)
        for via in ("Via1", "Via2", "Via3", "Via4"):
            via_row(cell, via, vias, horizontal)

    # spines under the side dummies join the channels
    if len(tracks) > 1:
        wired = sorted(tracks[0])
        for column in (0, columns + 1):
            for index, net in enumerate(wired):
                x = pdk.snap(column_x[column] + (index + 1) * side // (len(wired) + 1))
                low = min(bands[net].bottom for bands in tracks)
                high = max(bands[net].top for bands in tracks)
                shapes("Metal4").insert(db.Box(x - stub // 2, low, x + stub // 2, high))
                for bands in tracks:
                    via_pair(cell, "Via3", db.Point(x, bands[net].center().y))

    # ports
    for net, band in tracks[0].items():
        label(cell, "Metal3", net, db.Box(band.left, band.bottom, band.left + band.height(), band.top))
    label(cell, "Metal1", "VSS", db.Box(ring_outer.left, ring_hole.bottom, ring_hole.left, ring_hole.bottom + ring_width))
    return cell


def schematic(name, arrangement, unit):
    letters = capacitors(arrangement, unit)
    units = "".join(arrangement).count("A")
    dummies = 2 * (len(arrangement[0]) + 2) + 2 * len(arrangement)
    return templates.render("cmim_array", cell=name, ports=ports(letters), suffixes=suffixes(letters),
                            units=units, dummies=dummies, size=f"{unit:g}")
