import klayout.db as db

from placemix import pdk, templates
from placemix.primitives.draw import contact_row, label

LAYER = "Metal3"
PLANE = "Metal2"
ROUTE_LAYERS = ("Metal2", "Metal3", "Metal4")

# metal rules missing from pdk.RULES, um
MIN_WIDTH = 0.20
WIDE_LINE = 0.39
WIDE_SPACE = 0.24
MAX_WIDTH = 10.0
MAX_SOLID = 30.0

MAX_SHIELD_GAP = 0.6
SHIELD_WIDTH = 0.4


def on_grid(value):
    return abs(value / pdk.GRID - round(value / pdk.GRID)) < 1e-6


def min_space(*widths):
    return WIDE_SPACE if max(widths) > WIDE_LINE else pdk.rule("Mn.b")


def directions(points):
    """Unit step of every leg of a Manhattan polyline (dbu points)."""
    steps = []
    for start, end in zip(points, points[1:]):
        dx, dy = end.x - start.x, end.y - start.y
        if (dx == 0) == (dy == 0):
            start, end = start.to_dtype(pdk.DBU), end.to_dtype(pdk.DBU)
            raise ValueError(f"leg from {start} to {end} um is not horizontal or vertical")
        steps.append(((dx > 0) - (dx < 0), (dy > 0) - (dy < 0)))
    for first, second in zip(steps, steps[1:]):
        if first == second:
            raise ValueError("two legs in a row run the same way; join them into one")
        if first == (-second[0], -second[1]):
            raise ValueError("a leg turns back on itself")
    return steps


def offset(points, distance):
    """The polyline at distance to the left of points (dbu), negative to the right."""
    steps = directions(points)
    normals = [(-dy, dx) for dx, dy in steps]
    shifted = []
    for index, point in enumerate(points):
        around = {normals[max(index - 1, 0)], normals[min(index, len(normals) - 1)]}
        x = point.x + distance * sum(normal[0] for normal in around)
        y = point.y + distance * sum(normal[1] for normal in around)
        shifted.append(db.Point(x, y))
    return shifted


def polyline_length(points):
    return sum(start.distance(end) for start, end in zip(points, points[1:]))


def band(points, low, high):
    """Polygon between the offset lines at low and high (dbu)."""
    return db.Polygon(offset(points, low) + offset(points, high)[::-1])


def centre_length(points, low, high):
    """Centre-line length of the band between low and high, in dbu (exact for Manhattan legs)."""
    return (polyline_length(offset(points, low)) + polyline_length(offset(points, high))) / 2


def layout_points(path):
    if len(path) < 2:
        raise ValueError("a route needs at least two points")
    for x, y in path:
        if not (on_grid(x) and on_grid(y)):
            raise ValueError(f"point ({x}, {y}) is off the {pdk.GRID} um grid")
    return [db.Point(pdk.um(x), pdk.um(y)) for x, y in path]


def via_between(layer, plane):
    """The cut between the route's layer and its plane, which must be the metal just below."""
    if layer not in ROUTE_LAYERS:
        raise ValueError(f"a route runs on {', '.join(ROUTE_LAYERS)}, not {layer}")
    return pdk.via_between(plane, layer)


def cross_section(width, spacing, shield_gap, shield_width, layer=LAYER, plane=PLANE):
    """Edge offsets of each line from the centre line, dbu, P to the left of travel."""
    for name, value in (("width", width), ("spacing", spacing), ("shield_gap", shield_gap),
                        ("shield_width", shield_width)):
        if not on_grid(value):
            raise ValueError(f"{name} {value} um is off the {pdk.GRID} um grid")
    if not on_grid(spacing / 2):
        raise ValueError(f"spacing {spacing} um must be a multiple of {2 * pdk.GRID} um to keep the conductors on grid")
    if not MIN_WIDTH <= width <= MAX_WIDTH:
        raise ValueError(f"conductor width {width} um is outside {MIN_WIDTH} to {MAX_WIDTH} um")
    if spacing < min_space(width):
        raise ValueError(f"spacing {spacing} um is below the {min_space(width)} um {layer} rule")
    if shield_gap < min_space(width, shield_width):
        raise ValueError(f"shield gap {shield_gap} um is below the {min_space(width, shield_width)} um {layer} rule")
    if shield_gap > MAX_SHIELD_GAP:
        raise ValueError(f"shield gap {shield_gap} um is above {MAX_SHIELD_GAP} um")
    via = via_between(layer, plane)
    held = pdk.via_size(via) + 2 * pdk.via_endcap(via)
    if shield_width < held:
        raise ValueError(f"shield width {shield_width} um cannot hold a {via} row ({held:.2f} um)")

    inner = pdk.um(spacing) // 2
    conductor = inner + pdk.um(width)
    shield = conductor + pdk.um(shield_gap)
    outer = shield + pdk.um(shield_width)
    if 2 * outer > pdk.um(MAX_SOLID):
        raise ValueError(f"route is {pdk.dbu_to_um(2 * outer):.3f} um wide, above {MAX_SOLID} um of plane without slits")
    return {
        "P": (inner, conductor),
        "N": (-conductor, -inner),
        "shield_left": (shield, outer),
        "shield_right": (-outer, -shield),
        "outer": outer,
    }


def lengths(path, width=0.5, spacing=0.5, shield_gap=0.5, shield_width=SHIELD_WIDTH):
    """Centre-line length of P and N, um."""
    points = layout_points(path)
    section = cross_section(width, spacing, shield_gap, shield_width)
    return {name: pdk.dbu_to_um(centre_length(points, *section[name])) for name in ("P", "N")}


def check_path(points, section):
    outer = section["outer"]
    legs = [start.distance(end) for start, end in zip(points, points[1:])]
    if min(legs) < 2 * outer:
        raise ValueError(f"every leg must be at least {pdk.dbu_to_um(2 * outer):.3f} um, twice the route's half width")

    # a route that folds onto itself loses area when merged
    margin = pdk.um(pdk.rule("Mn.b")) // 2 + 1
    grown = db.Region(band(points, -outer - margin, outer + margin)).merged()
    expected = centre_length(points, -outer, outer) * 2 * (outer + margin)
    if abs(grown.area() - expected) > 1 or grown.count() != 1:
        raise ValueError("the route comes too close to itself")

    measured = {name: centre_length(points, *section[name]) for name in ("P", "N")}
    if measured["P"] != measured["N"]:
        difference = pdk.dbu_to_um(abs(measured["P"] - measured["N"]))
        raise ValueError(f"P and N differ by {difference:.3f} um in length; the bends must cancel")


def end_boxes(points, low, high):
    """Squares of side high - low at both ends of the band between low and high."""
    depth = high - low
    boxes = []
    for leg, index in ((points[:2], 0), (points[-2:], 1)):
        end, inward = leg[index], leg[1 - index]
        dx = (inward.x > end.x) - (inward.x < end.x)
        dy = (inward.y > end.y) - (inward.y < end.y)
        near = offset(leg, low)[index]
        far = offset(leg, high)[index]
        boxes.append(db.Box(near, db.Point(far.x + dx * depth, far.y + dy * depth)))
    return boxes


def shield_vias(cell, points, low, high, via):
    """Vias along the centre of a shield line, kept clear of its ends and corners."""
    layout = cell.layout()
    size = pdk.um(pdk.via_size(via))
    pitch = size + pdk.um(pdk.via_space(via))
    centre = offset(points, (low + high) // 2)
    margin = (high - low) // 2 + pdk.um(pdk.via_space(via))
    shapes = cell.shapes(pdk.layer(layout, via))
    for start, end in zip(centre, centre[1:]):
        if start.y == end.y:
            y = pdk.snap(start.y - size // 2)
            for x in contact_row(min(start.x, end.x), max(start.x, end.x), pitch, size, margin):
                shapes.insert(db.Box(x, y, x + size, y + size))
        else:
            x = pdk.snap(start.x - size // 2)
            for y in contact_row(min(start.y, end.y), max(start.y, end.y), pitch, size, margin):
                shapes.insert(db.Box(x, y, x + size, y + size))


def build(layout, name, path, width=0.5, spacing=0.5, shield_gap=0.5, shield_width=SHIELD_WIDTH,
          layer=LAYER, plane=PLANE):
    points = layout_points(path)
    section = cross_section(width, spacing, shield_gap, shield_width, layer, plane)
    check_path(points, section)

    cell = layout.create_cell(name)
    metal = cell.shapes(pdk.layer(layout, layer))
    outer = section["outer"]

    # conductors and shields
    for line in ("P", "N", "shield_left", "shield_right"):
        metal.insert(band(points, *section[line]))

    # ground plane under the whole footprint
    cell.shapes(pdk.layer(layout, plane)).insert(band(points, -outer, outer))

    for line in ("shield_left", "shield_right"):
        shield_vias(cell, points, *section[line], via_between(layer, plane))

    # ports at both ends
    for net in ("P", "N"):
        for box in end_boxes(points, *section[net]):
            label(cell, layer, net, box)
    for line in ("shield_left", "shield_right"):
        for box in end_boxes(points, *section[line]):
            label(cell, layer, "VSS", box)
    return cell


def schematic(name, **params):
    return templates.render("diff_route", cell=name)
