import klayout.db as db

from placemix import pdk
from placemix.primitives.draw import via_array

TRACK = 0.4
BRANCH = 0.3
SPACE = 0.25
OVERHANG = 0.3


class RoutingError(Exception):
    pass


def levels(terminals, extents=None, reach=None):
    """Track level of each net, 0 nearest the upper edge, by the left-edge rule under vertical constraints.

    terminals are (net, x, side, width) with side "above" or "below" the channel, x and the
    branch width in dbu. Where an upper and a lower branch of two nets come closer
    than their space, the upper net's track must lie higher. extents widen a net's span, and a
    track runs reach beyond its span at both ends.
    """
    space = pdk.um(SPACE)
    spans = {}
    for net, x, side, width in terminals:
        if side not in ("above", "below"):
            raise RoutingError(f"terminal of {net} on side {side!r}")
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in (extents or {}).items():
        first, last = spans.get(net, (low, high))
        spans[net] = (min(first, low), max(last, high))

    reach = reach or {net: 0 for net in spans}
    above = {net: set() for net in spans}
    for first_net, first_x, first_side, first_width in terminals:
        for second_net, second_x, second_side, second_width in terminals:
            clearance = (first_width + second_width) // 2 + space
            if first_net == second_net or abs(first_x - second_x) >= clearance:
                continue
            if first_side == second_side:
                raise RoutingError(f"branches of {first_net} and {second_net} from {first_side} at "
                                   f"{first_x * pdk.DBU:.2f} and {second_x * pdk.DBU:.2f} um collide")
            if first_side == "above":
                above[second_net].add(first_net)

    result = {}
    level = 0
    while len(result) < len(spans):
        ready = sorted((net for net in spans if net not in result and above[net] <= set(result)),
                       key=lambda net: (spans[net][0], net))
        if not ready:
            raise RoutingError(f"cyclic constraints among {sorted(set(spans) - set(result))}")
        end = None
        for net in ready:
            if end is None or spans[net][0] - reach[net] >= end + space:
                result[net] = level
                end = spans[net][1] + reach[net]
        level += 1
    return result, spans


class Channel:
    """Nets routed between two rows: a Metal4 track a net, Metal3 branches from each terminal.

    terminals are (net, x, side, y, width), y where the branch ends outside the channel and the
    branch width (dbu). tracks gives track widths in um for some nets. ports runs a net's track to the "left" or "right"
    edge, and extra adds x positions that a net's track must reach (jumpers to another channel).
    """

    def __init__(self, terminals, left, right, tracks=None, ports=None, extra=None):
        self.terminals = terminals
        self.left, self.right = left, right
        self.track_widths = {net: pdk.um((tracks or {}).get(net, TRACK)) for net, *rest in terminals}
        self.branch_widths = {}
        for net, x, side, y, width in terminals:
            self.branch_widths[net] = max(self.branch_widths.get(net, 0), width)
        self.ports = {net: side for net, side in (ports or {}).items() if net in self.track_widths}
        self.extra = {net: x for net, x in (extra or {}).items() if net in self.track_widths}
        edges = {"left": left, "right": right}
        extents = {net: (edges[side], edges[side]) for net, side in self.ports.items()}
        for net, x in self.extra.items():
            low, high = extents.get(net, (x, x))
            extents[net] = (min(low, x), max(high, x))
        self.reach = {net: max(self.track_widths[net], self.branch_widths[net]) // 2 + pdk.um(OVERHANG)
                      for net in self.track_widths}
        self.order, self.spans = levels([(net, x, side, width) for net, x, side, y, width in terminals],
                                        extents, self.reach)
        self.heights = {}
        for net, level in self.order.items():
            self.heights[level] = max(self.heights.get(level, 0), self.track_widths[net])
        space = pdk.um(SPACE)
        self.height = sum(self.heights.values()) + space * (len(self.heights) + 1)

    def draw(self, cell, top):
        """Tracks and branches below top; returns {net: track box}."""
        space = pdk.um(SPACE)
        centres = {}
        y = top - space
        for level in sorted(self.heights):
            centres[level] = pdk.snap(y - self.heights[level] // 2)
            y -= self.heights[level] + space

        layout = cell.layout()
        metal3 = cell.shapes(pdk.layer(layout, "Metal3"))
        metal4 = cell.shapes(pdk.layer(layout, "Metal4"))
        tracks = {}
        for net, level in self.order.items():
            low, high = self.spans[net]
            half = self.track_widths[net] // 2
            low = self.left if self.ports.get(net) == "left" else low - self.reach[net]
            high = self.right if self.ports.get(net) == "right" else high + self.reach[net]
            box = db.Box(low, centres[self.order[net]] - half, high, centres[self.order[net]] + half)
            metal4.insert(box)
            tracks[net] = box

        # landings of one net closer than the space are bridged, and overlapping ones take one via array
        landings = db.Region()
        for net in self.order:
            boxes = []
            for name, x, side, y, width in self.terminals:
                if name != net:
                    continue
                track = tracks[net]
                half = width // 2
                if side == "above":
                    branch = db.Box(x - half, track.bottom, x + half, y)
                else:
                    branch = db.Box(x - half, y, x + half, track.top)
                metal3.insert(branch)
                boxes.append(branch & track)
            boxes.sort(key=lambda box: box.left)
            bridges = [db.Box(first.right, first.bottom, second.left, first.top)
                       for first, second in zip(boxes, boxes[1:]) if 0 < second.left - first.right < space]
            for box in bridges:
                metal3.insert(box)
            for box in boxes + bridges:
                landings.insert(box)
        for polygon in landings.merged().each():
            if not polygon.is_box():
                raise RoutingError(f"branches land unevenly near {polygon.bbox().center()}")
            via_array(cell, "Via3", polygon.bbox())
        return tracks
