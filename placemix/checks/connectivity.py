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
    ("Metal5", "TopVia1"),
    ("TopVia1", "TopMetal1"),
]
LABELLED = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
TAP_LAYERS = ["Activ", "pSD", "NWell", "TRANS", "GatPoly"]


class LayoutError(Exception):
    pass


def read(path, cell=None):
    """The layout of a GDS and its one top cell, or the cell of that name."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from error
    if cell is not None:
        found = layout.cell(cell)
        if found is None:
            raise LayoutError(f"{path}: no cell {cell}")
        return layout, found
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


def tap(shapes):
    """Substrate tie from the drawn layers of TAP_LAYERS: p+ diffusion outside wells and devices."""
    return (shapes["Activ"] & shapes["pSD"]) - shapes["NWell"] - shapes["TRANS"] - shapes["GatPoly"]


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

        drawn = {}
        for name in TAP_LAYERS:
            found = index(layout, name)
            drawn[name] = self.l2n.make_layer(found if found is not None else layout.layer(*pdk.LAYERS[name]), name)
        self.tap = tap(drawn)
        self.l2n.register(self.tap, "tap")
        self.l2n.connect(self.tap)
        self.l2n.connect(self.tap, self.layers["Cont"])
        for name in LABELLED:
            found = index(layout, name, "text")
            if found is None:
                continue
            text = self.l2n.make_text_layer(found, name + ".text")
            self.l2n.connect(self.layers[name], text)
        self.l2n.extract_netlist()

    def name_at(self, layer, point):
        shapes = self.tap if layer == "tap" else self.layers[layer]
        net = self.l2n.probe_net(shapes, db.DPoint(point.x * self.layout.dbu, point.y * self.layout.dbu))
        if net is None:
            return None
        return net.name or None

    def pieces(self, name):
        """Number of separate nets labelled exactly name; a net labelled twice over is named 'A,B'."""
        circuit = self.l2n.netlist().top_circuit()
        if circuit is None:
            return 0
        return sum(1 for net in circuit.each_net() if net.name == name)

    def shapes(self, name, layer):
        """Merged shapes on one layer of every net labelled name; empty if there is none."""
        found = db.Region()
        circuit = self.l2n.netlist().top_circuit()
        if circuit is None:
            return found
        for net in circuit.each_net():
            if net.name == name:
                found += self.l2n.shapes_of_net(net, self.layers[layer], True)
        return found.merged()
