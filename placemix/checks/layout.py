import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from placemix import pdk
from placemix.checks import connectivity
from placemix.checks.connectivity import LayoutError, Nets, read, region

GROUND = "VSS"
BAND = 0.3
REACH = 1.0
GAP = 1.0
END = 2.0
ROUTES = Path("design/routes.toml")


def devices(layout, top):
    shapes = {name: region(layout, top, name) for name in ("EmWind", "GatPoly", "Activ", "PolyRes", "MIM")}
    return {
        "npn13G2": shapes["EmWind"],
        "MOS": shapes["GatPoly"] & shapes["Activ"],
        "rppd": shapes["PolyRes"],
        "cmim": shapes["MIM"],
    }


def where(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.2f}, {centre.y * dbu:.2f})"


class Ring:
    """The p+ band around one hole of a substrate tie, with its contacts and net."""

    def __init__(self, hole, tie, contacts, nets):
        self.hole = hole
        self.inside = db.Region(hole)
        band = self.inside.sized(pdk.um(BAND)) & db.Region(tie)
        on_band = contacts.interacting(band) & db.Region(tie)
        self.gaps = band - on_band.sized(pdk.um(REACH))
        self.net = None
        for contact in on_band.each():
            self.net = nets.name_at("tap", contact.bbox().center())
            break
        self.contacted = not on_band.is_empty()

    def contains(self, shape):
        return (db.Region(shape) - self.inside).is_empty()

    def fault(self, dbu):
        if not self.contacted:
            return "has no contact"
        if not self.gaps.is_empty():
            widest = max(self.gaps.each(), key=lambda polygon: max(polygon.bbox().width(), polygon.bbox().height()))
            box = widest.bbox()
            length = max(box.width(), box.height()) * dbu
            return f"has {length:.2f} um farther than {REACH} um from a contact near {where(box, dbu)}"
        if self.net != GROUND:
            return f"is on net {self.net or 'unnamed'}, not {GROUND}"
        return None


def rings(layout, top, nets):
    ties = tap_region(layout, top)
    contacts = region(layout, top, "Cont")
    found = []
    for tie in ties.each():
        for index in range(tie.holes()):
            hole = db.Polygon(list(tie.each_point_hole(index)))
            found.append(Ring(hole, tie, contacts, nets))
    return found


def tap_region(layout, top):
    return connectivity.tap({name: region(layout, top, name) for name in connectivity.TAP_LAYERS}).merged()


def guard_faults(layout, top, nets):
    """Device shapes judged, and one finding for each unguarded shape or failing ring.

    A shape passes when any ring around it passes; otherwise its innermost ring's
    fault is reported.
    """
    dbu = layout.dbu
    found = rings(layout, top, nets)
    faults = []
    failing = {}
    count = 0
    for kind, shapes in devices(layout, top).items():
        for shape in shapes.each():
            count += 1
            around = [ring for ring in found if ring.contains(shape)]
            if not around:
                faults.append(f"no closed guard ring around {kind} at {where(shape.bbox(), dbu)}")
                continue
            if any(ring.fault(dbu) is None for ring in around):
                continue
            innermost = min(around, key=lambda ring: ring.hole.area())
            failing.setdefault(id(innermost), (innermost, []))[1].append(kind)
    for ring, kinds in failing.values():
        held = ", ".join(f"{kinds.count(kind)} {kind}" for kind in sorted(set(kinds)))
        faults.append(f"guard ring around {where(ring.hole.bbox(), dbu)} holding {held} {ring.fault(dbu)}")
    return count, faults


def route_faults(layout, top, nets, route):
    dbu = layout.dbu
    layer, plane = route["layer"], route["plane"]
    names = route["nets"]
    label = "/".join(names)
    conductors = {name: nets.shapes(name, layer) for name in names}
    faults = [f"route {label}: no net {name} on {layer}" for name, shapes in conductors.items() if shapes.is_empty()]
    if faults:
        return faults
    for name in list(names) + [GROUND]:
        pieces = nets.pieces(name)
        if pieces > 1:
            faults.append(f"route {label}: net {name} is open, in {pieces} pieces")
    shield = nets.shapes(GROUND, layer)
    ground = nets.shapes(GROUND, plane)

    bare = db.Region()
    for shapes in conductors.values():
        bare += shapes
    bare = (bare - ground).merged()
    if not bare.is_empty():
        area = bare.area() * dbu * dbu
        faults.append(f"route {label}: {plane} plane missing under {area:.2f} um2 near {where(bare.bbox(), dbu)}")

    reach = pdk.um(GAP) + 1
    for name, shapes in conductors.items():
        beside = shield.dup()
        for other, other_shapes in conductors.items():
            if other != name:
                beside += other_shapes
        facing = shapes.separation_check(beside, reach, False, db.Region.Projection).first_edges()
        open_edges = [edge for edge in (shapes.edges() - facing).merged().each() if edge.length() > pdk.um(END)]
        for edge in open_edges:
            faults.append(f"route {label}: shield missing beside {name} for {edge.length() * dbu:.2f} um "
                          f"near {where(edge.bbox(), dbu)}")
    return faults


def load_routes(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"{path}: {error}") from error
    routes = data.get("route")
    if set(data) - {"route"} or not isinstance(routes, list):
        raise LayoutError(f"{path}: expected only [[route]] tables")
    for route in routes:
        if set(route) != {"cell", "nets", "layer", "plane"}:
            raise LayoutError(f"{path}: a route needs exactly cell, nets, layer and plane")
        if len(route["nets"]) != 2 or any(name not in pdk.LAYERS for name in (route["layer"], route["plane"])):
            raise LayoutError(f"{path}: route of {route['cell']} needs two nets and two known layers")
    return routes


def check(paths, routes=()):
    """Findings of every layout, and counts of the devices and routes judged."""
    findings = []
    counts = {"devices": 0, "routes": 0}
    seen = set()
    for path in paths:
        layout, top = read(path)
        seen.add(top.name)
        nets = Nets(layout, top)
        count, faults = guard_faults(layout, top, nets)
        counts["devices"] += count
        findings += [f"{top.name}: {fault}" for fault in faults]
        for route in routes:
            if route["cell"] == top.name:
                counts["routes"] += 1
                findings += [f"{top.name}: {fault}" for fault in route_faults(layout, top, nets, route)]
    missing = sorted({route["cell"] for route in routes} - seen)
    if missing:
        raise LayoutError(f"declared routes of cells not checked: {' '.join(missing)}")
    return findings, counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="guard ring and shield check on GDS files")
    parser.add_argument("--routes", type=Path, help="TOML file of the routes declared shielded")
    parser.add_argument("gds", nargs="+", type=Path)
    arguments = parser.parse_args(argv)
    try:
        routes = load_routes(arguments.routes) if arguments.routes else []
        findings, counts = check(arguments.gds, routes)
    except LayoutError as error:
        print(f"layout check: {error}", file=sys.stderr)
        return 2
    for finding in findings:
        print(finding)
    if counts["devices"] == 0 and counts["routes"] == 0:
        print("layout check: nothing to judge")
        return 1
    verdict = "FAIL" if findings else "PASS"
    print(f"layout check {verdict}: {len(arguments.gds)} layouts, {counts['devices']} devices, "
          f"{counts['routes']} routes, {len(findings)} findings")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
