import math
import re

import klayout.db as db

from placemix import pdk, templates
from placemix.primitives import guard_ring
from placemix.primitives.draw import contact_band, label, mos_geometry, via, via_stack
from placemix.primitives.mirror import ACTIV_GAP, PAD_IMPLANT, RAIL, check_unit, gate_pad

PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")
MAX_UNITS = 400
TRIPLE_REACH = 48

# a row of units is about twice as tall as a column is wide, which the default grid assumes
ASPECT = 2.0

# unit frame, um
PAD = (0.18, 0.48)
RAIL_GAP = 0.6
RAIL_WIDTH = 0.4
BUS_GAP = 0.24
TIE_GAP = 0.3
OVERLAP = 0.1

# wiring, um
TRACK = 0.24
TRACK_PITCH = 0.46
TRACK_MARGIN = 0.1
TRACK_LENGTH = 0.7
RISER = 0.3
RISER_SPACE = 0.3
LANDING = (0.3, 0.6)
STRAP = 1.0
PIN = 0.6

# oxide, well and ring around the tie ladder, um
OXIDE = 0.3
WELL = 0.62
RING = 0.42
RING_SPACE = 0.45


# arrangement

def check_groups(groups):
    if not isinstance(groups, dict) or not groups:
        raise ValueError("groups must be a non-empty {net: units} mapping")
    for name, count in groups.items():
        if not isinstance(name, str) or not NAME.match(name) or name in RAIL.values():
            raise ValueError(f"group net {name!r} must be a plain net name other than a rail")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ValueError(f"group {name} needs a whole number of at least 1 unit, not {count!r}")
    total = sum(groups.values())
    if total > MAX_UNITS:
        raise ValueError(f"{total} units exceed the limit of {MAX_UNITS}")
    return total


def positions(rows, columns):
    """Every grid place as doubled coordinates about the centre, so that all are whole numbers."""
    return [(2 * column - columns + 1, 2 * row - rows + 1) for row in range(rows) for column in range(columns)]


def upper(point):
    x, y = point
    return y > 0 or (y == 0 and x > 0)


def distance(point):
    x, y = point
    return math.hypot(x, ASPECT * y)


def zero_triple(free):
    """Three places summing to the centre whose mirrors are free too, nearest the centre first."""
    candidates = sorted((point for point in free if point != (0, 0)), key=distance)[:TRIPLE_REACH]
    best = None
    for index, first in enumerate(candidates):
        for second in candidates[index + 1:]:
            third = (-first[0] - second[0], -first[1] - second[1])
            triple = {first, second, third}
            if len(triple) < 3 or third not in free or third == (0, 0):
                continue
            mirrored = {(-x, -y) for x, y in triple}
            if triple & mirrored or not mirrored <= free:
                continue
            size = sum(distance(point) for point in triple)
            if best is None or size < best[0]:
                best = (size, sorted(triple))
    return None if best is None else best[1]


def plan(groups, rows, columns, tidy=True):
    """{place: group or None} on a rows x columns grid, or None when the groups do not fit it."""
    free = set(positions(rows, columns))
    if len(free) < sum(groups.values()):
        return None
    centre = (0, 0) in free
    odd = [name for name, count in groups.items() if count % 2]
    if odd and not centre:
        return None
    placed = {}
    left = dict(groups)

    def take(point, name):
        free.discard(point)
        placed[point] = name
        if name is not None:
            left[name] -= 1

    # cores: the centre, zero-sum triples and the single units that cannot be centred
    singles = [name for name in odd if groups[name] == 1]
    multiple = [name for name in odd if groups[name] > 1]
    if centre:
        if singles:
            take((0, 0), singles.pop(0))
        elif len(multiple) % 2:
            take((0, 0), multiple.pop(0))
        else:
            take((0, 0), None)
    while singles:
        nearest = sorted((point for point in free if upper(point)), key=distance)
        if not nearest:
            return None
        x, y = nearest[0]
        take((x, y), singles.pop(0))
        take((-x, -y), singles.pop(0) if singles else None)
    while multiple:
        triple = zero_triple(free)
        if triple is None:
            return None
        first = multiple.pop(0)
        second = multiple.pop(0) if multiple else None
        for x, y in triple:
            take((x, y), first)
            take((-x, -y), second)

    # the rest in mirrored pairs, fillers on the pairs farthest out
    pairs = {name: count // 2 for name, count in left.items()}
    halves = sorted((point for point in free if upper(point)), key=distance)
    needed = sum(pairs.values())
    if needed > len(halves):
        return None
    for x, y in halves[needed:]:
        take((x, y), None)
        take((-x, -y), None)
    interleave(halves[:needed], pairs, placed)
    if tidy:
        spread(halves[:needed], placed)
    return placed


def interleave(halves, pairs, placed):
    """Hand out the pairs in raster order, each to the group furthest behind its share, avoiding neighbours."""
    order = sorted(halves, key=lambda point: (point[1], point[0]))
    total = len(order)
    given = {name: 0 for name in pairs}
    for step, (x, y) in enumerate(order, start=1):
        around = set()
        for dx in (-2, 0, 2):
            for dy in (-2, 0, 2):
                for sign in (1, -1):
                    around.add(placed.get((sign * (x + dx), sign * (y + dy))))

        def score(name):
            behind = pairs[name] * step / total - given[name]
            return behind - (0.5 if name in around else 0.0)

        name = max((name for name in pairs if given[name] < pairs[name]), key=score)
        given[name] += 1
        placed[(x, y)] = name
        placed[(-x, -y)] = name


NEIGHBOURS = {(2, 0): 1.0, (0, 2): 0.5, (2, 2): 0.25, (2, -2): 0.25}


def crowding(point, name, placed):
    """Weighted count of the same group beside one place, closer columns weighing more."""
    x, y = point
    total = 0.0
    for (dx, dy), weight in NEIGHBOURS.items():
        for sign in (1, -1):
            if placed.get((x + sign * dx, y + sign * dy)) == name:
                total += weight
    return total


def spread(halves, placed):
    """Swap the groups of two mirrored pairs while that leaves fewer units beside their own group."""
    def cost(points):
        seen = set()
        for x, y in points:
            seen |= {(x, y), (-x, -y)}
        return sum(crowding(point, placed[point], placed) for point in seen)

    improved = True
    while improved:
        improved = False
        for index, first in enumerate(halves):
            for second in halves[index + 1:]:
                if placed[first] == placed[second]:
                    continue
                before = cost((first, second))
                swap(placed, first, second)
                if cost((first, second)) < before - 1e-9:
                    improved = True
                else:
                    swap(placed, first, second)


def swap(placed, first, second):
    mirror = lambda point: (-point[0], -point[1])
    placed[first], placed[second] = placed[second], placed[first]
    placed[mirror(first)], placed[mirror(second)] = placed[first], placed[second]


def size(groups, columns=None):
    """Rows and columns of the grid without the dummy ring."""
    total = check_groups(groups)
    odd = any(count % 2 for count in groups.values())
    if columns is not None:
        if not isinstance(columns, int) or isinstance(columns, bool) or columns < 1:
            raise ValueError(f"columns must be a whole number of at least 1, not {columns!r}")
        if odd and columns % 2 == 0:
            raise ValueError(f"a group of odd count needs an odd number of columns, not {columns}")
        for rows in range(max(1, -(-total // columns)), total + 4):
            if plan(groups, rows, columns, tidy=False) is not None:
                return rows, columns
        raise ValueError(f"the groups do not fit {columns} columns")
    best = None
    for columns in range(1, total + 4):
        for rows in range(max(1, -(-total // columns)), total + 4):
            if rows * columns > 2 * total + 9:
                break
            if plan(groups, rows, columns, tidy=False) is None:
                continue
            width, height = columns + 2, ASPECT * (rows + 2)
            cost = width * height * (1 + abs(math.log(width / height)))
            if best is None or cost < best[0]:
                best = (cost, rows, columns)
            break
    if best is None:
        raise ValueError("no grid holds the groups")
    return best[1], best[2]


def arrangement(groups, columns=None):
    """Group name of every place, bottom row first, None for a filler dummy; the dummy ring is left out."""
    rows, columns = size(groups, columns)
    placed = plan(groups, rows, columns)
    grid = [[None] * columns for _ in range(rows)]
    for (x, y), name in placed.items():
        grid[(y + rows - 1) // 2][(x + columns - 1) // 2] = name
    return grid


def offsets(groups, columns=None):
    """Centroid of each group from the array centre, in unit pitches."""
    grid = arrangement(groups, columns)
    rows, columns = len(grid), len(grid[0])
    sums = {name: [0.0, 0.0, 0] for name in groups}
    for row, names in enumerate(grid):
        for column, name in enumerate(names):
            if name is not None:
                sums[name][0] += column - (columns - 1) / 2
                sums[name][1] += row - (rows - 1) / 2
                sums[name][2] += 1
    return {name: tuple(round(value / count, 9) + 0.0 for value in (x, y)) for name, (x, y, count) in sums.items()}


# interface

def ports(device, groups, gate="G"):
    if device not in PCELLS:
        raise ValueError(f"device must be one of {', '.join(PCELLS)}, not {device!r}")
    rails = ["VCC", "VSS"] if device == "pmos" else ["VSS"]
    return [gate] + [name for name in groups if name != gate] + rails


def tracks(w):
    """Drain tracks that fit across one unit of width w."""
    return int((w - TRACK - 2 * TRACK_MARGIN) / TRACK_PITCH + 1e-9) + 1


def check(device, groups, w, l, gate, columns):
    if device not in PCELLS:
        raise ValueError(f"device must be one of {', '.join(PCELLS)}, not {device!r}")
    if not isinstance(gate, str) or not NAME.match(gate) or gate in RAIL.values():
        raise ValueError(f"gate net {gate!r} must be a plain net name other than a rail")
    size(groups, columns)
    check_unit(device, w, l)
    if len(groups) > tracks(w):
        raise ValueError(f"a unit of w = {w:g} um holds {tracks(w)} drain tracks, not {len(groups)} groups")


def schematic(name, device, groups, w, l, gate="G", columns=None):
    check(device, groups, w, l, gate, columns)
    grid = arrangement(groups, columns)
    rows, count = len(grid), len(grid[0])
    dummies = 2 * (rows + count + 2) + sum(row.count(None) for row in grid)
    return templates.render("unit_array", cell=name, device=device, ports=" ".join(ports(device, groups, gate)),
                            groups=list(groups.items()), gate=gate, rail=RAIL[device], dummies=dummies,
                            model=MODELS[device], w=f"{w:g}u", l=f"{l:g}u")


def build(layout, name, device, groups, w, l, gate="G", columns=None):
    check(device, groups, w, l, gate, columns)
    unit = pdk.pcell(layout, PCELLS[device], w=f"{w:g}u", l=f"{l:g}u", ng=1)
    frame = Frame(unit, device, arrangement(groups, columns), list(groups), gate)
    cell = layout.create_cell(name)
    frame.draw(cell)
    return cell


class Frame:
    """Units on a grid ringed by dummies, each row between a tie strip below and its gate bus above."""

    def __init__(self, unit, device, grid, groups, gate):
        self.unit, self.device, self.grid = unit, device, grid
        self.groups, self.gate = groups, gate
        self.geometry = mos_geometry(unit)
        activ = self.geometry["activ"]
        if activ.left != 0 or activ.bottom != 0:
            raise RuntimeError("MOS PCell Activ does not start at the origin")
        self.width, self.height = activ.width(), activ.height()
        self.rows, self.columns = len(grid) + 2, len(grid[0]) + 2
        self.pitch_x = pdk.snap(self.width + pdk.um(ACTIV_GAP))
        self.pitch_y = pdk.snap(self.height + pdk.um(PAD[1] + BUS_GAP + RAIL_WIDTH + RAIL_GAP))
        self.drain_x = pdk.snap(self.geometry["drain"].center().x)
        count = len(groups)
        span = (count - 1) * pdk.um(TRACK_PITCH)
        self.track_y = {name: pdk.snap((self.height - span) // 2 + index * pdk.um(TRACK_PITCH))
                        for index, name in enumerate(groups)}

        # one Metal3 riser per net, spread over the active columns
        self.nets = [gate] + [name for name in groups if name != gate]
        left = self.pitch_x
        right = (self.columns - 2) * self.pitch_x + self.width
        step = (right - left) / len(self.nets)
        if step < pdk.um(RISER + RISER_SPACE):
            raise ValueError(f"{len(self.nets)} nets need more than {self.columns - 2} columns for their risers")
        self.riser_x = {name: pdk.snap(left + (index + 0.5) * step) for index, name in enumerate(self.nets)}

    def name(self, row, column):
        """Group of a unit, or None for a dummy of the ring or a filler."""
        if 1 <= row <= self.rows - 2 and 1 <= column <= self.columns - 2:
            return self.grid[row - 1][column - 1]
        return None

    def origin(self, row, column):
        return db.Trans(column * self.pitch_x, row * self.pitch_y)

    def rail(self, row):
        """Tie strip below a row; row self.rows is the strip above the top row."""
        top = row * self.pitch_y - pdk.um(RAIL_GAP)
        return top - pdk.um(RAIL_WIDTH), top

    def draw(self, cell):
        self.cell, self.layout = cell, cell.layout()
        self.shapes = {name: cell.shapes(pdk.layer(self.layout, name))
                       for name in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "NWell", "pSD", "ThickGateOx")}
        self.ladder()
        self.units()
        self.wiring()
        self.ring()

    def ladder(self):
        """Tie strips below every row and at both ends, one Activ ladder under one Metal1 ladder."""
        strip = pdk.um(RAIL_WIDTH)
        gap = pdk.um(TIE_GAP)
        left = db.Box(-gap - strip, self.rail(0)[0], -gap, self.rail(self.rows)[1])
        right_x = (self.columns - 1) * self.pitch_x + self.width + gap
        right = db.Box(right_x, left.bottom, right_x + strip, left.top)
        ladder = db.Region(left) + db.Region(right)
        self.strips = []
        for row in range(self.rows + 1):
            bottom, top = self.rail(row)
            self.strips.append(db.Box(left.left, bottom, right.right, top))
            ladder += db.Region(self.strips[-1])
            contact_band(self.cell, db.Box(left.right, bottom, right.left, top))
        for below, above in zip(self.strips, self.strips[1:]):
            for side in (left, right):
                contact_band(self.cell, db.Box(side.left, below.top, side.right, above.bottom))
        ladder.merge()
        self.shapes["Activ"].insert(ladder)
        self.shapes["Metal1"].insert(ladder)
        self.box = ladder.bbox()

        # the ties lie inside the thick oxide, so the well must enclose them by NW.e1
        self.oxide = self.box.enlarged(pdk.um(OXIDE), pdk.um(OXIDE))
        self.shapes["ThickGateOx"].insert(self.oxide)
        if self.device == "pmos":
            self.well = self.box.enlarged(pdk.um(WELL), pdk.um(WELL))
            self.shapes["NWell"].insert(self.well)
        else:
            self.well = self.oxide
            self.shapes["pSD"].insert(ladder.sized(pdk.um(pdk.rule("pSD.c1"))))

    def units(self):
        geometry = self.geometry
        activ, source, drain = geometry["activ"], geometry["source"], geometry["drain"]
        pad = pdk.um(pdk.via_size("Via1") + 2 * pdk.rule("V1.c"))
        top_pad = (activ.top + pdk.um(PAD[0]), activ.top + pdk.um(PAD[1]))
        bottom_pad = (activ.bottom - pdk.um(PAD[1]), activ.bottom - pdk.um(PAD[0]))
        rail_top = activ.bottom - pdk.um(RAIL_GAP)
        overlap = pdk.um(OVERLAP)
        gate = geometry["gate"]
        self.drains = {}
        for row in range(self.rows):
            for column in range(self.columns):
                trans = self.origin(row, column)
                self.cell.insert(db.CellInstArray(self.unit.cell_index(), trans))
                name = self.name(row, column)
                # pads and source stubs overlap the unit's poly and strip, so no join rests on abutment alone
                if name is None:
                    gate_pad(self.cell, geometry, trans, *bottom_pad)
                    self.shapes["GatPoly"].insert(trans * db.Box(gate.left, gate.bottom, gate.right,
                                                                 gate.bottom + overlap))
                    self.shapes["Metal1"].insert(trans * db.Box(source.left, rail_top - pdk.um(RAIL_WIDTH),
                                                                drain.right, activ.bottom))
                    continue
                gate_pad(self.cell, geometry, trans, *top_pad)
                self.shapes["GatPoly"].insert(trans * db.Box(gate.left, gate.top - overlap, gate.right, gate.top))
                self.shapes["Metal1"].insert(trans * db.Box(source.left, rail_top, source.right,
                                                            activ.bottom + overlap))
                self.shapes["Metal1"].insert(trans * db.Box(self.drain_x - pad // 2, drain.bottom,
                                                            self.drain_x + pad // 2, drain.top))
                point = trans * db.Point(self.drain_x, self.track_y[name])
                via(self.cell, "Via1", point)
                self.drains.setdefault((row, name), []).append(point.x)

        # pSD over the gate pads of every row, so no pad is partly n+
        if self.device == "pmos":
            psd = self.geometry["psd"]
            margin = pdk.um(PAD_IMPLANT)
            for row in range(self.rows):
                y = row * self.pitch_y
                self.shapes["pSD"].insert(db.Box(psd.left, y + bottom_pad[0] - margin,
                                                 (self.columns - 1) * self.pitch_x + psd.right,
                                                 y + top_pad[1] + margin))

    def wiring(self):
        """Drain tracks on Metal2 in each row, gate buses on Metal1, and the vias to each net's riser."""
        self.riser_low = {}

        cap = pdk.um(pdk.via_size("Via1")) // 2 + pdk.um(pdk.via_endcap("Via1"))
        track = pdk.um(TRACK)
        shortest = pdk.um(TRACK_LENGTH)
        for (row, name), xs in sorted(self.drains.items()):
            x = self.riser_x[name]
            y = row * self.pitch_y + self.track_y[name]
            low, high = min(xs + [x]) - cap, max(xs + [x]) + cap
            if high - low < shortest:
                middle = (low + high) // 2
                low, high = pdk.snap(middle - shortest // 2), pdk.snap(middle + shortest // 2)
            self.shapes["Metal2"].insert(db.Box(low, y - track // 2, high, y + track // 2))
            via(self.cell, "Via2", db.Point(x, y))
            self.riser_low[name] = min(self.riser_low.get(name, y), y)

        # gate bus over each row of active units, dropped to from the gate riser
        source, drain = self.geometry["source"], self.geometry["drain"]
        landing_height, landing_width = pdk.um(LANDING[0]), pdk.um(LANDING[1])
        for row in sorted({row for row, name in self.drains}):
            y = row * self.pitch_y + self.height
            bus = db.Box(self.pitch_x + source.left, y + pdk.um(PAD[0]),
                         (self.columns - 2) * self.pitch_x + drain.right, y + pdk.um(PAD[1]))
            self.shapes["Metal1"].insert(bus)
            centre = db.Point(self.riser_x[self.gate], pdk.snap(bus.center().y))
            self.shapes["Metal2"].insert(db.Box(centre.x - landing_width // 2, centre.y - landing_height // 2,
                                                centre.x + landing_width // 2, centre.y + landing_height // 2))
            via(self.cell, "Via1", centre)
            via(self.cell, "Via2", centre)
            self.riser_low[self.gate] = min(self.riser_low.get(self.gate, centre.y), centre.y)

    def ring(self):
        hole = (self.well + self.oxide).enlarged(pdk.um(RING_SPACE), pdk.um(RING_SPACE))
        outer = guard_ring.draw(self.cell, hole, width=RING, fill_implant=False)
        width = pdk.um(RING)
        edge = self.cell.bbox().top

        # risers run over the ring to the top edge, where each net has its pin
        cap = pdk.um(pdk.via_size("Via2")) // 2 + pdk.um(pdk.via_endcap("Via2"))
        riser = pdk.um(RISER)
        pin = pdk.um(PIN)
        for name in self.nets:
            x = self.riser_x[name]
            self.shapes["Metal3"].insert(db.Box(x - riser // 2, self.riser_low[name] - cap, x + riser // 2, edge))
            label(self.cell, "Metal3", name, db.Box(x - riser // 2, edge - pin, x + riser // 2, edge))

        if self.device == "pmos":
            strap = pdk.um(STRAP)
            top = self.strips[-1]
            x = pdk.snap(self.width // 2)
            stack = db.Box(x - strap // 2, top.bottom, x + strap // 2, top.top)
            via_stack(self.cell, stack, "Metal1", "Metal3")
            self.shapes["Metal3"].insert(db.Box(stack.left, stack.bottom, stack.right, edge))
            label(self.cell, "Metal3", "VCC", db.Box(stack.left, edge - pin, stack.right, edge))
        else:
            # the VSS ladder joins the ring on Metal1 at every strip
            for strip in self.strips:
                self.shapes["Metal1"].insert(db.Box(hole.left, strip.bottom, self.box.left, strip.top))
                self.shapes["Metal1"].insert(db.Box(self.box.right, strip.bottom, hole.right, strip.top))
        label(self.cell, "Metal1", "VSS", db.Box(outer.left, hole.bottom, outer.left + width, hole.bottom + width))
