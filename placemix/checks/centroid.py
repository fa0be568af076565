import argparse
import sys

import klayout.db as db

from placemix import pdk
from placemix.checks.connectivity import LayoutError, Nets, read, region
from placemix.primitives.hbt_quad import DEVICES

NAMES = {nets: name for name, nets in DEVICES.items()}
GROUND = "VSS"


def hbts(layout, top):
    """Each npn13G2 as its TRANS region, emitter windows and terminal nets.

    Collector contacts sit on Activ inside TRANS, base contacts off it.
    """
    nets = Nets(layout, top)
    trans = region(layout, top, "TRANS")
    windows = region(layout, top, "EmWind")
    activ = region(layout, top, "Activ")
    contacts = region(layout, top, "Cont")
    found = []
    for polygon in trans.each():
        area = db.Region(polygon)
        emitters = windows & area
        inside = contacts.inside(area)
        collector = inside.inside(activ)
        base = inside.outside(activ)
        if emitters.is_empty() or collector.is_empty() or base.is_empty():
            raise LayoutError(f"HBT at {polygon.bbox().center()} lacks an emitter, collector or base contact")

        def net(layer, shapes):
            names = {nets.name_at(layer, shape.bbox().center()) for shape in shapes.each()}
            if len(names) != 1 or None in names:
                raise LayoutError(f"HBT at {polygon.bbox().center()}: {layer} terminal nets {sorted(map(str, names))}")
            return names.pop()

        found.append({
            "box": polygon.bbox(),
            "emitters": [shape.bbox() for shape in emitters.each()],
            "nets": (net("Cont", collector), net("Cont", base), net("Metal1", emitters)),
        })
    if not found:
        raise LayoutError("no HBT (TRANS) in the layout")
    return found


def centroid(boxes):
    area = sum(box.area() for box in boxes)
    x = sum(box.center().x * box.area() for box in boxes) / area
    y = sum(box.center().y * box.area() for box in boxes) / area
    return x, y


def offsets(devices):
    """Offset of each quad device's emitter centroid from the array centre, in dbu.

    The array centre is the centroid of the row-end dummies, whose terminals
    are all on VSS, so that moving a quad device never moves the reference.
    """
    emitters = {name: [] for name in DEVICES}
    dummies = []
    for device in devices:
        collector, base, emitter = device["nets"]
        if collector == base == emitter == "VSS":
            dummies += device["emitters"]
            continue
        name = NAMES.get(device["nets"])
        if name is None:
            raise LayoutError(f"HBT at {device['box'].center()} has nets {device['nets']}, which no quad device has")
        emitters[name] += device["emitters"]
    missing = [name for name, boxes in emitters.items() if not boxes]
    if missing:
        raise LayoutError(f"no HBT found for {', '.join(missing)}")
    if not dummies:
        raise LayoutError("no row-end dummy HBT, so the array has no centre")
    return from_centre(emitters, dummies)


def from_centre(groups, dummies):
    """Offset of each group's centroid from the centroid of the dummies, in dbu."""
    centre_x, centre_y = centroid(dummies)
    result = {}
    for name, boxes in groups.items():
        x, y = centroid(boxes)
        result[name] = (x - centre_x, y - centre_y)
    return result


def diode_connected(devices):
    return all(collector == base and emitter == GROUND for collector, base, emitter in (device["nets"] for device in devices))


def npn_groups(devices):
    """Offset of each group of a diode-connected npn array from the array centre, in dbu.

    A group is every HBT whose collector and base are on one net. The array centre
    is the centroid of the dummies, whose terminals are all on VSS, so that moving
    a device of a group never moves the reference.
    """
    members = {}
    dummies = []
    for device in devices:
        net = device["nets"][0]
        if net == GROUND:
            dummies += device["emitters"]
        else:
            members.setdefault(net, []).extend(device["emitters"])
    if not members:
        raise LayoutError(f"every HBT is a dummy on {GROUND}")
    if not dummies:
        raise LayoutError("no dummy HBT, so the array has no centre")
    return from_centre(members, dummies)


def units(layout, top):
    """Each MOS unit as its gate box and (drain or source, gate, drain or source) nets.

    A unit is one GatPoly over Activ region. Its gate net comes from the contacts on
    its GatPoly, and its two diffusion nets from the contacts beside the gate.
    """
    nets = Nets(layout, top)
    activ = region(layout, top, "Activ")
    poly = region(layout, top, "GatPoly")
    contacts = region(layout, top, "Cont")
    diffusion = activ - poly
    found = []
    for gate in (poly & activ).each():
        where = gate.bbox().center()

        def net(shapes, terminal):
            names = {nets.name_at("Cont", contact.bbox().center()) for contact in contacts.inside(shapes).each()}
            if len(names) != 1 or None in names:
                raise LayoutError(f"MOS unit at {where}: {terminal} nets {sorted(map(str, names))}")
            return names.pop()

        sides = sorted(diffusion.interacting(db.Region(gate).sized(1)).each(), key=lambda side: side.bbox().left)
        if len(sides) != 2:
            raise LayoutError(f"MOS unit at {where} has {len(sides)} diffusion sides, not two")
        gate_poly = poly.interacting(db.Region(gate))
        found.append({
            "box": gate.bbox(),
            "nets": (net(db.Region(sides[0]), "diffusion"), net(gate_poly, "gate"), net(db.Region(sides[1]), "diffusion")),
        })
    if not found:
        raise LayoutError("no MOS unit (GatPoly over Activ) in the layout")
    return found


def groups(found):
    """Offset of each group's centroid from the centroid of every unit, dummies included, in dbu.

    The rail is the one net beside the gate of every unit. A dummy has all three
    terminals on it, and any other unit belongs to the group of its drain net.
    """
    common = set.intersection(*({left, right} for left, gate, right in (unit["nets"] for unit in found)))
    if len(common) != 1:
        raise LayoutError(f"the units share {len(common)} source nets ({', '.join(sorted(common)) or 'none'}), not one")
    rail = common.pop()
    members = {}
    for unit in found:
        left, gate, right = unit["nets"]
        drain = right if left == rail else left
        if drain == rail and gate == rail:
            continue
        if drain == rail:
            raise LayoutError(f"MOS unit at {unit['box'].center()} has its gate on {gate} and its drain on the rail {rail}")
        members.setdefault(drain, []).append(unit["box"])
    if not members:
        raise LayoutError(f"every MOS unit is a dummy on {rail}")
    centre_x, centre_y = centroid([unit["box"] for unit in found])
    result = {}
    for name, boxes in members.items():
        x, y = centroid(boxes)
        result[name] = (x - centre_x, y - centre_y)
    return result


def worst(result):
    return max(result, key=lambda name: (max(abs(result[name][0]), abs(result[name][1])), name))


def check(path, tolerance=pdk.GRID, cell=None, allow=None):
    """Verdict, worst name and every offset in nm; allow holds a group to its own offset in um."""
    layout, top = read(path, cell)
    if not region(layout, top, "TRANS").is_empty():
        devices = hbts(layout, top)
        result = npn_groups(devices) if diode_connected(devices) else offsets(devices)
    elif not (region(layout, top, "GatPoly") & region(layout, top, "Activ")).is_empty():
        result = groups(units(layout, top))
    else:
        raise LayoutError("no HBT (TRANS) and no MOS unit (GatPoly over Activ) in the layout")
    allow = dict(allow or {})
    unknown = sorted(set(allow) - set(result))
    if unknown:
        raise LayoutError(f"allowed offsets for {', '.join(unknown)}, which the layout does not have")
    nm = {key: (dx * layout.dbu * 1000, dy * layout.dbu * 1000) for key, (dx, dy) in result.items()}
    excess = {key: tuple(value - 1000 * held for value, held in zip(nm[key], allow.get(key, (0.0, 0.0))))
              for key in nm}
    name = worst(excess)
    passed = max(abs(value) for value in excess[name]) <= tolerance * 1000 + 1e-6
    return passed, name, nm


def allowance(text):
    try:
        name, values = text.split("=")
        dx, dy = (float(value) for value in values.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected NAME=dx,dy in um, not {text!r}") from None
    if not name:
        raise argparse.ArgumentTypeError(f"expected NAME=dx,dy in um, not {text!r}")
    return name, (dx, dy)


def main(argv=None):
    parser = argparse.ArgumentParser(description="common-centroid check of the HBT quad, an npn array or a MOS unit array, from its GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="check this cell of the GDS instead of its top cell")
    parser.add_argument("--allow", type=allowance, action="append", default=[], metavar="NAME=DX,DY",
                        help="hold a group to this offset from the centre, in um")
    arguments = parser.parse_args(argv)
    allow = dict(arguments.allow)
    try:
        passed, name, result = check(arguments.gds, cell=arguments.cell, allow=allow)
    except LayoutError as error:
        print(f"centroid ERROR {error}")
        return 2
    limit = pdk.GRID * 1000

    def held(key):
        return tuple(1000 * value for value in allow.get(key, (0.0, 0.0)))

    extra = " allowed dx (nm) | allowed dy (nm) |" if allow else ""
    print("| device | dx (nm) | dy (nm) |" + extra)
    print("| --- | --- | --- |" + (" --- | --- |" if allow else ""))
    for key, (dx, dy) in sorted(result.items()):
        cells = f" {held(key)[0]:.1f} | {held(key)[1]:.1f} |" if allow else ""
        print(f"| {key} | {dx:.1f} | {dy:.1f} |" + cells)
    dx, dy = result[name]
    against = f" against ({held(name)[0]:.1f}, {held(name)[1]:.1f}) nm" if allow else ""
    print(f"centroid {'PASS' if passed else 'FAIL'}: worst {name} at ({dx:.1f}, {dy:.1f}) nm{against}, limit {limit:g} nm")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
