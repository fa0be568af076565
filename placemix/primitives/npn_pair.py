import re

import klayout.db as db

from placemix import pdk, templates
from placemix.primitives.draw import label, npn_geometry, npn_row, tie_dummy, via_array, via_row

MAX_DEVICES = 16
NX_RANGE = (1, 10)
NET_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
GROUND = "VSS"

# wiring, um
TRACK = 1.0
TRACK_GAP = 0.5
TRACK_CLEAR = 0.5
EMITTER_SPACE = 0.25
STRAP = 0.8
TIE_BAR = 0.3


def check(nx, order, nets):
    if isinstance(nx, bool) or not isinstance(nx, int) or not NX_RANGE[0] <= nx <= NX_RANGE[1]:
        raise ValueError(f"Nx must be a whole number from {NX_RANGE[0]} to {NX_RANGE[1]}, not {nx!r}")
    if not isinstance(order, str) or set(order) - set("ABD"):
        raise ValueError(f"the order is a string of A, B and D, not {order!r}")
    if len(order) > MAX_DEVICES:
        raise ValueError(f"{len(order)} devices exceed the limit of {MAX_DEVICES}")
    if len(order) < 4 or order[0] != "D" or order[-1] != "D" or "D" in order[1:-1]:
        raise ValueError(f"the order {order!r} needs one dummy at each end and none between")
    if not isinstance(nets, dict) or set(nets) != {"A", "B"}:
        raise ValueError("nets must give the collector, base and emitter nets of A and of B")
    for letter in "AB":
        terminals = nets[letter]
        if not isinstance(terminals, (tuple, list)) or len(terminals) != 3:
            raise ValueError(f"nets of {letter} must be (collector, base, emitter), not {terminals!r}")
        for net in terminals:
            if not isinstance(net, str) or not NET_NAME.fullmatch(net):
                raise ValueError(f"{net!r} is not a net name")
            if net.upper() == GROUND:
                raise ValueError(f"{GROUND} is the guard ring's net and can't be a terminal of {letter}")
    emitters = {nets[letter][2] for letter in "AB"}
    others = {net for letter in "AB" for net in nets[letter][:2]}
    if emitters & others:
        raise ValueError(f"an emitter net is also a collector or base net: {', '.join(sorted(emitters & others))}")


def ports(nets):
    found = []
    for letter in "AB":
        for net in nets[letter]:
            if net not in found:
                found.append(net)
    return found + [GROUND]


def distinct(letters, nets, terminal):
    found = []
    for letter in letters:
        net = nets[letter][terminal]
        if net not in found:
            found.append(net)
    return found


def join_fingers(cell, geometry, trans):
    """Metal1 across the gaps between a device's emitter fingers, with two columns of Via1 in each.

    The extraction ties every npn of a net to one emitter finger. Joined, that finger's current
    spreads over the whole device as it does in silicon, instead of through its own Via1 alone.
    """
    metal1 = cell.shapes(pdk.layer(cell.layout(), "Metal1"))
    size = pdk.um(pdk.via_size("Via1"))
    endcap = pdk.um(pdk.via_endcap("Via1"))
    pair = 2 * size + pdk.um(pdk.via_space("Via1"))
    fingers = sorted((trans * box for box in geometry["emitter_strips"]), key=lambda box: box.left)
    for first, second in zip(fingers, fingers[1:]):
        gap = db.Box(first.right, first.bottom, second.left, first.top)
        metal1.insert(gap)
        left = pdk.snap(gap.center().x - pair // 2)
        for x in (left, left + pair - size):
            via_row(cell, "Via1", db.Box(x, gap.bottom + endcap, x + size, gap.top - endcap), horizontal=False)


def build(layout, name, nx, order, nets, collectors=None):
    """A row of npn13G2 devices in the given order, with its tracks, stubs and pins.

    With collectors (track, gap, clear and riser in um), the collector tracks take those sizes and
    span the risers only, and each device reaches them through one riser instead of a stub as wide
    as its strip.
    """
    check(nx, order, nets)
    if collectors is not None and set(collectors) != {"track", "gap", "clear", "riser"}:
        raise ValueError("collectors must give track, gap, clear and riser")
    nets = {letter: tuple(terminals) for letter, terminals in nets.items()}
    cell = layout.create_cell(name)
    device = pdk.pcell(layout, "npn13G2", Nx=nx)
    geometry = npn_geometry(device)
    hole, ring = geometry["hole"], geometry["ring"]
    sites, array_outer, array_hole = npn_row(cell, device, geometry, order)

    # collector and base tracks
    plate = geometry["plate"]
    centre_x = plate.center().x
    active = [(letter, trans) for letter, trans in sites if letter != "D"]
    if collectors is None:
        span = (array_hole.left, array_hole.right)
        sizes = (TRACK, TRACK_GAP, TRACK_CLEAR)
    else:
        riser = pdk.um(collectors["riser"])
        xs = [(trans * db.Point(centre_x, 0)).x for letter, trans in active]
        span = (pdk.snap(min(xs) - riser // 2), pdk.snap(max(xs) + riser // 2))
        sizes = (collectors["track"], collectors["gap"], collectors["clear"])
    width, spacing, clearance = (pdk.um(size) for size in sizes)
    above = {}
    for level, net in enumerate(distinct("AB", nets, 0)):
        bottom = array_outer.top + clearance + level * (width + spacing)
        above[net] = db.Box(span[0], bottom, span[1], bottom + width)
    track, gap, clear = pdk.um(TRACK), pdk.um(TRACK_GAP), pdk.um(TRACK_CLEAR)
    below = {}
    for level, net in enumerate(distinct("AB", nets, 1)):
        top = array_outer.bottom - clear - level * (track + gap)
        below[net] = db.Box(array_hole.left, top - track, array_hole.right, top)

    # emitter tracks
    # Each net covers the whole plate of its own devices and passes the other net's plates
    # beside them, out to the ring's outer edge on both sides.
    middle = pdk.snap(plate.center().y)
    reach = min(array_outer.top - middle, middle - array_outer.bottom)
    space = pdk.um(EMITTER_SPACE)
    left = (active[0][1] * hole).left
    right = (active[-1][1] * hole).right
    if nets["A"][2] == nets["B"][2]:
        emitters = {nets["A"][2]: db.Box(left, middle - reach, right, middle + reach)}
    else:
        emitters = {
            nets["A"][2]: db.Box(left, plate.top + space, right, middle + reach),
            nets["B"][2]: db.Box(left, middle - reach, right, plate.bottom - space),
        }
    tracks = {net: db.Region(box) for net, box in emitters.items()}
    for letter, trans in active:
        net = nets[letter][2]
        own = trans * plate
        tracks[net].insert(db.Box(own.left, min(own.bottom, emitters[net].bottom), own.right,
                                  max(own.top, emitters[net].top)))

    metal2 = cell.shapes(pdk.layer(layout, "Metal2"))
    metal3 = cell.shapes(pdk.layer(layout, "Metal3"))
    metal4 = cell.shapes(pdk.layer(layout, "Metal4"))
    for box in list(above.values()) + list(below.values()):
        metal3.insert(box)
    for region in tracks.values():
        metal3.insert(region.merged())

    # device stubs
    # every stub runs out to the farthest track, whichever track it joins, so A and B carry equal metal
    endcap1 = pdk.um(pdk.via_endcap("Via1"))
    endcap2 = pdk.um(pdk.via_endcap("Via2"))
    stub = pdk.um(max(pdk.via_pair_width("Via1"), pdk.via_pair_width("Via2")))
    highest = max(box.top for box in above.values())
    lowest = min(box.bottom for box in below.values())
    for letter, trans in sites:
        if letter == "D":
            tie_dummy(cell, geometry, trans, array_hole, pdk.um(TIE_BAR))
            continue
        collector, base = nets[letter][:2]

        strip = trans * geometry["collector"]
        target = above[collector]
        via_row(cell, "Via1", strip.enlarged(-endcap1, 0))
        if collectors is None:
            metal2.insert(db.Box(strip.left, strip.bottom, strip.right, highest))
            via_row(cell, "Via2", db.Box(strip.left + endcap2, target.bottom, strip.right - endcap2, target.top))
        else:
            x = (trans * db.Point(centre_x, 0)).x
            metal2.insert(strip)
            metal2.insert(db.Box(x - riser // 2, strip.bottom, x + riser // 2, highest))
            via_array(cell, "Via2", db.Box(x - riser // 2, target.bottom, x + riser // 2, target.top))

        strip = trans * geometry["base"]
        target = below[base]
        x = (trans * db.Point(centre_x, 0)).x
        metal2.insert(db.Box(x - stub // 2, lowest, x + stub // 2, strip.top))
        via_row(cell, "Via1", db.Box(x - stub // 2 + endcap1, strip.bottom, x + stub // 2 - endcap1, strip.top))
        via_row(cell, "Via2", db.Box(x - stub // 2 + endcap2, target.bottom, x + stub // 2 - endcap2, target.top))

        via_array(cell, "Via2", trans * plate, spread=True)
        join_fingers(cell, geometry, trans)

    # nets above and below
    joined = [net for net in above if net in below]
    strap = pdk.um(STRAP)
    endcap3 = pdk.um(pdk.via_endcap("Via3"))
    ends = [sites[0][1] * hole, sites[-1][1] * hole]
    for net, dummy in zip(joined, ends):
        x = dummy.center().x
        box = db.Box(x - strap // 2, below[net].bottom, x + strap // 2, above[net].top)
        metal4.insert(box)
        for target in (above[net], below[net]):
            via_row(cell, "Via3", (box & target).enlarged(-endcap3, -endcap3))

    # pins
    for net in ports(nets)[:-1]:
        box = above.get(net) or below.get(net) or emitters[net]
        label(cell, "Metal3", net, box)
    ring_pin = db.Box(array_outer.left, array_hole.bottom, array_hole.left, array_hole.bottom + ring)
    label(cell, "Metal1", GROUND, ring_pin)
    return cell


def schematic(name, nx, order, nets, collectors=None):
    # the collector wiring leaves the circuit as it is
    check(nx, order, nets)
    devices = []
    counts = {}
    for letter in order:
        counts[letter] = counts.get(letter, 0) + 1
        terminals = (GROUND, GROUND, GROUND) if letter == "D" else tuple(nets[letter])
        devices.append((f"{letter}{counts[letter]}",) + terminals)
    return templates.render("npn_pair", cell=name, ports=" ".join(ports(nets)), nx=nx, order=order, devices=devices)
