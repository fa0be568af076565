import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"

DBU = 0.001
GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "TRANS": (26, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "EmWind": (33, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "EXTBlock": (111, 0),
    "prBoundary": (189, 4),
}

PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# layout rules, um
RULES = {
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.g2": 0.09,
    "pSD.c1": 0.03,
    "Mn.b": 0.21,
    "Mn.e": 0.24,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.b1": 0.29,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "Vn.a": 0.19,
    "Vn.b": 0.22,
    "Vn.b1": 0.29,
    "Vn.c1": 0.05,
    "npnG2.c": 0.20,
    "NW.e": 0.24,
    "TGO.b": 0.27,
}


METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = ("Via1", "Via2", "Via3", "Via4")


def via_between(lower, upper):
    """The cut layer that joins two neighbouring metals."""
    if lower not in METALS or upper not in METALS or METALS.index(upper) != METALS.index(lower) + 1:
        raise ValueError(f"no via joins {lower} to {upper}")
    return CUTS[METALS.index(lower)]


def rule(name):
    return RULES[name]


def via_size(via):
    return rule("V1.a") if via == "Via1" else rule("Vn.a")


def via_space(via):
    return rule("V1.b") if via == "Via1" else rule("Vn.b")


def via_array_space(via):
    """Cut space in one direction of an array of more than three rows and columns."""
    return rule("V1.b1") if via == "Via1" else rule("Vn.b1")


def via_endcap(via):
    return rule("V1.c1") if via == "Via1" else rule("Vn.c1")


def via_pair_width(via):
    """Metal width that holds two vias side by side with endcap enclosure."""
    return 2 * via_size(via) + via_space(via) + 2 * via_endcap(via)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise RuntimeError(f"no kit {KIT} under {root}")
    return kit


_loaded = False


def load_pcells():
    global _loaded
    if _loaded:
        return
    python = pdk_root() / "libs.tech" / "klayout" / "python"
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    # kit loader's fixed temp name; a folder per process
    private = tempfile.mkdtemp(prefix="sg13g2_pycells_")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)

    if db.Library.library_by_name(LIBRARY) is None:
        raise RuntimeError(f"PCell library {LIBRARY} did not register")
    _loaded = True


def new_layout():
    load_pcells()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    return layout


def layer(layout, name, purpose="drawing"):
    number, datatype = LAYERS[name]
    if purpose == "pin":
        datatype = PIN_DATATYPE
    elif purpose == "text":
        datatype = TEXT_DATATYPE
    return layout.layer(number, datatype)


def pcell(layout, name, **params):
    load_pcells()
    cell = layout.create_cell(name, LIBRARY, {key: value for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"{LIBRARY} has no PCell {name}")
    return cell


def um(value):
    return int(round(value / DBU))


def dbu_to_um(value):
    return value * DBU


def snap(value):
    step = um(GRID)
    return int(round(value / step)) * step
