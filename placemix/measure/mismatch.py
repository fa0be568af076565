import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from placemix.measure import finite, read_text

LIMITS = Path("signoff/micromixer.limits.toml")
CHECKS = ["idd_demanding:idd_ma"]
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(?P<corner>\w+)(?P<params>(?: \w+=\S+)*) sample (?P<sample>[1-9]\d*)$")
SIGMAS = 3


class MismatchError(ValueError):
    pass


class Values:
    def __init__(self):
        self.groups = {}
        self.units = {}
        self.netlists = set()

    def add(self, group, row, sample, value, unit, where):
        known = self.units.setdefault(row, unit)
        if known != unit:
            raise MismatchError(f"{where}: row {row} is in {unit!r} here and in {known!r} before")
        samples = self.groups.setdefault(group, {}).setdefault(row, {})
        if sample in samples:
            raise MismatchError(f"{where}: row {row} has sample {sample} of {label(group)} twice")
        samples[sample] = value

    def rows(self):
        return list(self.units)

    def check_complete(self):
        if not self.groups:
            raise MismatchError("the values hold no sample")
        for group, table in self.groups.items():
            samples = set().union(*(set(values) for values in table.values()))
            for row in self.rows():
                missing = sorted(samples - set(table.get(row, {})))
                if missing:
                    raise MismatchError(f"{label(group)}: row {row} lacks sample "
                                        f"{', '.join(str(sample) for sample in missing)}")
            if len(samples) < 2:
                raise MismatchError(f"{label(group)}: one sample gives no spread")


def parameter(text, where):
    name, value = text.split("=", 1)
    return name, number(value, where)


def number(text, where):
    return finite(text, where, MismatchError)


def label(group):
    corner, params = group
    return " ".join([corner] + [f"{name} {value:g}" for name, value in params])


def read(paths):
    values = Values()
    for path in paths:
        path = Path(path)
        text = read_text(path, MismatchError)

        lines = list(csv.reader(text.splitlines()))
        if not lines or lines[0] != HEADER:
            raise MismatchError(f"{path} does not begin with the header {','.join(HEADER)}")
        if len(lines) == 1:
            raise MismatchError(f"{path} holds no values")
        for index, fields in enumerate(lines[1:], 2):
            where = f"{path} line {index}"
            if len(fields) != len(HEADER):
                raise MismatchError(f"{where}: expected {len(HEADER)} fields, got {','.join(fields)!r}")
            row, place, text_value, unit, netlist = fields
            match = WHERE.match(place)
            if not row or not match:
                raise MismatchError(f"{where}: expected a row and 'CORNER [NAME=VALUE ...] sample N', "
                                    f"got {row!r} and {place!r}")
            params = tuple(parameter(item, where) for item in match["params"].split())
            group = (match["corner"], params)
            values.add(group, row, int(match["sample"]), number(text_value, where), unit, where)
            values.netlists.add(netlist)
    if len(values.netlists) > 1:
        raise MismatchError(f"the values mix the netlists {', '.join(sorted(values.netlists))}")
    values.check_complete()
    return values


def statistics(samples):
    numbers = np.array([samples[sample] for sample in sorted(samples)])
    mean = float(numbers.mean())
    sigma = float(numbers.std(ddof=1))
    return {"count": len(numbers), "mean": mean, "sigma": sigma,
            "min": float(numbers.min()), "max": float(numbers.max())}


def table(values):
    return {group: {row: statistics(samples) for row, samples in rows.items()}
            for group, rows in values.groups.items()}


def limit_row(path, name):
    text = read_text(Path(path), MismatchError)
    try:
        limits = tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise MismatchError(f"cannot read the limits file {path}: {problem}") from None
    rows = [row for row in limits.get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise MismatchError(f"{path} holds {len(rows)} rows named {name}")
    row = rows[0]
    if "min" not in row and "max" not in row:
        raise MismatchError(f"row {name} of {path} has no limit")
    return row


def at_modes(row):
    modes = row.get("at", {}).get("mode")
    if modes is None:
        return None
    return {float(mode) for mode in (modes if isinstance(modes, list) else [modes])}


def judge(values, row, figure):
    """Lines of the limit check of one figure, and whether every group meets the row."""
    if figure not in values.units:
        raise MismatchError(f"the values hold no figure {figure}")
    modes = at_modes(row)
    groups = [group for group in values.groups
              if modes is None or dict(group[1]).get("mode") in modes]
    if not groups:
        raise MismatchError(f"no group of the values is in a mode of row {row['name']}")

    unit = values.units[figure]
    lines, met = [], True
    for group in groups:
        samples = values.groups[group][figure]
        figures = statistics(samples)
        for side, sign in (("max", 1), ("min", -1)):
            if side not in row:
                continue
            limit = row[side]
            projected = figures["mean"] + sign * SIGMAS * figures["sigma"]
            # the first sample of the worst value is reported
            worst = max(sorted(samples), key=lambda sample: sign * samples[sample])
            for what, value in ((f"mean {'+' if sign > 0 else '-'} {SIGMAS} sigma", projected),
                                (f"worst (sample {worst})", samples[worst])):
                holds = sign * (limit - value) >= 0
                met = met and holds
                lines.append(f"{row['name']} {label(group)}: {figure} {what} {value:.4g} {unit} "
                             f"against {side} {limit:g} {unit}: {'holds' if holds else 'MISSED'}")
    return lines, met


def plain(values, summary):
    lines = []
    for group, rows in summary.items():
        count = next(iter(rows.values()))["count"]
        lines.append(f"{label(group)}, {count} samples, {', '.join(sorted(values.netlists))}")
        lines.append(f"{'figure':<14}{'unit':<6}{'mean':>12}{'sigma':>12}{'sigma %':>9}{'min':>12}{'max':>12}")
        for row in values.rows():
            figures = rows[row]
            share = 100 * figures["sigma"] / abs(figures["mean"]) if figures["mean"] else math.nan
            lines.append(f"{row:<14}{values.units[row]:<6}{figures['mean']:>12.5g}{figures['sigma']:>12.4g}"
                         f"{share:>9.3g}{figures['min']:>12.5g}{figures['max']:>12.5g}")
        lines.append("")
    return lines


def rst(values, summary):
    lines = []
    for group, rows in summary.items():
        count = next(iter(rows.values()))["count"]
        lines += [f"{label(group)}, {count} samples:", "", ".. list-table::", "   :header-rows: 1", ""]
        lines += [f"   {'*' if index == 0 else ' '} - {heading}"
                  for index, heading in enumerate(["figure", "unit", "mean", "sigma", "min", "max"])]
        for row in values.rows():
            figures = rows[row]
            cells = [row, values.units[row] or "1", f"{figures['mean']:.5g}", f"{figures['sigma']:.3g}",
                     f"{figures['min']:.5g}", f"{figures['max']:.5g}"]
            lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(cells)]
        lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="mean, sigma and range of each figure over the mismatch samples of signoff's values.csv")
    parser.add_argument("values", nargs="+", type=Path, help="values.csv of signoff sim --samples N")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file that holds the checked rows")
    parser.add_argument("--check", action="append", metavar="ROW:FIGURE",
                        help=f"hold a figure to a row's limits, mean {SIGMAS} sigma out and worst sample "
                             f"(default {' '.join(CHECKS)})")
    parser.add_argument("--rst", action="store_true", help="print the tables as reST list-tables")
    arguments = parser.parse_args(argv)

    try:
        values = read(arguments.values)
        summary = table(values)
        checks = []
        for check in arguments.check or CHECKS:
            name, separator, figure = check.partition(":")
            if not separator or not name or not figure:
                raise MismatchError(f"--check {check!r} is not ROW:FIGURE")
            checks.append(judge(values, limit_row(arguments.limits, name), figure))
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2

    print("\n".join((rst if arguments.rst else plain)(values, summary)))
    for lines, _ in checks:
        print("\n".join(lines))
    return 0 if all(met for _, met in checks) else 1


if __name__ == "__main__":
    sys.exit(main())
