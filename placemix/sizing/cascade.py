import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

MODES = ("demanding", "moderate", "relaxed")
DEFAULT = Path(__file__).with_name("cascade.toml")
QUANTITIES = (("nf_db", "NF", "dB"), ("iip3_dbm", "IIP3", "dBm"))
TOLERANCE_KEYS = {"nf_db": "nf_db", "iip3_dbm": "iip3_db"}

SCHEMA = {
    "receiver": {"nf_db": MODES, "iip3_dbm": MODES},
    "lna": {"nf_db": None, "iip3_dbm": None, "gain_db": None},
    "baseband": {"nf_db": None, "iip3_dbm": None},
    "downconverter": {"gain_db": None},
    "table4": {"nf_db": MODES, "iip3_dbm": MODES},
    "tolerance": {"nf_db": None, "iip3_db": None},
}


class CascadeError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    nf_db: float
    iip3_dbm: float
    gain_db: float = 0.0


def linear(decibels):
    return 10 ** (decibels / 10)


def decibel(ratio):
    return 10 * math.log10(ratio)


# forward cascade

def cascade_nf_db(stages):
    factor = 0.0
    gain = 1.0
    for stage in stages:
        factor += (linear(stage.nf_db) - 1) / gain
        gain *= linear(stage.gain_db)
    return decibel(1 + factor)


def cascade_iip3_dbm(stages, incoherent=False):
    """Input IIP3 of the chain, with the IM3 products of the stages added in phase.

    In phase is the textbook 1/IIP3 sum in mW. With incoherent=True the IM3
    powers add instead, which is the sum of 1/IIP3 squared.
    """
    power = 2 if incoherent else 1
    total = 0.0
    gain = 1.0
    for stage in stages:
        total += (gain / linear(stage.iip3_dbm)) ** power
        gain *= linear(stage.gain_db)
    if total == 0:
        return math.inf
    return -decibel(total ** (1 / power))


# downconverter budget

def downconverter_nf_db(receiver_nf_db, lna, baseband, gain_db=0.0):
    gain = linear(lna.gain_db)
    later = (linear(baseband.nf_db) - 1) / linear(gain_db) if baseband else 0.0
    budget = (linear(receiver_nf_db) - linear(lna.nf_db)) * gain - later
    if budget <= 0:
        ideal = Stage(0.0, math.inf, gain_db)
        floor = cascade_nf_db([lna, ideal] + ([baseband] if baseband else []))
        raise CascadeError(
            f"receiver NF {receiver_nf_db:g} dB leaves no budget for the downconverter, "
            f"as the LNA and baseband alone give {floor:.2f} dB"
        )
    return decibel(1 + budget)


def downconverter_iip3_dbm(receiver_iip3_dbm, lna, baseband, gain_db=0.0, incoherent=False):
    power = 2 if incoherent else 1
    gain = linear(lna.gain_db)
    later = (gain * linear(gain_db) / linear(baseband.iip3_dbm)) ** power if baseband else 0.0
    budget = (1 / linear(receiver_iip3_dbm)) ** power - (1 / linear(lna.iip3_dbm)) ** power - later
    if budget <= 0:
        ideal = Stage(0.0, math.inf, gain_db)
        floor = cascade_iip3_dbm([lna, ideal] + ([baseband] if baseband else []), incoherent)
        raise CascadeError(
            f"receiver IIP3 {receiver_iip3_dbm:g} dBm leaves no budget for the downconverter, "
            f"as the LNA and baseband alone give {floor:.2f} dBm"
        )
    return decibel(gain / budget ** (1 / power))


def stages(inputs):
    lna = Stage(inputs["lna"]["nf_db"], inputs["lna"]["iip3_dbm"], inputs["lna"]["gain_db"])
    baseband = Stage(inputs["baseband"]["nf_db"], inputs["baseband"]["iip3_dbm"])
    return lna, baseband


def requirements(inputs, gain_db=None, baseband=True, incoherent=False):
    lna, chain_end = stages(inputs)
    if gain_db is None:
        gain_db = inputs["downconverter"]["gain_db"]
    if not baseband:
        chain_end = None
    results = {"nf_db": {}, "iip3_dbm": {}}
    for mode in MODES:
        try:
            results["nf_db"][mode] = downconverter_nf_db(inputs["receiver"]["nf_db"][mode], lna, chain_end, gain_db)
            results["iip3_dbm"][mode] = downconverter_iip3_dbm(
                inputs["receiver"]["iip3_dbm"][mode], lna, chain_end, gain_db, incoherent
            )
        except CascadeError as error:
            raise CascadeError(f"{mode} mode: {error}") from None
    return results


# input file

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CascadeError(f"{where} is {value!r}, which is not a number")
    if not math.isfinite(value):
        raise CascadeError(f"{where} is {value}, which is not a finite number")
    return float(value)


def section(data, name, where):
    if name not in data:
        raise CascadeError(f"{where} has no {name}")
    if not isinstance(data[name], dict):
        raise CascadeError(f"{where}.{name} is {data[name]!r}, not a table")
    return data[name]


def load(path=DEFAULT):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise CascadeError(f"cannot read {path}: {error.strerror or error}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CascadeError(f"{path} is not valid TOML: {error}") from None
    unknown = sorted(set(data) - set(SCHEMA))
    if unknown:
        raise CascadeError(f"{path} has unknown tables {', '.join(unknown)}")
    inputs = {}
    for name, keys in SCHEMA.items():
        table = section(data, name, str(path))
        source = table.get("source")
        if not isinstance(source, str) or not source.strip():
            raise CascadeError(f"[{name}] has no source")
        unknown = sorted(set(table) - set(keys) - {"source"})
        if unknown:
            raise CascadeError(f"[{name}] has unknown keys {', '.join(unknown)}")
        inputs[name] = {"source": source}
        for key, modes in keys.items():
            if modes is None:
                if key not in table:
                    raise CascadeError(f"[{name}] has no {key}")
                inputs[name][key] = number(table[key], f"[{name}] {key}")
                continue
            values = section(table, key, f"[{name}]")
            missing = [mode for mode in modes if mode not in values]
            if missing:
                raise CascadeError(f"[{name}] {key} has no {', '.join(missing)} mode")
            extra = sorted(set(values) - set(modes))
            if extra:
                raise CascadeError(f"[{name}] {key} has unknown modes {', '.join(extra)}")
            inputs[name][key] = {mode: number(values[mode], f"[{name}] {key}.{mode}") for mode in modes}
    check(inputs)
    return inputs


def check(inputs):
    figures = [(f"[{name}] nf_db", inputs[name]["nf_db"]) for name in ("lna", "baseband")]
    for name in ("receiver", "table4"):
        figures += [(f"[{name}] nf_db.{mode}", inputs[name]["nf_db"][mode]) for mode in MODES]
    for where, value in figures:
        if value < 0:
            raise CascadeError(f"{where} is {value:g} dB, and no noise figure lies below 0 dB")
    for key, value in inputs["tolerance"].items():
        if key != "source" and value < 0:
            raise CascadeError(f"[tolerance] {key} is {value:g} dB, and a tolerance cannot be negative")
    requirements(inputs)


# comparison with table 4

def compare(results, table4, tolerance):
    rows = []
    for key, label, unit in QUANTITIES:
        limit = tolerance[TOLERANCE_KEYS[key]]
        for mode in MODES:
            difference = results[key][mode] - table4[key][mode]
            rows.append({
                "mode": mode,
                "quantity": label,
                "unit": unit,
                "result": results[key][mode],
                "table": table4[key][mode],
                "difference": difference,
                "tolerance": limit,
                "miss": abs(difference) > limit,
            })
    return rows


def largest(rows):
    return max(rows, key=lambda row: abs(row["difference"]))


def spread(values):
    values = list(values)
    return max(values) - min(values)


# other readings

def lna_gain_for_nf_db(receiver_nf_db, downconverter_nf_db, lna, baseband, gain_db=0.0):
    available = linear(receiver_nf_db) - linear(lna.nf_db)
    needed = linear(downconverter_nf_db) - 1 + (linear(baseband.nf_db) - 1) / linear(gain_db)
    return decibel(needed / available) if available > 0 else math.nan


def lna_gain_for_iip3_db(receiver_iip3_dbm, downconverter_iip3_dbm, lna, baseband, gain_db=0.0):
    available = 1 / linear(receiver_iip3_dbm) - 1 / linear(lna.iip3_dbm)
    needed = 1 / linear(downconverter_iip3_dbm) + linear(gain_db) / linear(baseband.iip3_dbm)
    return decibel(available / needed) if available > 0 else math.nan


def downconverter_gain_for_nf_db(receiver_nf_db, downconverter_nf_db, lna, baseband):
    room = (linear(receiver_nf_db) - linear(lna.nf_db)) * linear(lna.gain_db) - (linear(downconverter_nf_db) - 1)
    return decibel((linear(baseband.nf_db) - 1) / room) if room > 0 else math.nan


def downconverter_gain_for_iip3_db(receiver_iip3_dbm, downconverter_iip3_dbm, lna, baseband):
    gain = linear(lna.gain_db)
    room = 1 / linear(receiver_iip3_dbm) - 1 / linear(lna.iip3_dbm) - gain / linear(downconverter_iip3_dbm)
    return decibel(room * linear(baseband.iip3_dbm) / gain) if room > 0 else math.nan


# the image-reject downconverter splits the rf between two mixers and sums their outputs in phase,
# so a pair of 0 dB mixers makes a downconverter of 3 dB
PAIR_DB = decibel(2)


def readings(inputs):
    lna, baseband = stages(inputs)
    gain_db = inputs["downconverter"]["gain_db"]
    receiver = inputs["receiver"]
    table4 = inputs["table4"]
    solved = [
        ("textbook", "the main result, IM3 added in phase", {}),
        ("incoherent IM3", "IM3 of the stages added in power", {"incoherent": True}),
        ("no baseband", "baseband term left out of both sums", {"baseband": False}),
        ("mixer pair", f"0 dB per mixer, so the downconverter has {gain_db + PAIR_DB:.2f} dB", {"gain_db": gain_db + PAIR_DB}),
    ]
    outcome = {"solved": [], "fitted": [], "forward": {}}
    for name, text, changes in solved:
        try:
            results = requirements(inputs, **changes)
        except CascadeError as error:
            outcome["solved"].append({"name": name, "text": f"{text}, refused as {error}", "results": None, "rows": []})
            continue
        rows = compare(results, table4, inputs["tolerance"])
        outcome["solved"].append({"name": name, "text": text, "results": results, "rows": rows})
    fits = [
        ("LNA gain", lambda mode: (
            lna_gain_for_nf_db(receiver["nf_db"][mode], table4["nf_db"][mode], lna, baseband, gain_db),
            lna_gain_for_iip3_db(receiver["iip3_dbm"][mode], table4["iip3_dbm"][mode], lna, baseband, gain_db),
        )),
        ("downconverter gain", lambda mode: (
            downconverter_gain_for_nf_db(receiver["nf_db"][mode], table4["nf_db"][mode], lna, baseband),
            downconverter_gain_for_iip3_db(receiver["iip3_dbm"][mode], table4["iip3_dbm"][mode], lna, baseband),
        )),
    ]
    for name, fit in fits:
        gains = {"nf_db": {}, "iip3_dbm": {}}
        for mode in MODES:
            gains["nf_db"][mode], gains["iip3_dbm"][mode] = fit(mode)
        outcome["fitted"].append({"name": name, "gains": gains})
    for mode in MODES:
        chain = [lna, Stage(table4["nf_db"][mode], table4["iip3_dbm"][mode], gain_db), baseband]
        nf = cascade_nf_db(chain)
        iip3 = cascade_iip3_dbm(chain)
        outcome["forward"][mode] = {
            "nf_db": nf,
            "nf_margin": receiver["nf_db"][mode] - nf,
            "iip3_dbm": iip3,
            "iip3_margin": iip3 - receiver["iip3_dbm"][mode],
        }
    return outcome


# command line

def gain_text(value):
    return "none" if math.isnan(value) else f"{value:.2f}"


def print_comparison(rows):
    print("| mode | NF (dB) | Table 4 | difference | miss | IIP3 (dBm) | Table 4 | difference | miss |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    by_mode = {mode: [row for row in rows if row["mode"] == mode] for mode in MODES}
    for mode, (nf, iip3) in by_mode.items():
        cells = [mode]
        for row in (nf, iip3):
            cells += [f"{row['result']:.2f}", f"{row['table']:.2f}", f"{row['difference']:+.2f}", "yes" if row["miss"] else "no"]
        print("| " + " | ".join(cells) + " |")


def print_readings(inputs, outcome):
    print()
    print("other readings, difference from Table 4 in dB")
    print("| reading | mode | NF (dB) | difference | IIP3 (dBm) | difference | misses |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    for reading in outcome["solved"]:
        if reading["results"] is None:
            print(f"| {reading['name']} | every mode | none | | none | | |")
            continue
        misses = sum(row["miss"] for row in reading["rows"])
        for mode in MODES:
            nf, iip3 = [row for row in reading["rows"] if row["mode"] == mode]
            print(
                f"| {reading['name']} | {mode} | {nf['result']:.2f} | {nf['difference']:+.2f} "
                f"| {iip3['result']:.2f} | {iip3['difference']:+.2f} | {misses} of {len(reading['rows'])} |"
            )
    for reading in outcome["solved"]:
        print(f"{reading['name']}: {reading['text']}")
    print()
    print("gain that reproduces Table 4 with every other input kept, in dB")
    print("| gain | mode | from NF | from IIP3 |")
    print("| --- | --- | --- | --- |")
    for reading in outcome["fitted"]:
        gains = reading["gains"]
        for mode in MODES:
            print(f"| {reading['name']} | {mode} | {gain_text(gains['nf_db'][mode])} | {gain_text(gains['iip3_dbm'][mode])} |")
    for reading in outcome["fitted"]:
        gains = reading["gains"]
        nf = [gains["nf_db"][mode] for mode in MODES]
        iip3 = [gains["iip3_dbm"][mode] for mode in MODES]
        if any(math.isnan(value) for value in nf + iip3):
            print(f"{reading['name']}: no gain reproduces every Table 4 figure")
            continue
        print(
            f"{reading['name']}: spread {spread(nf):.2f} dB from NF and {spread(iip3):.2f} dB from IIP3, "
            f"{spread(nf + iip3):.2f} dB over all six"
        )
    print()
    print("Table 4 downconverter in the forward cascade, against the receiver requirement")
    print("| mode | NF (dB) | requirement | margin | IIP3 (dBm) | requirement | margin |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    for mode, forward in outcome["forward"].items():
        print(
            f"| {mode} | {forward['nf_db']:.2f} | {inputs['receiver']['nf_db'][mode]:.2f} | {forward['nf_margin']:+.2f} "
            f"| {forward['iip3_dbm']:.2f} | {inputs['receiver']['iip3_dbm'][mode]:.2f} | {forward['iip3_margin']:+.2f} |"
        )


def main(argv=None):
    parser = argparse.ArgumentParser(description="downconverter NF and IIP3 from the receiver cascade, against Table 4")
    parser.add_argument("--input", default=str(DEFAULT))
    parser.add_argument("--readings", action="store_true", help="also print the other readings of the assumptions")
    arguments = parser.parse_args(argv)
    try:
        inputs = load(arguments.input)
        rows = compare(requirements(inputs), inputs["table4"], inputs["tolerance"])
        outcome = readings(inputs) if arguments.readings else None
    except CascadeError as error:
        print(f"cascade ERROR {error}", file=sys.stderr)
        return 2
    tolerance = inputs["tolerance"]
    print(
        f"LNA, downconverter at {inputs['downconverter']['gain_db']:g} dB and baseband, "
        f"with a tolerance of {tolerance['nf_db']:g} dB on NF and {tolerance['iip3_db']:g} dB on IIP3"
    )
    print_comparison(rows)
    misses = [row for row in rows if row["miss"]]
    for row in misses:
        print(
            f"miss: {row['mode']} {row['quantity']} {row['result']:.2f} {row['unit']} against Table 4 "
            f"{row['table']:.2f} {row['unit']}, difference {row['difference']:+.2f} dB"
        )
    worst = largest(rows)
    print(f"largest difference: {worst['mode']} {worst['quantity']} {worst['difference']:+.2f} dB")
    results = {key: {row["mode"]: row["result"] for row in rows if row["quantity"] == label} for key, label, _ in QUANTITIES}
    ranges = [
        f"{label} {spread(results[key].values()):.2f} dB (Table 4 {spread(inputs['table4'][key].values()):.2f} dB)"
        for key, label, _ in QUANTITIES
    ]
    print(f"range over the modes: {', '.join(ranges)}")
    print(f"{len(misses)} misses of {len(rows)} comparisons")
    if outcome:
        print_readings(inputs, outcome)
    return 0


if __name__ == "__main__":
    sys.exit(main())
