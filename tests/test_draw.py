import ast
from pathlib import Path

import klayout.db as db
import pytest

from placemix import cells, pdk
from placemix.primitives import draw, rppd_pair

ROOT = Path(__file__).resolve().parents[1]


def imports(path):
    tree = ast.parse(path.read_text())
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            yield from (alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            yield from (f"{node.module}.{alias.name}" for alias in node.names)


@pytest.mark.parametrize("path", sorted((ROOT / "placemix" / "primitives").glob("*.py")), ids=lambda path: path.name)
def test_primitive_does_not_read_the_sizing(path):
    assert not [name for name in imports(path) if name.startswith("placemix.sizing")]


def test_pins_read_back_by_name():
    layout = pdk.new_layout()
    cell = rppd_pair.build(layout, "rppd_pair_load", **cells.RPPD_PAIR["rppd_pair_load"])
    found = draw.pins(cell)
    assert sorted(found) == ["A1", "A2", "B1", "B2", "VSS"]
    assert [metal for metal, box in found["A1"]] == ["Metal2"]
    assert [metal for metal, box in found["VSS"]] == ["Metal1"]


def test_placed_pins_follow_the_instance():
    layout = pdk.new_layout()
    child = rppd_pair.build(layout, "rppd_pair_load", **cells.RPPD_PAIR["rppd_pair_load"])
    parent = layout.create_cell("parent")
    trans = db.Trans(db.Trans.R90, 10000, -2000)
    placed = draw.place(parent, child, trans)
    metal, box = placed.pin("B2")
    assert metal == "Metal2"
    assert box == trans * draw.pin(child, "B2")[1]
    assert box != draw.pin(child, "B2")[1]


def test_missing_and_stray_labels_fail():
    layout = pdk.new_layout()
    cell = layout.create_cell("stray")
    draw.label(cell, "Metal1", "A", db.Box(0, 0, 500, 500))
    with pytest.raises(RuntimeError):
        draw.pin(cell, "B")
    cell.shapes(pdk.layer(layout, "Metal1", "text")).insert(db.Text("C", db.Trans(2000, 2000)))
    with pytest.raises(RuntimeError):
        draw.pins(cell)


def test_via_array_keeps_columns_apart():
    layout = pdk.new_layout()
    cell = layout.create_cell("arrays")
    draw.via_array(cell, "Via3", db.Box(0, 0, 5000, 3000))
    cuts = sorted((shape.box for shape in cell.shapes(pdk.layer(layout, "Via3")).each()),
                  key=lambda box: (box.left, box.bottom))
    xs = sorted({box.left for box in cuts})
    ys = sorted({box.bottom for box in cuts})
    size = pdk.um(pdk.via_size("Via3"))
    assert len(xs) > 3 and len(ys) > 3
    assert min(b - a for a, b in zip(xs, xs[1:])) - size >= pdk.um(pdk.via_array_space("Via3"))
    assert min(b - a for a, b in zip(ys, ys[1:])) - size >= pdk.um(pdk.via_space("Via3"))
    endcap = pdk.um(pdk.via_endcap("Via3"))
    assert all(db.Box(0, 0, 5000, 3000).enlarged(-endcap, -endcap).contains(box.p1) for box in cuts)
