from pathlib import Path

from placemix.primitives.rppd_pair import sized
from placemix.sizing.mixer import RECORD, load_record

ROOT = Path(__file__).resolve().parents[1]

MIRROR = {
    "mirror_npn_1to1": {"device": "npn", "input_units": 2, "output_units": 2},
    "mirror_npn_1to4": {"device": "npn", "input_units": 1, "output_units": 4},
    "mirror_nmos_1to1": {"device": "nmos", "input_units": 2, "output_units": 2, "w": 2.0, "l": 1.0},
    "mirror_nmos_1to4": {"device": "nmos", "input_units": 1, "output_units": 4, "w": 2.0, "l": 1.0},
    "mirror_pmos_1to1": {"device": "pmos", "input_units": 2, "output_units": 2, "w": 2.0, "l": 1.0},
    "mirror_pmos_1to4": {"device": "pmos", "input_units": 1, "output_units": 4, "w": 2.0, "l": 1.0},
}


def hbt_quad_cells(record):
    return {"hbt_quad": {"nx": record["core"]["quad_nx"]}}


def rppd_pair_cells(record):
    resistors = record["resistors"]
    return {
        "rppd_pair_load": sized(resistors["load"], bends=0, segments=2),
        "rppd_pair_bias": sized(resistors["quad_bias"], bends=1, segments=2),
    }

CMIM_ARRAY = {
    "cmim_array_filter": {"arrangement": ("AAAA", "AAAA", "AAAA", "AAAA"), "unit": 5.0},
    "cmim_array_coupling": {"arrangement": ("ABBA", "BAAB"), "unit": 5.0},
}

DIFF_ROUTE = {
    "diff_route_straight": {"path": ((0, 0), (40, 0)), "width": 0.5, "spacing": 0.5, "shield_gap": 0.5},
    "diff_route_bent": {"path": ((0, 0), (20, 0), (20, 20), (40, 20)), "width": 0.5, "spacing": 0.5,
                        "shield_gap": 0.5},
}


def primitives(record):
    """Every cell of fixed size, as {module: {cell: sizes}}."""
    return {
        "hbt_quad": hbt_quad_cells(record),
        "mirror": MIRROR,
        "rppd_pair": rppd_pair_cells(record),
        "cmim_array": CMIM_ARRAY,
        "diff_route": DIFF_ROUTE,
    }


def cells(record):
    return {name: (module, params) for module, table in primitives(record).items() for name, params in table.items()}


RECORD_VALUES = load_record(ROOT / RECORD)
HBT_QUAD = hbt_quad_cells(RECORD_VALUES)
RPPD_PAIR = rppd_pair_cells(RECORD_VALUES)
CELLS = cells(RECORD_VALUES)
