from pathlib import Path

import klayout.db as db

from placemix import pdk

STACK = [
    ("Cont", "Metal1"),
    ("Metal1", "Via1"),
    ("Via1", "Metal2"),
    ("Metal2", "Via2"),
    ("Via2", "Metal3"),
    ("Metal3", "Via3"),
    ("Via3", "Metal4"),
    ("Metal4", "Via4"),
    ("Via4", "Metal5"),
]
LABELLED = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


class LayoutError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def index(layout, name, purpose="drawing"):
    number, datatype = pdk.LAYERS[name]
    if purpose == "text":
        datatype = pdk.TEXT_DATATYPE
    return layout.find_layer(number, datatype)


def region(layout, top, name):
    found = index(layout, name)
    if found is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(found)).merged()


class Nets:
    """Metal nets of a flattened layout, named by their labels."""

    def __init__(self, layout, top):
        self.layout = layout
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for name in {name for pair in STACK for name in pair}:
            found = index(layout, name)
            if found is None:
                found = layout.layer(*pdk.LAYERS[name])
            self.layers[name] = self.l2n.make_layer(found, name)
        for lower, upper in STACK:
            self.l2n.connect(self.layers[lower])
            self.l2n.connect(self.layers[upper])
            self.l2n.connect(self.layers[lower], self.layers[upper])
        for name in LABELLED:
            found = index(layout, name, "text")
            if found is None:
                continue
            text = self.l2n.make_text_layer(found, name + ".text")
            self.l2n.connect(self.layers[name], text)
        self.l2n.extract_netlist()

    def name_at(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], db.DPoint(point.x * self.layout.dbu, point.y * self.layout.dbu))
        if net is None:
            return None
        return net.name or None
