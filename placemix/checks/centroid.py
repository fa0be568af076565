import argparse
import sys

import klayout.db as db

from placemix import pdk
from placemix.checks.connectivity import LayoutError, Nets, read, region
from placemix.primitives.hbt_quad import DEVICES

NAMES = {nets: name for name, nets in DEVICES.items()}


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
    centre_x, centre_y = centroid(dummies)
    result = {}
    for name, boxes in emitters.items():
        x, y = centroid(boxes)
        result[name] = (x - centre_x, y - centre_y)
    return result


def worst(result):
    return max(result, key=lambda name: (max(abs(result[name][0]), abs(result[name][1])), name))


def check(path, tolerance=pdk.GRID):
    layout, top = read(path)
    result = offsets(hbts(layout, top))
    limit = tolerance / layout.dbu
    name = worst(result)
    passed = max(abs(value) for value in result[name]) <= limit + 1e-9
    return passed, name, {key: (dx * layout.dbu * 1000, dy * layout.dbu * 1000) for key, (dx, dy) in result.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="common-centroid check of the HBT quad, from its GDS")
    parser.add_argument("gds")
    arguments = parser.parse_args(argv)
    try:
        passed, name, result = check(arguments.gds)
    except LayoutError as error:
        print(f"centroid ERROR {error}")
        return 2
    print("| device | dx (nm) | dy (nm) |")
    print("| --- | --- | --- |")
    for key, (dx, dy) in sorted(result.items()):
        print(f"| {key} | {dx:.1f} | {dy:.1f} |")
    limit = pdk.GRID * 1000
    dx, dy = result[name]
    print(f"centroid {'PASS' if passed else 'FAIL'}: worst {name} at ({dx:.1f}, {dy:.1f}) nm, limit {limit:g} nm")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
