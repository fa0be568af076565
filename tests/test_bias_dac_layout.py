import klayout.db as db
import pytest

from placemix import cells, pdk
from placemix.blocks import bias_dac
from placemix.checks.connectivity import Nets
from placemix.primitives.draw import pins


@pytest.fixture(scope="module")
def built():
    layout = pdk.new_layout()
    top = bias_dac.build(layout, cells.RECORD_VALUES)
    return layout, top


def test_ports_on_metal(built):
    layout, top = built
    found = pins(top)
    assert sorted(found) == sorted(bias_dac.PORTS)
    for net, boxes in found.items():
        assert [metal for metal, box in boxes] == ["Metal4"]


def test_every_sub_cell_placed_once(built):
    layout, top = built
    placed = sorted(instance.cell.name for instance in top.each_inst())
    assert placed == sorted(name for row in bias_dac.ROWS.values() for name, rotation in row)
    assert sorted(placed) == sorted(cells.bias_dac_cells(cells.RECORD_VALUES))


def test_sub_cell_pins_join_by_net(built):
    layout, top = built
    nets = Nets(layout, top)
    found = {}
    for instance in top.each_inst():
        renamed = bias_dac.NETS.get(instance.cell.name, {})
        for name, boxes in pins(instance.cell).items():
            for metal, box in boxes:
                centre = (instance.trans * box).center()
                net = nets.l2n.probe_net(nets.layers[metal], db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
                assert net is not None, (instance.cell.name, name)
                found.setdefault(renamed.get(name, name), set()).add(net.cluster_id)
    for name, clusters in found.items():
        assert len(clusters) == 1, name
    every = [cluster for clusters in found.values() for cluster in clusters]
    assert len(every) == len(set(every))


def test_no_net_is_split(built):
    layout, top = built
    nets = Nets(layout, top)
    for net in bias_dac.PORTS:
        assert nets.pieces(net) == 1, net
