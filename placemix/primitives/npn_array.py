import re

import klayout.db as db

from placemix import netlist, pdk
from placemix.primitives.draw import label, npn_geometry, npn_row, tie_dummy, via_array, via_pair

MAX_ROWS = 5
MAX_COLUMNS = 5
MAX_NETS = 3
LETTERS = re.compile(r"[A-CE-Z]+")
NET_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
GROUND = "VSS"
DUMMY = "D"

# wiring, um
TIE_BAR = 0.3
EMITTER_LINE = 0.7
LINK = 0.4
LINK_GAP = 0.3
TRACK = 0.7
TRACK_GAP = 0.4
TRACK_CLEAR = 0.3
STRAP_GAP = 0.6


def check(rows, nets):
    if not isinstance(rows, (tuple, list)) or not 1 <= len(rows) <= MAX_ROWS:
        raise ValueError(f"rows must be a tuple of 1 to {MAX_ROWS} strings, not {rows!r}")
    for row in rows:
        if not isinstance(row, str) or not LETTERS.fullmatch(row):
            raise ValueError(f"a row is a string of capital letters other than {DUMMY}, not {row!r}")
    if len({len(row) for row in rows}) != 1 or len(rows[0]) > MAX_COLUMNS:
        raise ValueError(f"the rows must be of one length of 1 to {MAX_COLUMNS}, not {[len(row) for row in rows]}")
    letters = set("".join(rows))
    if not isinstance(nets, dict) or set(nets) != letters:
        raise ValueError(f"nets must name the net of each letter {', '.join(sorted(letters))} and no other")
    for letter, net in nets.items():
        if not isinstance(net, str) or not NET_NAME.fullmatch(net):
            raise ValueError(f"{net!r} of {letter} is not a net name")
        if net.upper() == GROUND:
            raise ValueError(f"{GROUND} is the emitters' and guard ring's net and can't be the net of {letter}")
    if len(set(nets.values())) > MAX_NETS:
        raise ValueError(f"{len(set(nets.values()))} nets exceed the limit of {MAX_NETS} tracks in a row")


def ports(rows, nets):
    check(rows, nets)
    found = []
    for letter in sorted(nets):
        if nets[letter] not in found:
            found.append(nets[letter])
    return found + [GROUND]


def build(layout, name, rows, nets):
    """The rows, first row on top, in a ring of dummies, each device's collector and base on its letter's net.

    One row cell of devices and their ties is stacked, so neighbouring rows share their tie bands.
    """
    check(rows, nets)
    cell = layout.create_cell(name)
    device = pdk.pcell(layout, "npn13G2", Nx=1)
    geometry = npn_geometry(device)
    outer, hole, ring = geometry["outer"], geometry["hole"], geometry["ring"]
    collector, base, plate = geometry["collector"], geometry["base"], geometry["plate"]
    columns = len(rows[0]) + 2
    grid = [DUMMY * columns] + [DUMMY + row + DUMMY for row in reversed(rows)] + [DUMMY * columns]

    # stacked rows
    row_cell = layout.create_cell(f"{name}_row")
    row_sites, row_outer, _ = npn_row(row_cell, device, geometry, DUMMY * columns)
    pitch = outer.height() - ring
    sites = []
    for index, letters in enumerate(grid):
        shift = db.Trans(0, index * pitch)
        cell.insert(db.CellInstArray(row_cell.cell_index(), shift))
        sites.append([(letter, shift * trans) for letter, (_, trans) in zip(letters, row_sites)])
    array_outer = row_outer + db.Trans(0, (len(grid) - 1) * pitch) * row_outer
    array_hole = array_outer.enlarged(-ring, -ring)

    metal1 = cell.shapes(pdk.layer(layout, "Metal1"))
    metal2 = cell.shapes(pdk.layer(layout, "Metal2"))
    metal3 = cell.shapes(pdk.layer(layout, "Metal3"))
    metal4 = cell.shapes(pdk.layer(layout, "Metal4"))

    # collector tracks above every device row, one for each net
    names = ports(rows, nets)[:-1]
    track, gap, clear = pdk.um(TRACK), pdk.um(TRACK_GAP), pdk.um(TRACK_CLEAR)
    tracks = {}
    for index in range(1, len(grid) - 1):
        for level, net in enumerate(names):
            bottom = index * pitch + collector.top + clear + level * (track + gap)
            box = db.Box(array_outer.left, bottom, array_outer.right, bottom + track)
            metal3.insert(box)
            tracks.setdefault(net, []).append(box)

    # emitters to every tie band of the row on Metal2
    half = pdk.um(EMITTER_LINE) // 2
    column_pitch = outer.width() - ring
    for index in range(1, len(grid) - 1):
        middle = index * pitch + pdk.snap(plate.center().y)
        metal2.insert(db.Box(array_outer.left, middle - half, array_outer.right, middle + half))
        for column in range(columns + 1):
            x = outer.left + ring // 2 + column * column_pitch
            via_pair(cell, "Via1", db.Point(x, middle), horizontal=False)

    # devices: collector and base linked beside the emitter, one stub up to the tracks
    # Every stub runs up to the highest track, whichever track it joins, so each device carries equal metal.
    link_left = max(collector.right, base.right) + pdk.um(LINK_GAP)
    link = db.Box(link_left, base.bottom, link_left + pdk.um(LINK), collector.top)
    stub = pdk.um(max(pdk.via_pair_width("Via1"), pdk.via_pair_width("Via2")))
    centre_x = plate.center().x
    for index, row in enumerate(sites):
        for letter, trans in row:
            if letter == DUMMY:
                tie_dummy(cell, geometry, trans, trans * hole, pdk.um(TIE_BAR))
                continue
            metal1.insert(trans * link)
            metal1.insert(trans * db.Box(collector.right, collector.bottom, link.right, collector.top))
            metal1.insert(trans * db.Box(base.right, base.bottom, link.right, base.top))
            strip = trans * collector
            x = (trans * db.Point(centre_x, 0)).x
            target = tracks[nets[letter]][index - 1]
            highest = tracks[names[-1]][index - 1].top
            metal2.insert(db.Box(x - stub // 2, strip.bottom, x + stub // 2, highest))
            via_pair(cell, "Via1", db.Point(x, strip.center().y))
            via_pair(cell, "Via2", db.Point(x, target.center().y))

    # tracks of a net joined across the rows on Metal4, over both dummy columns
    strap_pitch = track + pdk.um(STRAP_GAP)
    for level, net in enumerate(names):
        low, high = tracks[net][0], tracks[net][-1]
        offset = pdk.snap((2 * level - len(names) + 1) * strap_pitch / 2)
        for letter, trans in (sites[0][0], sites[0][-1]):
            x = (trans * db.Point(centre_x, 0)).x + offset
            strap = db.Box(x - track // 2, low.bottom, x + track // 2, high.top)
            metal4.insert(strap)
            for box in tracks[net]:
                via_array(cell, "Via3", strap & box)

    # pins at the left edge, on the lowest row's tracks
    for net in names:
        box = tracks[net][0]
        label(cell, "Metal3", net, db.Box(box.left, box.bottom, box.left + track, box.top))
    label(cell, "Metal1", GROUND, db.Box(array_outer.left, array_hole.bottom, array_hole.left, array_hole.bottom + ring))
    return cell


def schematic(name, rows, nets):
    check(rows, nets)
    counts = {letter: "".join(rows).count(letter) for letter in sorted(nets)}
    dummies = (len(rows) + 2) * (len(rows[0]) + 2) - len(rows) * len(rows[0])
    return netlist.render("npn_array", cell=name, ports=" ".join(ports(rows, nets)), rows=rows,
                          groups=[(letter, nets[letter], count) for letter, count in counts.items()],
                          dummies=dummies)
