import argparse
import csv
import math
import statistics
import sys
import tomllib
from pathlib import Path

from placemix.sizing.mixer import RECORD, SizingError, load_record, thermal_voltage

# the kit's mismatch sections: npn13G2 area per instance, hv nmos threshold, rppd sheet and width
HBT_AREA = 0.1
NMOS_THRESHOLD_V_UM = 7e-3
RPPD_SHEET_UM = 0.015
RPPD_WIDTH_UM = 0.01

MODES = {1: "relaxed", 2: "moderate", 3: "demanding"}
ROWS = ("ibias_ua", "vce_q1_v", "vce_q4_v")
# a sigma from 30 samples is good to about 13 %; a factor of 2 either way must show
TOLERANCE = 1.6


def resistor_sigma(part):
    """Relative sigma of one rppd from its sheet and width mismatch."""
    area = part["w_um"] * part["l_um"]
    width = RPPD_WIDTH_UM / math.sqrt(part["l_um"]) / part["w_um"]
    return math.hypot(RPPD_SHEET_UM / math.sqrt(area), width)


def input_vce_sigma(record, mode, ibias_sigma, temp=27, vcc=3.3):
    """Hand sigma of the VCE of Q1 (and Q4), in V, with its terms.

    VCE = VBQ - VBE(quad) - V(IBIAS) + VBE(Q1). VBQ is taken as held: the follower lifts it by (1 - share) of
    a move of IBIAS, and the quad's base current in the divider lowers it by about as much, so the VCE moves
    with V(IBIAS) one for one. ibias_sigma is the relative sigma of the DAC's IBIAS current.
    """
    if mode not in MODES:
        raise SizingError(f"mode {mode} is none of {sorted(MODES)}")
    if not 0 <= ibias_sigma < 1:
        raise SizingError(f"an IBIAS sigma of {ibias_sigma} is not a fraction")
    core, dac = record["core"], record["dac"]
    resistors, divider = record["resistors"], record["dac"]["resistors"]
    vt = thermal_voltage(temp)
    settings = record["modes"][MODES[mode]]
    loop = settings["input_bias_ua"] * 1e-6
    base = next(row for row in record["headroom"]
                if row["mode"] == MODES[mode] and row["condition"] == "tt")["v_input_base"]

    # base line: two diodes with their emitter resistors, fed by IBIAS
    current = 2 * (vt + loop * resistors["bias_emitter"]["ohm_typ"]) * ibias_sigma
    area = vt * HBT_AREA * math.sqrt(2)

    # Q1 of input_units devices against the two quad devices of two halves on its collector
    devices = vt * HBT_AREA * math.hypot(1 / math.sqrt(core["input_units"]), 1 / math.sqrt(2 * 2))

    # divider ratio and follower offset
    top, bottom = divider["divider_top"], divider["divider_bottom"]
    share = bottom["ohm_typ"] / (top["ohm_typ"] + bottom["ohm_typ"])
    ratio = share * (1 - share) * (vcc - base) * math.hypot(resistor_sigma(top), resistor_sigma(bottom))
    follower = dac["follower"]
    offset = (1 - share) * math.sqrt(2) * NMOS_THRESHOLD_V_UM / math.sqrt(follower["w_um"] * follower["l_um"])

    terms = {"base_line_current": current, "base_line_area": area, "devices": devices,
             "divider": ratio, "follower": offset}
    return math.sqrt(sum(value ** 2 for value in terms.values())), terms


def samples(path, row, corner, mode):
    """The values of one row of a signoff values.csv at one corner and mode."""
    try:
        lines = list(csv.DictReader(Path(path).read_text().splitlines()))
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error}") from None
    if not lines or not {"row", "where", "value"} <= set(lines[0]):
        raise SizingError(f"{path} is no values table with row, where and value")
    prefix = f"{corner} mode={float(mode)} sample "
    found = []
    for line in lines:
        if line["row"] == row and line["where"].startswith(prefix):
            try:
                found.append(float(line["value"]))
            except ValueError:
                raise SizingError(f"{path}: {line['value']!r} of {row} is not a number") from None
    if len(found) < 2:
        raise SizingError(f"{path} holds {len(found)} samples of {row} at {corner} mode {mode}, two at least")
    return found


def table(path, corner="tt"):
    """{mode: {row: samples}} from a signoff values.csv, or from a case file written by write_case."""
    path = Path(path)
    if path.suffix == ".toml":
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SizingError(f"cannot read {path}: {error}") from None
        found = {}
        for mode in MODES:
            rows = data.get(f"mode_{mode}")
            if not isinstance(rows, dict) or set(rows) != set(ROWS):
                raise SizingError(f"{path} lacks the rows {', '.join(ROWS)} of mode {mode}")
            for row, values in rows.items():
                if not isinstance(values, list) or len(values) < 2 or not all(
                        isinstance(value, float) and math.isfinite(value) for value in values):
                    raise SizingError(f"{path}: {row} of mode {mode} is not a list of two numbers or more")
            found[mode] = rows
        return found
    return {mode: {row: samples(path, row, corner, mode) for row in ROWS} for mode in MODES}


def compare(record, rows, mode, temp=27):
    """Hand sigma of Q1's VCE against the sigma of the samples, and the samples' IBIAS sigma that it takes."""
    ibias_sigma = statistics.stdev(rows["ibias_ua"]) / statistics.mean(rows["ibias_ua"])
    hand, terms = input_vce_sigma(record, mode, ibias_sigma, temp)
    measured = {row: statistics.stdev(rows[row]) for row in ("vce_q1_v", "vce_q4_v")}
    return hand, measured, terms, ibias_sigma


def write_case(found, path, source):
    lines = [f"# generated by python -m placemix.sizing.spread --case from {source}", ""]
    for mode, rows in found.items():
        lines.append(f"[mode_{mode}]")
        lines += [f"{row} = [{', '.join(repr(value) for value in values)}]" for row, values in rows.items()]
        lines.append("")
    Path(path).write_text("\n".join(lines))


def agrees(hand, measured, factor=TOLERANCE):
    """True where the hand sigma lies within factor of the samples' sigma either way."""
    if not hand > 0 or not measured > 0:
        raise SizingError(f"sigmas {hand} and {measured} must both be positive")
    return 1 / factor <= hand / measured <= factor


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand sigma of the input devices' VCE against mismatch samples")
    parser.add_argument("values", type=Path, help="values.csv of the dac_op mismatch rows at tt, or a case file")
    parser.add_argument("--record", type=Path, default=RECORD)
    parser.add_argument("--case", type=Path, help="also write the samples read to this case file")
    parser.add_argument("--source", default="the values of make mismatch at tt", help="named in the case file")
    arguments = parser.parse_args(argv)
    try:
        record = load_record(arguments.record)
        found = table(arguments.values)
        if arguments.case:
            write_case(found, arguments.case, arguments.source)
        for mode in MODES:
            hand, measured, terms, ibias_sigma = compare(record, found[mode], mode)
            shown = " ".join(f"{name} {value * 1e3:.2f}" for name, value in terms.items())
            verdict = "agree" if all(agrees(hand, value) for value in measured.values()) else "DISAGREE"
            print(f"mode {mode}: hand {hand * 1e3:.2f} mV ({shown}; IBIAS sigma {ibias_sigma * 100:.2f} %), "
                  f"samples Q1 {measured['vce_q1_v'] * 1e3:.2f} mV, Q4 {measured['vce_q4_v'] * 1e3:.2f} mV, {verdict}")
    except SizingError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
