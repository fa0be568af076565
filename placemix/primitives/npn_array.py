import itertools
import re

import klayout.db as db

from placemix import pdk, templates
from placemix.primitives.draw import label, npn_geometry, npn_row, tie_dummy, via_array, via_pair

MAX_ROWS = 12
MAX_COLUMNS = 12
MAX_NETS = 3
LETTERS = re.compile(r"[A-CE-Z]+")
LETTER = re.compile(r"[A-CE-Z]")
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

# arrangement cost, steps in half pitches
NEIGHBOURS = ((2, 0, 1.0), (0, 2, 1.0), (2, 2, 0.5), (2, -2, 0.5))
MOMENT_WEIGHT = 4.0


def check_rows(rows):
    if not isinstance(rows, (tuple, list)) or not 1 <= len(rows) <= MAX_ROWS:
        raise ValueError(f"rows must be a tuple of 1 to {MAX_ROWS} strings, not {rows!r}")
    for row in rows:
        if not isinstance(row, str) or not LETTERS.fullmatch(row):
            raise ValueError(f"a row is a string of capital letters other than {DUMMY}, not {row!r}")
    if len({len(row) for row in rows}) != 1 or len(rows[0]) > MAX_COLUMNS:
        raise ValueError(f"the rows must be of one length of 1 to {MAX_COLUMNS}, not {[len(row) for row in rows]}")


def check(rows, nets):
    check_rows(rows)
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


# arrangement

def places(rows, columns):
    """Every place in half pitches from the array centre, x to the right and y up, top row first."""
    return [(2 * column - columns + 1, rows - 1 - 2 * row) for row in range(rows) for column in range(columns)]


def mirror(place):
    return -place[0], -place[1]


def moments(place):
    x, y = place
    return x * x, y * y, x * y


def check_counts(counts, rows, columns):
    if not isinstance(counts, dict) or not counts:
        raise ValueError(f"counts must map group letters to device counts, not {counts!r}")
    for letter, count in counts.items():
        if not isinstance(letter, str) or not LETTER.fullmatch(letter):
            raise ValueError(f"a group is one capital letter other than {DUMMY}, not {letter!r}")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ValueError(f"group {letter} needs a whole number of at least 1 device, not {count!r}")
    for name, value, limit in (("rows", rows, MAX_ROWS), ("columns", columns, MAX_COLUMNS)):
        if not isinstance(value, int) or isinstance(value, bool) or not 1 <= value <= limit:
            raise ValueError(f"{name} must be a whole number from 1 to {limit}, not {value!r}")
    total = sum(counts.values())
    if total != rows * columns:
        raise ValueError(f"{total} devices do not fill {rows} rows of {columns}")
    odd = sorted(letter for letter, count in counts.items() if count % 2)
    if odd and total % 2 == 0:
        raise ValueError(f"{', '.join(odd)} of odd count need the centre place, which {rows} rows of {columns} lack")
    if len(odd) > 1:
        raise ValueError(f"only one group of odd count can take the centre place, not {', '.join(odd)}")


def arrangement(counts, rows, columns):
    """Rows of group letters, top row first, symmetric through the centre and spread by swapping mirrored pairs."""
    check_counts(counts, rows, columns)
    grid = places(rows, columns)
    xs = sorted({x for x, y in grid})
    ys = sorted({y for x, y in grid}, reverse=True)
    spread_x, spread_y, _ = (sum(values) / len(grid) for values in zip(*map(moments, grid)))
    target = (spread_x, spread_y, 0.0)
    scale = (spread_x or 1.0, spread_y or 1.0, (spread_x * spread_y) ** 0.5 or 1.0)

    placed = {}
    for letter, count in counts.items():
        if count % 2:
            placed[0, 0] = letter
    halves = [place for place in grid if place[1] > 0 or (place[1] == 0 and place[0] > 0)]
    pairs = {letter: count // 2 for letter, count in sorted(counts.items())}
    given = dict.fromkeys(pairs, 0)
    for step, place in enumerate(halves, start=1):
        letter = max((letter for letter in pairs if given[letter] < pairs[letter]),
                     key=lambda letter: pairs[letter] * step / len(halves) - given[letter])
        given[letter] += 1
        placed[place] = placed[mirror(place)] = letter

    def cost(points, letters):
        total = 0.0
        for letter in letters:
            for y in {y for x, y in points}:
                total += (sum(placed[x, y] == letter for x in xs) - counts[letter] / rows) ** 2
            for x in {x for x, y in points}:
                total += (sum(placed[x, y] == letter for y in ys) - counts[letter] / columns) ** 2
            members = [place for place, name in placed.items() if name == letter]
            means = (sum(values) / counts[letter] for values in zip(*map(moments, members)))
            for mean, middle, size in zip(means, target, scale):
                total += MOMENT_WEIGHT * counts[letter] * ((mean - middle) / size) ** 2
        for x, y in points:
            for dx, dy, weight in NEIGHBOURS:
                for sign in (1, -1):
                    if placed.get((x + sign * dx, y + sign * dy)) == placed[x, y]:
                        total += weight
        return total

    def swap(first, second):
        placed[first], placed[second] = placed[second], placed[first]
        placed[mirror(first)], placed[mirror(second)] = placed[first], placed[second]

    improved = True
    while improved:
        improved = False
        for first, second in itertools.combinations(halves, 2):
            if placed[first] == placed[second]:
                continue
            points = {first, second, mirror(first), mirror(second)}
            letters = {placed[first], placed[second]}
            before = cost(points, letters)
            swap(first, second)
            if cost(points, letters) < before - 1e-9:
                improved = True
            else:
                swap(first, second)
    return tuple("".join(placed[x, y] for x in xs) for y in ys)


def offsets(rows):
    """Centroid of each letter's places from the array centre, in device pitches, x to the right and y up."""
    check_rows(rows)
    sums = {}
    for (x, y), letter in zip(places(len(rows), len(rows[0])), "".join(rows)):
        found = sums.setdefault(letter, [0, 0, 0])
        found[0] += x
        found[1] += y
        found[2] += 1
    return {letter: (x / (2 * count), y / (2 * count)) for letter, (x, y, count) in sorted(sums.items())}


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
    return templates.render("npn_array", cell=name, ports=" ".join(ports(rows, nets)), rows=rows,
                            groups=[(letter, nets[letter], count) for letter, count in counts.items()],
                            dummies=dummies)
