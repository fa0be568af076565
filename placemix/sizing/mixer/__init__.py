import math
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from placemix.sizing import sweeps

TARGETS = Path(__file__).parents[1] / "targets.toml"
RECORD = Path("design/micromixer.toml")
BOLTZMANN_OVER_Q = 8.617333262e-5
GRID_UM = 0.01

# with klu the hot .op can fail in newton, so a transient from a ramped supply stands behind it
TRANSIENT_OP = ("optran 1 1 1 10n 3u 1u", "op")


class SizingError(ValueError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def load_targets(path=TARGETS):
    try:
        targets = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read targets {path}: {error}") from error
    for key in ("bench", "modes", "core", "budget", "condition", "lo_buffer", "dac"):
        if key not in targets:
            raise SizingError(f"targets {path} lack [{key}]")
    names = [condition["name"] for condition in targets["condition"]]
    for corner in ("tt", "slow_cold", "fast_hot"):
        if corner not in names:
            raise SizingError(f"targets {path} lack the {corner} condition")
    return targets


# resistors

def rppd_fit(width, res, temp, folder):
    short, long = 1.0, 11.0
    r_short = sweeps.rppd_resistance(width * 1e-6, short * 1e-6, res, temp, folder / "short")
    r_long = sweeps.rppd_resistance(width * 1e-6, long * 1e-6, res, temp, folder / "long")
    per_um = (r_long - r_short) / (long - short)
    return per_um, r_short - per_um * short


def rppd_length(target, width, folder):
    per_um, heads = rppd_fit(width, "typ", 27, folder)
    length = round((target - heads) / per_um / GRID_UM) * GRID_UM
    if length < 0.5:
        raise SizingError(f"{target:.1f} ohm at w = {width} um needs l = {length:.2f} um, below 0.5 um")
    return round(length, 2)


def resistor_values(resistors, res, temp, folder):
    return {name: sweeps.rppd_resistance(part["w_um"] * 1e-6, part["l_um"] * 1e-6, res, temp,
                                         folder / name)
            for name, part in resistors.items()}


# transistors

class Junction:
    def __init__(self, hbt, temp, folder):
        self.vbe, self.collector = sweeps.vbe_curve(hbt, temp, folder)
        self.vt = thermal_voltage(temp)

    def at(self, current):
        rising = np.maximum.accumulate(self.collector)
        if not rising[0] < current < rising[-1]:
            raise SizingError(f"{current:.3g} A per emitter lies outside the swept range")
        return float(np.interp(math.log(current), np.log(np.maximum(rising, 1e-18)), self.vbe))


def input_stage(half, emitter, vt, nx):
    # ideal exponentials anchored at 0.9 V; only differences of VBE enter the intercept
    saturation = (half / nx) / math.exp(0.9 / vt)

    def vbe(current):
        return vt * math.log(current / nx / saturation)

    loop = 2 * (vbe(half) + half * emitter)

    def node(signal):
        def mismatch(first):
            second = first + signal
            return vbe(first) + first * emitter + vbe(second) + second * emitter - loop
        first = brentq(mismatch, max(1e-12, -signal + 1e-12), 10 * half + abs(signal),
                       xtol=1e-18, rtol=1e-15)
        second = first + signal
        return vbe(second) + second * emitter

    return node


def input_stage_iip3(half, emitter, vt, nx, source):
    node = input_stage(half, emitter, vt, nx)
    rest = node(0.0)
    currents = np.linspace(-0.04 * half, 0.04 * half, 81)
    drive = np.array([current * source + node(current) - rest for current in currents])
    coefficients = np.polynomial.polynomial.polyfit(drive, currents, 5)
    linear, cubic = coefficients[1], coefficients[3]
    if cubic == 0:
        return math.inf, 1 / linear - source
    amplitude = math.sqrt(4 / 3 * abs(linear / cubic))
    power_w = amplitude ** 2 / (8 * source)
    return 10 * math.log10(power_w / 1e-3), 1 / linear - source


def current_gain(hbt, temp, collector, folder):
    collectors, bases = sweeps.gain_curve(hbt, temp, folder)
    rising = np.maximum.accumulate(collectors)
    if not rising[0] < collector < rising[-1]:
        raise SizingError(f"{collector:.3g} A lies outside the current gain sweep")
    base = math.exp(np.interp(math.log(collector), np.log(np.maximum(rising, 1e-18)),
                              np.log(np.maximum(bases, 1e-18))))
    return collector / base


def parallel(first, second):
    return first * second / (first + second)


def emitters(core):
    return core["input_nx"] * core["input_units"]


def quad_base(base, vcc, share):
    """The divider's tap, a share of the way from the input stage's base line up to the supply."""
    return base + share * (vcc - base)


def stage(half, junction, values, core, bench, vcc, share):
    emitter = values["emitter"]
    vbe_in = junction.at(half / emitters(core))
    vbe_quad = junction.at(half / 2 / core["quad_nx"])
    rf = vbe_in + half * emitter
    q1_emitter = rf + half * emitter
    base = q1_emitter + vbe_in
    vbq = quad_base(base, vcc, share)
    quad_emitter = vbq - vbe_quad
    output = vcc - half * values["load"]
    bias = half * core["bias_nx"] / emitters(core)
    bias_vbe = junction.at(bias / core["bias_nx"])
    # the LO lifts the quad's emitters at its peak by the lift that the two-tone runs measure
    quad_peak = quad_emitter + bench["lo_lift_v"]
    vce = {
        "q1": quad_emitter - q1_emitter,
        "q2": vbe_in,
        "q3": q1_emitter - half * emitter,
        "q4": quad_emitter - q1_emitter,
        "quad": output - quad_emitter,
        "bias_upper": bias_vbe,
        "bias_lower": bias_vbe,
    }
    return {
        "nodes": {"rfin": rf, "input_emitter": q1_emitter, "input_base": base, "quad_base": vbq,
                  "quad_emitter": quad_emitter, "output": output},
        "vce": vce,
        "quad_lo_min": output - quad_peak,
        "q1_lo_max": quad_peak - q1_emitter,
        "bias_ua": bias * 1e6,
    }


def gain(half, junction, values, bench):
    emitter = values["emitter"]
    input_resistance = (junction.vt / half + emitter) / 2
    load = parallel(values["load"], bench["load_ohm"] / 2)
    voltage_gain = (2 / math.pi) * bench["switching_efficiency"] * load / input_resistance
    reflection = (input_resistance - bench["source_ohm"]) / (input_resistance + bench["source_ohm"])
    return {
        "input_resistance_ohm": input_resistance,
        "gain_db": 20 * math.log10(voltage_gain),
        "s11_db": 20 * math.log10(abs(reflection)),
    }


def margin(results, budget):
    # Q1 and Q4 are held under the bound at the LO peak too, where the quad lifts their collectors
    high = budget["vce_max_v"] - max(max(*result["vce"].values(), result["q1_lo_max"]) for result in results)
    quad = min(result["quad_lo_min"] for result in results) - budget["quad_floor_v"]
    inputs = min(result["vce"]["q1"] for result in results) - budget["input_floor_v"]
    return min(high, quad, inputs)


# bias dac and lo buffer

def units(current, unit, what):
    count = round(current / unit)
    if count < 1 or abs(count * unit - current) > 0.01 * current:
        raise SizingError(f"{what} of {current * 1e6:.2f} uA is no whole number of "
                          f"{unit * 1e6:.3f} uA units")
    return count


def reference(dac, folder):
    # zero temperature coefficient of the branch current, rppd's own coefficient included;
    # QA is reference_units devices in parallel, so each carries that share of the ptat current
    unit = dac["unit_ua"] * 1e-6
    devices = dac["reference_units"]
    branch = dac["branch_units"] * unit
    width = dac["reference_width_um"]
    cold, typical, hot = (Junction("typ", temp, folder / f"vbe_typ_{temp}") for temp in (-40, 27, 85))
    long = 50.0
    ohms = [sweeps.rppd_resistance(width * 1e-6, long * 1e-6, "typ", temp, folder / f"tc_{temp}")
            for temp in (-40, 27, 85)]
    alpha = (ohms[2] - ohms[0]) / (125 * ohms[1])
    log_ratio = math.log(dac["ratio"])
    ptat = branch / 2
    for _ in range(30):
        slope = (hot.at(ptat / devices * 358.15 / 300.15) - cold.at(ptat / devices * 233.15 / 300.15)) / 125
        vbe = typical.at(ptat / devices)
        share = 1.0
        for _ in range(30):
            equivalent = typical.vt * log_ratio + share * vbe
            share = (alpha * equivalent - BOLTZMANN_OVER_Q * log_ratio) / slope
        ptat_ohm = equivalent / branch
        ptat = typical.vt * log_ratio / ptat_ohm
    return {
        "branch_ua": round(branch * 1e6, 3),
        "ptat_ua": round(ptat * 1e6, 3),
        "vbe_v": round(vbe, 4),
        "vbe_slope_mv_per_k": round(slope * 1e3, 4),
        "rppd_tc_ppm_per_k": round(alpha * 1e6, 1),
        "ptat_ohm": ptat_ohm,
        "ctat_ohm": ptat_ohm / share,
    }


def dac_counts(targets):
    dac, modes, core = targets["dac"], targets["modes"], targets["core"]
    unit = dac["unit_ua"] * 1e-6
    sink = dac["feed_units"] * unit
    counts = {"branch": dac["branch_units"], "startup": dac["startup_units"], "feed": dac["feed_units"],
              "lo_base": dac["lo_base_units"], "reference": dac["reference_units"],
              "replica": dac["replica_units"], "pulldown": dac["pulldown_units"], "pullup": dac["pullup_count"]}
    ibias, tail = [], []
    for name in ("relaxed", "moderate", "demanding"):
        half = modes[name]["core_half_ma"] * 1e-3
        ibias.append(units(half * core["bias_nx"] / emitters(core), unit, f"the {name} loop current"))
        tail.append(units(modes[name]["lo_buffer_ma"] * 1e-3, sink, f"the {name} LO buffer tail"))
    for steps, what in ((ibias, "loop current"), (tail, "LO buffer tail")):
        if not steps[0] <= steps[1] <= steps[2]:
            raise SizingError(f"the {what} must not fall from relaxed to demanding")
    counts.update({"ibias_base": ibias[0], "ibias_step1": ibias[1] - ibias[0],
                   "ibias_step2": ibias[2] - ibias[1], "tail_base": tail[0],
                   "tail_step1": tail[1] - tail[0], "tail_step2": tail[2] - tail[1]})
    return counts


def bias_dac(targets, ref, share, folder):
    dac, modes, core, buffer = targets["dac"], targets["modes"], targets["core"], targets["lo_buffer"]
    unit = dac["unit_ua"] * 1e-6
    sink = dac["feed_units"] * unit
    counts = dac_counts(targets)

    # quad base divider and the follower's sink
    total = dac["divider_ohm"]
    if not 0 < share < 1:
        raise SizingError(f"a divider share of {share} does not lie between 0 and 1")
    base_currents = []
    for name in ("relaxed", "moderate", "demanding"):
        half = modes[name]["core_half_ma"] * 1e-3
        beta = current_gain("typ", 27, half / 2 / core["quad_nx"], folder / f"gain_{name}")
        base_currents.append(2 * half / beta)

    # lo buffer base, a fixed drop below VCC
    typical = Junction("typ", 27, folder / "vbe_typ_27")
    demanding_tail = (counts["tail_base"] + counts["tail_step1"] + counts["tail_step2"]) * sink
    load_ohm = buffer["swing_v"] / demanding_tail
    drop = buffer["vce_v"] - typical.at(demanding_tail / 2 / buffer["nx"]) + demanding_tail / 2 * load_ohm
    if drop <= 0:
        raise SizingError("the LO buffer needs its bases above VCC")
    lo_base_ohm = drop / (dac["lo_base_units"] * sink)

    ohms = {"ptat": ref["ptat_ohm"], "ctat": ref["ctat_ohm"], "divider_top": (1 - share) * total,
            "divider_bottom": share * total, "sink": dac["sink_ohm"], "lo_base": lo_base_ohm,
            "lo_load": load_ohm, "termination": buffer["termination_ohm"]}
    record = {key: dac[key] for key in ("unit_ua", "ratio", "filter_units", "quad_filter_units",
                                        "cmim_um", "pmos_unit", "nmos_unit", "cascode", "follower",
                                        "replica", "pullup", "kick", "inverter_p", "inverter_n",
                                        "switch_p", "switch_n")}
    record.update({
        "counts": counts,
        "reference": {key: value for key, value in ref.items() if not key.endswith("_ohm")},
        "quad_share": share,
        "quad_base_current_ua": [round(current * 1e6, 3) for current in base_currents],
        "lo_base_drop_v": round(drop, 4),
    })
    buffer_record = {key: buffer[key] for key in ("nx", "coupling_units", "cmim_um", "vce_v")}
    return record, buffer_record, ohms


WIDTHS = {"ptat": "reference_width_um", "ctat": "reference_width_um", "divider_top": "divider_width_um",
          "divider_bottom": "divider_width_um", "sink": "sink_width_um", "lo_base": "lo_base_width_um"}


def place_resistors(targets, dac, buffer, ohms, folder):
    def sized(name, width):
        part = {"w_um": width, "l_um": rppd_length(ohms[name], width, folder / f"fit_{name}"), "b": 0}
        part["ohm_typ"] = round(sweeps.rppd_resistance(width * 1e-6, part["l_um"] * 1e-6, "typ", 27,
                                                       folder / f"value_{name}"), 2)
        return part

    dac["resistors"] = {name: sized(name, targets["dac"][key]) for name, key in WIDTHS.items()}
    buffer["load"] = sized("lo_load", targets["lo_buffer"]["load_width_um"])
    buffer["termination"] = sized("termination", targets["lo_buffer"]["termination_width_um"])


def trim(targets, core_parts, dac, buffer, ohms, inputs, block_netlist, folder, rounds=3):
    """Hand values of the reference and the divider corrected by ngspice at tt.

    The divider's split is moved until Q1's VCE, averaged over the modes, is the hand figure of inputs,
    so the headroom is split as the hand equations chose.
    """
    unit = targets["dac"]["unit_ua"] * 1e-6
    order = ("relaxed", "moderate", "demanding")
    total = ohms["divider_top"] + ohms["divider_bottom"]
    history = {}
    for attempt in range(rounds + 1):
        place_resistors(targets, dac, buffer, ohms, folder / f"trim_{attempt}")
        text = block_netlist({**core_parts, "lo_buffer": buffer, "dac": dac})
        measured = {}
        for number, name in enumerate(order, 1):
            deck = "\n".join([
                "micromixer trim",
                sweeps.model_lines(),
                ".temp 27",
                text,
                "VCC vcc 0 3.3",
                f"VEN1 en1 0 {3.3 if number >= 2 else 0}",
                f"VEN2 en2 0 {3.3 if number >= 3 else 0}",
                "XDUT vcc 0 rfin lop lon ifp ifn en1 en2 micromixer",
                "RLOAD ifp ifn 200",
                ".options method=gear",
                ".control",
                *TRANSIENT_OP,
                "let vce = v(xdut.xcore.rfp) - v(xdut.xcore.e1)",
                "echo $&@n.xdut.xdac.xpa1.nsg13_hv_pmos[ids] $&v(xdut.vbq) $&v(xdut.ibias) $&i(vcc) $&vce > trim.dat",
                ".endc",
                ".end",
                ""])
            row = sweeps.run(deck, folder / f"trim_{attempt}_{name}", ["trim.dat"])["trim.dat"][0]
            measured[name] = {"unit": abs(row[0]), "share": (row[1] - row[2]) / (3.3 - row[2]),
                              "span": 3.3 - row[2], "supply": -row[3], "vce": row[4]}
        history.setdefault("unit_ua", []).append(round(float(measured["demanding"]["unit"]) * 1e6, 4))
        for name in order:
            history.setdefault(f"input_vce_{name}_v", []).append(round(float(measured[name]["vce"]), 4))
        if attempt == rounds:
            break

        # reference current, then the divider's split
        scale = measured["demanding"]["unit"] / unit
        ohms["ptat"] *= scale
        ohms["ctat"] *= scale
        error = sum((inputs[name] - measured[name]["vce"]) / measured[name]["span"] for name in order) / len(order)
        bottom = ohms["divider_bottom"] / total + error
        if not 0 < bottom < 1:
            raise SizingError(f"trimming moved the divider's tap out of the divider ({bottom:.3f})")
        ohms["divider_bottom"] = bottom * total
        ohms["divider_top"] = (1 - bottom) * total
    history["supply_ma"] = [round(float(measured[name]["supply"]) * 1e3, 4) for name in order]

    # the trimmed reference across temperature, for the budget's drift
    drift = []
    for temp in (-40, 85):
        deck = "\n".join([
            "micromixer reference drift",
            sweeps.model_lines(),
            f".temp {temp}",
            text,
            "VCC vcc 0 3.3",
            "VEN1 en1 0 3.3",
            "VEN2 en2 0 3.3",
            "XDUT vcc 0 rfin lop lon ifp ifn en1 en2 micromixer",
            "RLOAD ifp ifn 200",
            ".options method=gear",
            ".control",
            *TRANSIENT_OP,
            "echo $&@n.xdut.xdac.xpa1.nsg13_hv_pmos[ids] > drift.dat",
            ".endc",
            ".end",
            ""])
        row = sweeps.run(deck, folder / f"drift_{temp}", ["drift.dat"])["drift.dat"][0]
        drift.append(round(abs(float(row[0])) * 1e6, 4))
    history["unit_cold_hot_ua"] = drift
    return history


def block_currents(unit_ua, counts, mode, follower_ma=0.0):
    unit = unit_ua * 1e-3
    steps = {1: 0, 2: 1, 3: 2}[mode]
    ibias = counts["ibias_base"] + (steps >= 1) * counts["ibias_step1"] + (steps >= 2) * counts["ibias_step2"]
    tail = counts["tail_base"] + (steps >= 1) * counts["tail_step1"] + (steps >= 2) * counts["tail_step2"]
    sink = counts["feed"] * unit
    # the start-up's replica branch and its mirror carry about a unit each
    bias = unit * (2 * counts["branch"] + counts["startup"] + 2 + counts["feed"] + ibias)
    return {"ibias_ma": ibias * unit, "tail_ma": tail * sink,
            "bias_ma": bias + counts["lo_base"] * sink + follower_ma}


def quad_share(halves, corners, core, bench, budget, lifts=None):
    """One divider share for every mode, the one with the widest margin over the modes and corners.

    lifts, where given, holds each mode's LO lift in place of the bench's.
    """
    candidates = np.round(np.arange(0.30, 0.90, 0.005), 3)
    benches = [bench if lifts is None else {**bench, "lo_lift_v": lift} for lift in (lifts or halves)]
    scores = []
    for share in candidates:
        scores.append(min(margin([stage(half * values["current_factor"], junction, values, core, mode_bench, vcc,
                                        share) for junction, values, vcc in corners], budget)
                          for half, mode_bench in zip(halves, benches)))
    best = int(np.argmax(scores))
    if best in (0, len(candidates) - 1):
        raise SizingError("no divider share inside the searched range")
    return float(candidates[best]), float(scores[best])


def size(targets, folder, block_netlist):
    core, budget = targets["core"], targets["budget"]
    lifts = targets["bench"]["lo_lift_v"]
    # the hand equations take each mode's largest lift of any corner
    mode_lifts = {name: max(row[settings["number"] - 1] for row in lifts.values())
                  for name, settings in targets["modes"].items()}
    bench = {**targets["bench"], "lo_lift_v": max(mode_lifts.values())}
    modes = targets["modes"]
    conditions = {condition["name"]: condition for condition in targets["condition"]}
    folder = Path(folder)

    # resistors
    typical = Junction("typ", 27, folder / "vbe_typ_27")
    demanding = modes["demanding"]["core_half_ma"] * 1e-3
    emitter_ohm = 2 * core["input_resistance_ohm"] - typical.vt / demanding

    def sized(target, width, name):
        return {"w_um": width, "l_um": rppd_length(target, width, folder / f"fit_{name}"), "b": 0}

    resistors = {"emitter": sized(emitter_ohm, core["emitter_width_um"], "emitter")}
    emitter_typ = resistor_values(resistors, "typ", 27, folder / "emitter_typ")["emitter"]
    resistors["bias_emitter"] = sized(emitter_typ * emitters(core) / core["bias_nx"],
                                      core["bias_emitter_width_um"], "bias_emitter")
    resistors["load"] = sized(core["load_ohm"], core["load_width_um"], "load")
    resistors["quad_bias"] = sized(core["quad_bias_ohm"], core["quad_bias_width_um"], "quad_bias")
    ref = reference(targets["dac"], folder / "dac")
    resistors["reference"] = {"w_um": targets["dac"]["reference_width_um"],
                              "l_um": rppd_length(ref["ptat_ohm"], targets["dac"]["reference_width_um"],
                                                  folder / "fit_reference"), "b": 0}
    counts = dac_counts(targets)

    # corners and crossings
    values = {}
    junctions = {}
    for name, condition in conditions.items():
        values[name] = resistor_values(resistors, condition["res"], condition["temp"],
                                       folder / f"res_{name}")
        key = (condition["hbt"], condition["temp"])
        if key not in junctions:
            junctions[key] = Junction(*key, folder / f"vbe_{key[0]}_{key[1]}")
    for name in conditions:
        values[name]["current_factor"] = values["tt"]["reference"] / values[name]["reference"]
    corners = {name: (junctions[(condition["hbt"], condition["temp"])], values[name],
                      condition["vcc"]) for name, condition in conditions.items()}

    # one divider share serves every mode, because the tap follows the input stage's base line
    share, share_margin = quad_share([settings["core_half_ma"] * 1e-3 for settings in modes.values()],
                                     corners.values(), core, bench, budget, list(mode_lifts.values()))

    # modes
    record_modes = {}
    headroom = []
    for mode, settings in modes.items():
        half = settings["core_half_ma"] * 1e-3
        mode_bench = {**bench, "lo_lift_v": mode_lifts[mode]}
        tt = stage(half, typical, values["tt"], core, mode_bench, conditions["tt"]["vcc"], share)
        iip3, _ = input_stage_iip3(half, values["tt"]["emitter"], typical.vt, emitters(core),
                                   bench["source_ohm"])
        follower = (tt["nodes"]["input_base"] - targets["dac"]["follower_vgs_v"]) / targets["dac"]["sink_ohm"]
        currents = block_currents(targets["dac"]["unit_ua"], counts, settings["number"], follower * 1e3)
        total = 2 * settings["core_half_ma"] + currents["tail_ma"] + currents["bias_ma"]
        record_modes[mode] = {
            "number": settings["number"],
            "core_half_ma": settings["core_half_ma"],
            "input_bias_ua": round(tt["bias_ua"], 2),
            "quad_base_v": round(tt["nodes"]["quad_base"], 3),
            "input_vce_v": round(tt["vce"]["q1"], 3),
            **{key: round(value, 2) for key, value in
               gain(half, typical, values["tt"], bench).items()},
            "input_stage_iip3_dbm": round(iip3, 2),
            "lo_buffer_ma": round(currents["tail_ma"], 4),
            "bias_ma": round(currents["bias_ma"], 4),
            "total_typical_ma": round(total, 3),
        }
        for name, (junction, corner_values, vcc) in corners.items():
            factor = corner_values["current_factor"]
            result = stage(half * factor, junction, corner_values, core, mode_bench, vcc, share)
            figures = gain(half * factor, junction, corner_values, bench)
            iip3, _ = input_stage_iip3(half * factor, corner_values["emitter"], junction.vt,
                                       emitters(core), bench["source_ohm"])
            headroom.append({
                "mode": mode,
                "condition": name,
                "core_half_ma": round(half * factor * 1e3, 4),
                **{f"v_{key}": round(value, 3) for key, value in result["nodes"].items()},
                **{f"vce_{key}": round(value, 3) for key, value in result["vce"].items()},
                "vce_max": round(max(result["vce"].values()), 3),
                "quad_lo_min": round(result["quad_lo_min"], 3),
                "q1_lo_max": round(result["q1_lo_max"], 3),
                **{key: round(value, 2) for key, value in figures.items()},
                "input_stage_iip3_dbm": round(iip3, 2),
                "total_ma": round(total * factor, 3),
            })

    # bias dac and lo buffer
    dac, buffer, ohms = bias_dac(targets, ref, share, folder / "dac")
    recorded = {name: {**part, "ohm_typ": round(values["tt"][name], 2)}
                for name, part in resistors.items() if name != "reference"}
    core_parts = {"core": {key: core[key] for key in ("input_nx", "input_units", "bias_nx", "quad_nx")},
                  "resistors": recorded}
    inputs = {mode: settings["input_vce_v"] for mode, settings in record_modes.items()}
    dac["trim"] = trim(targets, core_parts, dac, buffer, ohms, inputs, block_netlist, folder / "dac")

    # current budget: the rppd corner, the trimmed reference's drift over temperature and three sigma
    # of the measured mismatch spread
    highest = max(values[name]["current_factor"] for name in conditions)
    typical_unit = dac["trim"]["unit_ua"][-1]
    drift = max(abs(unit / typical_unit - 1) for unit in dac["trim"]["unit_cold_hot_ua"])
    spread = 1 + 3 * budget["supply_sigma"]
    ceiling = budget["supply_max_ma"] / (highest * (1 + drift) * spread)
    simulated = dac["trim"]["supply_ma"]
    return {
        "sweep": sweep_record(folder, junctions),
        "core": {key: core[key] for key in ("input_nx", "input_units", "bias_nx", "quad_nx")},
        # the hand r1 only sets the corner current factor; the trimmed r1 is dac.resistors.ptat
        "resistors": recorded,
        "modes": record_modes,
        "lo_buffer": buffer,
        "dac": dac,
        "budget": {
            "input_floor_v": budget["input_floor_v"],
            "quad_floor_v": budget["quad_floor_v"],
            "lo_lift_v": lifts,
            "quad_share_margin_v": round(share_margin, 3),
            "current_factor_max": round(highest, 4),
            "supply_sigma": budget["supply_sigma"],
            "demanding_ceiling_ma": round(ceiling, 3),
            "demanding_typical_ma": simulated[2],
            "reference_drift": round(drift, 4),
            "demanding_worst_ma": round(simulated[2] * highest * (1 + drift) * spread, 3),
            "relaxed_sigma": budget["relaxed_sigma"],
            "relaxed_worst_ma": round(simulated[0] * highest * (1 + drift) * (1 + 3 * budget["relaxed_sigma"]), 3),
        },
        "headroom": headroom,
    }


def sweep_record(folder, junctions):
    peak = sweeps.peak_ft(folder / "ft")
    return {
        "peak_ft_ghz": round(peak["ft_hz"] / 1e9, 1),
        "peak_ft_ic_ma": round(peak["ic_a"] * 1e3, 3),
        "peak_ft_density_ma_um2": round(peak["density_ma_um2"], 2),
        "vce_v": sweeps.VCE,
        "vbe_at_0p2ma": {f"{hbt}_{temp}": round(junction.at(0.2e-3), 4)
                         for (hbt, temp), junction in junctions.items()},
    }


def write_record(record, path):
    lines = ["# generated by python -m placemix.sizing.mixer from placemix/sizing/targets.toml;"
             " edit the targets, not this file", ""]

    def value(item):
        if isinstance(item, bool):
            return "true" if item else "false"
        if isinstance(item, str):
            return f'"{item}"'
        if isinstance(item, float | np.floating):
            return repr(float(item))
        return repr(item)

    def table(name, content):
        lines.append(f"[{name}]")
        nested = []
        for key, item in content.items():
            if isinstance(item, dict):
                nested.append((f"{name}.{key}", item))
            else:
                lines.append(f"{key} = {value(item)}")
        lines.append("")
        for child, item in nested:
            table(child, item)

    for name in ("sweep", "core", "resistors", "modes", "lo_buffer", "dac", "budget"):
        table(name, record[name])
    for row in record["headroom"]:
        lines.append("[[headroom]]")
        lines.extend(f"{key} = {value(item)}" for key, item in row.items())
        lines.append("")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def load_record(path=RECORD):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the sizing record {path}: {error}") from error
