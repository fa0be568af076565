import klayout.db as db
import pytest

from placemix import pdk
from placemix.blocks import channel
from placemix.checks.connectivity import Nets
from placemix.primitives.draw import label

WIDTH = pdk.um(0.3)


def test_upper_branch_over_lower_branch():
    order, spans = channel.levels([("A", 0, "above", WIDTH), ("B", 0, "below", WIDTH),
                                   ("B", 5000, "above", WIDTH), ("C", 5000, "below", WIDTH)])
    assert order["A"] < order["B"] < order["C"]
    assert spans["B"] == (0, 5000)


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_constraint_in_both_orders(first, second):
    order, spans = channel.levels([(first, 1000, "below", WIDTH), (second, 1000, "above", WIDTH)])
    assert order[second] < order[first]


def test_apart_nets_share_a_level():
    order, spans = channel.levels([("A", 0, "above", WIDTH), ("A", 2000, "below", WIDTH),
                                   ("B", 4000, "above", WIDTH), ("B", 6000, "below", WIDTH)])
    assert order == {"A": 0, "B": 0}


def test_overlapping_spans_take_two_levels():
    order, spans = channel.levels([("A", 0, "above", WIDTH), ("A", 5000, "below", WIDTH),
                                   ("B", 4000, "above", WIDTH), ("B", 9000, "below", WIDTH)])
    assert sorted(order.values()) == [0, 1]


def test_branches_just_apart_and_just_too_close():
    space = pdk.um(channel.SPACE)
    channel.levels([("A", 0, "above", WIDTH), ("B", WIDTH + space, "above", WIDTH)])
    with pytest.raises(channel.RoutingError, match="collide"):
        channel.levels([("A", 0, "above", WIDTH), ("B", WIDTH + space - 5, "above", WIDTH)])


def test_cycle_fails():
    with pytest.raises(channel.RoutingError, match="cyclic"):
        channel.levels([("A", 0, "above", WIDTH), ("B", 0, "below", WIDTH),
                        ("B", 5000, "above", WIDTH), ("A", 5000, "below", WIDTH)])


def test_unknown_side_fails():
    with pytest.raises(channel.RoutingError, match="side"):
        channel.levels([("A", 0, "left", WIDTH)])


def test_drawn_channel_joins_each_net():
    layout = pdk.new_layout()
    cell = layout.create_cell("channel")
    terminals = [("A", 0, "above", 10000, WIDTH), ("B", 0, "below", -10000, WIDTH),
                 ("B", 5000, "above", 10000, WIDTH), ("A", 9000, "below", -10000, WIDTH)]
    routed = channel.Channel(terminals, -2000, 12000, ports={"A": "left"})
    tracks = routed.draw(cell, 8000)
    assert tracks["A"].left == -2000
    for net, x, side, y, width in terminals:
        label(cell, "Metal3", f"{net}{x}", db.Box(x - width // 2, y - 100, x + width // 2, y + 100)
              if side == "above" else db.Box(x - width // 2, y, x + width // 2, y + 200))
    nets = Nets(layout, cell)
    assert nets.name_at("Metal4", tracks["A"].center()) == "A0,A9000"
    assert nets.name_at("Metal4", tracks["B"].center()) == "B0,B5000"


def test_close_landings_of_one_net_are_bridged():
    layout = pdk.new_layout()
    cell = layout.create_cell("channel")
    wide = pdk.um(1.0)
    gap = pdk.um(channel.SPACE) - 5
    terminals = [("VSS", 0, "below", -5000, wide), ("VSS", wide + gap, "above", 5000, wide)]
    tracks = channel.Channel(terminals, -3000, 6000, tracks={"VSS": 1.5}).draw(cell, 4000)
    metal3 = db.Region(cell.shapes(pdk.layer(layout, "Metal3"))).merged()
    assert metal3.space_check(pdk.um(channel.SPACE)).is_empty()
    band = db.Region(tracks["VSS"]) & metal3
    assert band.count() == 1 and band.bbox().width() == 2 * wide + gap
