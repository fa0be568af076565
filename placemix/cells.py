import importlib
from pathlib import Path

from placemix.primitives import npn_array
from placemix.primitives.rppd_pair import bent_length, sized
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

UNIT_ARRAY = {
    "unit_array_pmos_3x4": {"device": "pmos", "groups": {"A": 4, "B": 4, "C": 4}, "w": 4.0, "l": 2.0, "columns": 4},
    "unit_array_nmos_odd": {"device": "nmos", "groups": {"A": 5, "B": 10}, "w": 4.0, "l": 2.0},
}


def mixer_core_cells(record):
    """Sub-cells of the mixer core, as {cell: (module, sizes)}."""
    core, resistors = record["core"], record["resistors"]
    if core["input_units"] % 2:
        raise ValueError(f"the input devices need an even number of units for a common centroid, "
                         f"not {core['input_units']}")
    half = ("AB" * core["input_units"])[:core["input_units"]]
    input_order = "D" + half + half[::-1] + "D"
    emitter, bias_emitter = resistors["emitter"], resistors["bias_emitter"]
    return {
        "hbt_quad": ("hbt_quad", hbt_quad_cells(record)["hbt_quad"]),
        # short collector tracks, apart, on risers, to keep capacitance off RFP and RFN
        "npn_pair_input": ("npn_pair", {"nx": core["input_nx"], "order": input_order,
                                        "nets": {"A": ("RFP", "IBIAS", "E1"), "B": ("RFN", "IBIAS", "C3")},
                                        "collectors": {"track": 0.8, "gap": 2.0, "clear": 2.0, "riser": 1.0}}),
        "npn_pair_mirror": ("npn_pair", {"nx": core["input_nx"], "order": input_order,
                                         "nets": {"A": ("RFIN", "RFIN", "E2"), "B": ("C3", "RFIN", "E3")}}),
        "npn_pair_bias": ("npn_pair", {"nx": core["bias_nx"], "order": "DABD",
                                       "nets": {"A": ("IBIAS", "IBIAS", "EB1"), "B": ("NB", "NB", "EB2")}}),
        "rppd_pair_emitter": ("rppd_pair", {"width": emitter["w_um"] / 2, "length": emitter["l_um"],
                                            "bends": emitter["b"], "segments": 2, "connection": "parallel"}),
        "rppd_pair_bias_emitter": ("rppd_pair", {"width": bias_emitter["w_um"], "length": bias_emitter["l_um"],
                                                 "bends": bias_emitter["b"], "segments": 1,
                                                 "connection": "parallel"}),
        "rppd_pair_load": ("rppd_pair", rppd_pair_cells(record)["rppd_pair_load"]),
        "rppd_pair_bias": ("rppd_pair", rppd_pair_cells(record)["rppd_pair_bias"]),
        "rppd_single_emitter": ("rppd_single", {"width": emitter["w_um"], "length": emitter["l_um"],
                                                "bends": emitter["b"]}),
    }


def primitives(record):
    """Every cell of fixed size, as {module: {cell: sizes}}."""
    return {
        "hbt_quad": hbt_quad_cells(record),
        "mirror": MIRROR,
        "rppd_pair": rppd_pair_cells(record),
        "cmim_array": CMIM_ARRAY,
        "diff_route": DIFF_ROUTE,
        "unit_array": UNIT_ARRAY,
    }


def cells(record):
    return {name: (module, params) for module, table in primitives(record).items() for name, params in table.items()}


def primitive(module):
    return importlib.import_module(f"placemix.primitives.{module}")


def build_parts(layout, table):
    """Each cell of a {cell: (module, sizes)} table drawn into layout, as {cell: Cell}."""
    return {name: primitive(module).build(layout, name, **sizes) for name, (module, sizes) in table.items()}


def schematics(table):
    """The subcircuit text of each cell of a {cell: (module, sizes)} table."""
    return [primitive(module).schematic(name, **sizes) for name, (module, sizes) in table.items()]


RECORD_VALUES = load_record(ROOT / RECORD)
HBT_QUAD = hbt_quad_cells(RECORD_VALUES)
RPPD_PAIR = rppd_pair_cells(RECORD_VALUES)
CELLS = cells(RECORD_VALUES)


def lo_buffer_cells(record):
    """Sub-cells of the LO buffer, as {cell: (module, sizes)}; the route's path follows the floorplan."""
    buffer = record["lo_buffer"]
    termination = buffer["termination"]
    half = {**termination, "w_um": termination["w_um"] / 2}
    coupling = CMIM_ARRAY["cmim_array_coupling"]
    units = "".join(coupling["arrangement"]).count("A")
    if units != buffer["coupling_units"] or coupling["unit"] != buffer["cmim_um"]:
        raise ValueError(f"the record asks for {buffer['coupling_units']} coupling units of {buffer['cmim_um']} um, "
                         f"the coupling array holds {units} of {coupling['unit']} um")
    return {
        "rppd_pair_lo_term": ("rppd_pair", sized(half, bends=0, segments=2, connection="parallel")),
        "npn_pair_lo": ("npn_pair", {"nx": buffer["nx"], "order": "DABD",
                                     "nets": {"A": ("BN", "LOP", "TAIL"), "B": ("BP", "LON", "TAIL")}}),
        "rppd_pair_lo_load": ("rppd_pair", sized(buffer["load"], bends=0, segments=2)),
        "cmim_array_lo_coupling": ("cmim_array", dict(coupling)),
        # the route passes the coupling array's VSS pads on the axis between its conductors
        "diff_route_lo": ("diff_route", {"width": 0.5, "spacing": 1.0, "shield_gap": 0.5,
                                         "layer": "Metal2", "plane": "Metal1"}),
    }


def bias_dac_cells(record):
    """Sub-cells of the bias DAC, as {cell: (module, sizes)}.

    The bent resistors keep the model resistance of the record's straight length, so the trims hold.
    """
    dac = record["dac"]
    counts, resistors = dac["counts"], dac["resistors"]
    pmos, nmos = dac["pmos_unit"], dac["nmos_unit"]

    def single(part, bends):
        return ("rppd_single", {"width": part["w_um"], "bends": bends,
                                "length": bent_length(part["l_um"], part["w_um"], bends)})

    def row(device, parts):
        return ("mos_row", {"device": device, "devices": [
            {"name": name, "w": dac[size]["w_um"], "l": dac[size]["l_um"],
             "drain": drain, "gate": gate, "source": source}
            for name, size, drain, gate, source in parts]})

    def halves(size, parts):
        return ("mos_row", {"device": "nmos", "devices": [
            {"name": name, "w": dac[size]["w_um"] / 2, "l": dac[size]["l_um"],
             "drain": drain, "gate": gate, "source": source}
            for name, drain, gate, source in parts]})

    ctat = resistors["ctat"]
    filter_array = {"arrangement": ("AAAA",) * 4, "unit": dac["cmim_um"]}
    for units in (dac["filter_units"], dac["quad_filter_units"]):
        if units != 16:
            raise ValueError(f"the filter arrays hold 16 units, the record asks for {units}")
    reference = counts["reference"]
    groups = {"A": reference, "B": reference * dac["ratio"], "R": counts["replica"]}
    devices = sum(groups.values())
    if devices != 80:
        raise ValueError(f"the bandgap array holds 80 devices in 8 rows of 10, the record asks for {devices}")
    pullups = [(f"PK{index}", "pullup", "K" if index == counts["pullup"] else f"KP{index}", "VSS",
                "VCC" if index == 1 else f"KP{index - 1}") for index in range(1, counts["pullup"] + 1)]
    return {
        "unit_array_dac_pmos": ("unit_array", {
            "device": "pmos", "w": pmos["w_um"], "l": pmos["l_um"], "gate": "PG",
            "groups": {"GN": counts["branch"], "PG": counts["branch"], "K": counts["startup"],
                       "IBIAS": counts["ibias_base"], "IB1": counts["ibias_step1"], "IB2": counts["ibias_step2"],
                       "NG": counts["feed"]}}),
        "unit_array_dac_nmos": ("unit_array", {
            "device": "nmos", "w": nmos["w_um"], "l": nmos["l_um"], "gate": "NG",
            "groups": {"NG": 1, "TAIL": counts["tail_base"], "T1": counts["tail_step1"],
                       "T2": counts["tail_step2"], "VLB": counts["lo_base"]}}),
        "npn_array_dac": ("npn_array", {"rows": npn_array.arrangement(groups, 8, 10),
                                        "nets": {"A": "A", "B": "D", "R": "Y"}}),
        "mos_row_dac_pmos": row("pmos", [
            ("PI1", "inverter_p", "EN1B", "EN1", "VCC"), *pullups,
            ("SW1", "switch_p", "IBIAS", "EN1B", "IB1"), ("PRD", "pmos_unit", "S1", "S1", "VCC"),
            ("PR", "pmos_unit", "S2", "S1", "VCC"), ("SW2", "switch_p", "IBIAS", "EN2B", "IB2"),
            ("PI2", "inverter_p", "EN2B", "EN2", "VCC")]),
        "mos_row_dac_nmos": row("nmos", [
            ("NC", "replica", "S1", "GN", "Y"), ("NSD", "nmos_unit", "S2", "S2", "VSS"),
            *[(f"NR{index}", "nmos_unit", "K", "S2", "VSS") for index in range(1, counts["pulldown"] + 1)],
            ("NK", "kick", "PG", "K", "VSS"), ("NI1", "inverter_n", "EN1B", "EN1", "VSS"),
            ("SW3", "switch_n", "TAIL", "EN1", "T1"), ("SW4", "switch_n", "TAIL", "EN2", "T2"),
            ("NI2", "inverter_n", "EN2B", "EN2", "VSS")]),
        "mos_row_dac_cascode": halves("cascode", [
            ("NA1", "GN", "GN", "A"), ("NB1", "PG", "GN", "B"), ("NB2", "PG", "GN", "B"), ("NA2", "GN", "GN", "A")]),
        "mos_row_dac_follower": halves("follower", [
            ("NF1", "VCC", "IBIAS", "F"), ("ND1", "H", "H", "F"), ("ND2", "H", "H", "F"), ("NF2", "VCC", "IBIAS", "F")]),
        "rppd_pair_dac_ctat": ("rppd_pair", {"width": ctat["w_um"], "bends": 1, "segments": 6,
                                             "length": bent_length(ctat["l_um"], ctat["w_um"], 1, 6)}),
        "rppd_single_dac_ptat": single(resistors["ptat"], 3),
        "rppd_single_dac_divider_top": single(resistors["divider_top"], 5),
        "rppd_single_dac_divider_bottom": single(resistors["divider_bottom"], 5),
        "rppd_single_dac_sink": single(resistors["sink"], 1),
        "rppd_single_dac_lo_base": single(resistors["lo_base"], 3),
        "cmim_array_dac_pg": ("cmim_array", dict(filter_array)),
        "cmim_array_dac_vbq": ("cmim_array", dict(filter_array)),
    }
