from pathlib import Path

import klayout.db as db
import pytest

from placemix import netlist, pdk
from placemix.blocks import bias_dac, lo_buffer, micromixer, mixer_core
from placemix.checks import layout as check
from placemix.checks.connectivity import LABELLED
from placemix.primitives.draw import pins
from placemix.sizing.mixer import load_record

ROOT = Path(__file__).resolve().parents[1]
ROUTES = [route for route in check.load_routes(ROOT / "design" / "routes.toml") if route["cell"] == "micromixer"]
BLOCKS = {module.NAME: module for module in (mixer_core, lo_buffer, bias_dac)}

# metals and cuts that join the top cell's wiring, TopMetal2 included
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
EXTRA = {"TopVia2": micromixer.TOP_VIA2, "TopMetal2": micromixer.TOP_METAL2}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    layout = pdk.new_layout()
    top = micromixer.build(layout, load_record())
    path = tmp_path_factory.mktemp("micromixer") / "micromixer.gds"
    layout.write(str(path))
    return layout, top, path


def number(name):
    return EXTRA.get(name) or pdk.LAYERS[name]


def expected_nets():
    """Each net of the block schematic as the set of its port and the sub-cell pins (CELL.PIN) on it."""
    text = netlist.block_netlist(load_record())
    body = text[text.index(".subckt micromixer"):].splitlines()
    ports = body[0].split()[2:]
    nets = {}
    for line in body[1:]:
        if line.startswith(".ends"):
            break
        words = line.split()
        cell = words[-1]
        for net, pin in zip(words[1:-1], BLOCKS[cell].PORTS, strict=True):
            nets.setdefault(net, {net} if net in ports else set()).add(f"{cell}.{pin}")
    return {frozenset(members) for members in nets.values()}


def top_nets(layout, top):
    """The top cell's own wiring with the sub-cells' pin boxes, as sets of port and CELL.PIN names."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell("joins")
    indices = {name: flat.layer(*number(name)) for name in METALS + CUTS}
    for name in METALS + CUTS:
        found = layout.find_layer(*number(name))
        if found is not None:
            cell.shapes(indices[name]).insert(top.shapes(found))

    terminals = []
    for name, boxes in pins(top).items():
        terminals += [(name, metal, box) for metal, box in boxes]
    for instance in top.each_inst():
        for name, boxes in pins(instance.cell).items():
            terminals += [(f"{instance.cell.name}.{name}", metal, instance.trans * box) for metal, box in boxes]
    for name, metal, box in terminals:
        cell.shapes(indices[metal]).insert(box)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    layers = {name: l2n.make_layer(index, name) for name, index in indices.items()}
    stack = [METALS[0]] + [name for pair in zip(CUTS, METALS[1:]) for name in pair]
    for name in stack:
        l2n.connect(layers[name])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    nets = {}
    for name, metal, box in terminals:
        net = l2n.probe_net(layers[metal], box.center().to_dtype(layout.dbu))
        nets.setdefault(net.cluster_id, set()).add(name)
    return {frozenset(members) for members in nets.values()}


def test_every_port_labelled_once_on_metal(built):
    layout, top, path = built
    found = pins(top)
    assert sorted(found) == sorted(micromixer.PORTS)
    edge = top.bbox()
    for name, boxes in found.items():
        assert len(boxes) == 1, name
        metal, box = boxes[0]
        assert metal in METALS, name
        touches = box.left == edge.left or box.right == edge.right
        assert touches == (name != "RFIN"), name


def test_sub_cells_placed_once_without_overlap(built):
    layout, top, path = built
    placed = {instance.cell.name: instance.bbox() for instance in top.each_inst()}
    assert sorted(placed) == sorted(BLOCKS)
    assert len(list(top.each_inst())) == len(BLOCKS)
    names = sorted(placed)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            assert not placed[first].overlaps(placed[second]), (first, second)


def test_top_wiring_joins_the_schematic(built):
    layout, top, path = built
    assert top_nets(layout, top) == expected_nets()


def test_label_moved_onto_the_other_conductor_fails(built):
    layout, top, path = built
    broken = db.Layout()
    broken.read(str(path))
    cell = broken.top_cells()[0]
    found = pins(cell)
    metal, original = found["IFP"][0]
    moved = found["IFN"][0][1].moved(-pdk.um(2.0), 0)
    for shape in cell.shapes(pdk.layer(broken, metal, "pin")).each():
        if shape.is_box() and shape.box == original:
            shape.box = moved
    for shape in cell.shapes(pdk.layer(broken, metal, "text")).each():
        if shape.is_text() and shape.text.string == "IFP":
            shape.text = db.Text("IFP", db.Trans(moved.center().x, moved.center().y))
    assert top_nets(broken, cell) != expected_nets()


def test_layout_check_passes_on_top_labels_alone(built, tmp_path):
    layout, top, path = built
    assert [(route["nets"], route["layer"], route["plane"]) for route in ROUTES] == [
        (["LOP", "LON"], "Metal5", "TopMetal1"), (["IFP", "IFN"], "Metal5", "TopMetal1")]
    findings, counts = check.check([path], ROUTES)
    assert findings == [] and counts["routes"] == 2

    # sub-cell labels dropped and the cell flattened, so every ring must reach the top cell's VSS in metal
    flat = db.Layout()
    flat.read(str(path))
    cell = flat.top_cells()[0]
    for other in flat.each_cell():
        if other.cell_index() != cell.cell_index():
            for metal in LABELLED:
                other.shapes(pdk.layer(flat, metal, "text")).clear()
    cell.flatten(-1, True)
    copy = tmp_path / "flat.gds"
    flat.write(str(copy))
    findings, counts = check.check([copy], ROUTES)
    assert findings == [] and counts["devices"] > 0
