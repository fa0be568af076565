import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from placemix.measure import extracted, finite, read_rows, read_text, twotone, windows
from placemix.measure.fft import FftError, read_table, window
from placemix.sizing import sweeps

SCHEMATIC = Path("build/netlist/micromixer.spice")
BENCH = Path("benches/twotone.sp")
OP_FILE = "floors_op.dat"
VCE_LIMIT = 1.5
DROP_DB = 0.5
FIGURES = ("gain_db", "iip3_dbm")
DAC_LINE = re.compile(r"^XDAC VCC VSS EN1 EN2 IBIAS VBQ TAIL VLB bias_dac[ \t]*$", re.MULTILINE)
LINEARIZE = re.compile(r"^linearize .*$", re.MULTILINE)
WRDATA = re.compile(rf"^wrdata {re.escape(twotone.FILE)} .*$", re.MULTILINE)

EMITTER_P, EMITTER_N = "v(xdut.xcore.rfp)", "v(xdut.xcore.rfn)"
INPUT = {"vce_q1": f"{EMITTER_P} - v(xdut.xcore.e1)", "vce_q4": f"{EMITTER_N} - v(xdut.xcore.c3)"}
QUAD = {"vce_q5": f"v(ifp) - {EMITTER_P}", "vce_q6": f"v(ifn) - {EMITTER_P}",
        "vce_q7": f"v(ifp) - {EMITTER_N}", "vce_q8": f"v(ifn) - {EMITTER_N}"}
OP_NAMES = ("vbq", *INPUT, *QUAD)


class FloorError(ValueError):
    pass


def forced_schematic(text):
    """The block schematic with VBQ held by a bench source in place of the bias DAC."""
    try:
        (start, end), _ = extracted.subcircuit(text, "micromixer")
    except extracted.ExtractedError as error:
        raise FloorError(f"the schematic holds no single micromixer subcircuit: {error}") from None
    body = text[start:end]
    if len(DAC_LINE.findall(body)) != 1:
        raise FloorError("the micromixer subcircuit holds no single line "
                         "'XDAC VCC VSS EN1 EN2 IBIAS VBQ TAIL VLB bias_dac'")
    body = DAC_LINE.sub("XDAC VCC VSS EN1 EN2 IBIAS VBQ_DAC TAIL VLB bias_dac\nVFORCE VBQ VSS {vbq_set}", body)
    return text[:start] + body + text[end:]


def bench(text, vbq=None):
    """The two-tone bench with an LO-off .op ahead of the transient and the quad and input VCEs in its output.

    Without vbq the bench runs the block as it is, for the LO lift of the guard rows.
    """
    title, body = text.split("\n", 1)
    for pattern, what in ((windows.TRAN, "tran"), (LINEARIZE, "linearize"), (WRDATA, f"wrdata {twotone.FILE}")):
        if len(pattern.findall(body)) != 1:
            raise FloorError(f"the two-tone bench holds no single {what} line")

    # the op vectors take an op_ prefix so that they never meet the transient ones
    probes = {"vbq": "v(xdut.vbq)", **INPUT, **QUAD}
    operating = ["op", *[f"let op_{name} = {probe}" for name, probe in probes.items()]]
    operating += [f'echo "{name} $&op_{name}" {">" if index == 0 else ">>"} {OP_FILE}'
                  for index, name in enumerate(probes)]
    quad = [f"let {name} = {probe}" for name, probe in {**QUAD, **INPUT}.items()]
    columns = " ".join([*QUAD, *INPUT])

    body = windows.TRAN.sub(lambda match: "\n".join([*operating, match[0], *quad]), body)
    body = LINEARIZE.sub(lambda match: f"{match[0]} {columns}", body)
    body = WRDATA.sub(lambda match: f"{match[0]} {columns}", body)
    if vbq is None:
        return "\n".join([title, body])
    return "\n".join([title, f".param vbq_set={vbq:.6g}", body])


def deck(bench_text, schematic_text, corner, mode, vbq):
    return windows.deck(bench(bench_text, vbq), forced_schematic(schematic_text), corner, mode)


def read_op(path):
    values = {}
    for index, fields in read_rows(Path(path), FloorError):
        if len(fields) != 2 or fields[0] not in OP_NAMES:
            raise FloorError(f"{path} line {index}: {' '.join(fields)!r} is no known name and value")
        if fields[0] in values:
            raise FloorError(f"{path} line {index}: {fields[0]} appears twice")
        values[fields[0]] = finite(fields[1], f"{path} line {index}", FloorError)
    missing = [name for name in OP_NAMES if name not in values]
    if missing:
        raise FloorError(f"{path} lacks {' '.join(missing)}")
    return values


def quad_peak(table, length=twotone.WINDOW):
    """Least quad VCE over the two-tone window, and the device that reaches it."""
    try:
        span, _ = window(table["time"], length)
    except FftError as error:
        raise FloorError(str(error)) from None
    least = {name: float(np.min(table[name][span])) for name in QUAD}
    device = min(least, key=least.get)
    return least[device], device


def input_peak(table, length=twotone.WINDOW):
    """Largest VCE of Q1 and Q4 over the two-tone window, where the LO lifts their collectors."""
    try:
        span, _ = window(table["time"], length)
    except FftError as error:
        raise FloorError(str(error)) from None
    return max(float(np.max(table[name][span])) for name in INPUT)


def point(op, table):
    """One sweep point: the .op VCEs, the quad VCE at the LO peak and the two-tone figures."""
    quad_op = {name: op[name] for name in QUAD}
    peak, device = quad_peak(table)
    row = {
        "vbq": op["vbq"],
        "input_min": min(op[name] for name in INPUT), "input_max": max(op[name] for name in INPUT),
        "quad_min": min(quad_op.values()), "quad_max": max(quad_op.values()),
        "quad_peak": peak, "quad_peak_device": device, "input_peak": input_peak(table),
    }
    row["lift"] = row["quad_min"] - peak
    try:
        row.update(twotone.figures(table)[0])
    except FftError as error:
        row["error"] = f"two-tone figures: {error}"
    return row


def read_point(folder):
    folder = Path(folder)
    op = read_op(folder / OP_FILE)
    try:
        table = read_table(folder / twotone.FILE, (*twotone.COLUMNS, *QUAD, *INPUT))
    except FftError as error:
        raise FloorError(str(error)) from None
    return point(op, table)


def eligible(row):
    return row["input_max"] <= VCE_LIMIT and row["quad_max"] <= VCE_LIMIT


def reference(rows):
    """Best gain and IIP3 over the points whose every .op VCE is within the HBT bound."""
    kept = [row for row in rows if "error" not in row and eligible(row)]
    if not kept:
        raise FloorError(f"no sweep point keeps every .op VCE at or below {VCE_LIMIT} V")
    found = {}
    for figure in FIGURES:
        best = max(kept, key=lambda row: row[figure])
        found[figure] = (best[figure], best["vbq"])
    return found


def crossing(rows, figure, best, start, step, measure):
    """First fall of figure to DROP_DB below best, walking from index start by step."""
    threshold = best - DROP_DB
    index = start
    while 0 <= index + step < len(rows):
        above, below = rows[index], rows[index + step]
        if "error" in below:
            return {"vbq": below["vbq"], "failed": True}
        if below[figure] <= threshold:
            fraction = (above[figure] - threshold) / (above[figure] - below[figure])
            return {key: above[key] + fraction * (below[key] - above[key]) for key in ("vbq", measure)}
        index += step
    return None


def floor(rows, side):
    """Input floor (side 'input', low VBQ) or quad floor (side 'quad', high VBQ) of a sweep."""
    rows = sorted(rows, key=lambda row: row["vbq"])
    best = reference(rows)
    step, measure = {"input": (-1, "input_min"), "quad": (1, "quad_peak")}[side]
    found = {}
    for figure in FIGURES:
        value, vbq = best[figure]
        start = next(index for index, row in enumerate(rows) if row["vbq"] == vbq and row.get(figure) == value)
        hit = crossing(rows, figure, value, start, step, measure)
        if hit is not None:
            found[figure] = hit
    if not found:
        edge = "lowest" if step < 0 else "highest"
        raise FloorError(f"neither gain nor IIP3 falls {DROP_DB} dB below its reference before the {edge} "
                         f"VBQ of the sweep, so the {side} floor is undecided")
    figure = max(found, key=lambda name: step * -found[name]["vbq"])
    if found[figure].get("failed"):
        raise FloorError(f"the point at VBQ {found[figure]['vbq']:.4g} V failed before a figure fell "
                         f"{DROP_DB} dB, so the {side} floor is undecided")
    return {"figure": figure, "vce": found[figure][measure], "vbq": found[figure]["vbq"],
            "reference": best[figure][0], "reference_vbq": best[figure][1], "references": best,
            "crossings": {name: (hit["vbq"], hit[measure]) for name, hit in found.items() if "failed" not in hit}}


def vbq_points(values, span):
    points = list(values or [])
    if span:
        start, stop, step = span
        if step <= 0 or stop < start:
            raise FloorError("--vbq-range needs START <= STOP and a positive STEP")
        points += [round(start + index * step, 6) for index in range(int(round((stop - start) / step)) + 1)]
    if not points:
        raise FloorError("give --vbq or --vbq-range")
    if len(set(points)) != len(points):
        raise FloorError("a VBQ is given twice")
    return sorted(points)


COLUMNS = ("vbq", "input_min", "input_max", "quad_min", "quad_max", "quad_peak", "lift",
           "gain_db", "iip3_dbm", "s11_db", "idd_ma", "took")


def shown(row):
    kept = [name for name in COLUMNS if name in row and not ("error" in row and name == "took")]
    text = " ".join(f"{row[name]:>9.{0 if name == 'took' else 3}f}" for name in kept)
    if "error" in row:
        return f"{text}  {row['error']}"
    return text + (f"  run {row['attempts']} times" if row.get("attempts", 1) > 1 else "")


LIFT_COLUMNS = ("quad_min", "quad_peak", "lift", "input_max", "input_peak", "gain_db", "iip3_dbm", "s11_db",
                "idd_ma", "took")


def lifts(arguments):
    """Two-tone runs of the block as it is: the LO lift of the quad and the input VCE at the LO peak."""
    try:
        found = windows.corners()
        corners = {name: found[name] for name in arguments.corners}
        schematic_text = read_text(arguments.schematic, FloorError)
        bench_text = bench(read_text(BENCH, FloorError))
    except KeyError as error:
        print(f"floors: no corner {error}", file=sys.stderr)
        return 2
    except FloorError as error:
        print(f"floors: {error}", file=sys.stderr)
        return 2

    def one(job):
        name, mode = job
        folder = arguments.work / f"lift_{name}_{mode}"
        began = time.monotonic()
        try:
            sweeps.simulate(windows.deck(bench_text, schematic_text, corners[name], mode), folder,
                            timeout=arguments.timeout)
            row = read_point(folder)
        except (FloorError, sweeps.SweepError) as error:
            row = {"error": str(error).strip().splitlines()[0]}
        row["took"] = time.monotonic() - began
        return name, mode, row

    jobs = [(name, mode) for name in corners for mode in arguments.modes]
    with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
        results = list(pool.map(one, jobs))
    print(f"LO lift, schematic {arguments.schematic}")
    print(f"{'corner':>10} {'mode':>4} " + " ".join(f"{name:>10}" for name in LIFT_COLUMNS))
    code = 0
    for name, mode, row in results:
        if "error" in row:
            print(f"{name:>10} {mode:>4} {row['error']}")
            code = 1
            continue
        print(f"{name:>10} {mode:>4} " + " ".join(f"{row[column]:>10.{0 if column == 'took' else 3}f}"
                                                  for column in LIFT_COLUMNS))
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(description="two-tone figures against a forced VBQ, and the VCE floors")
    parser.add_argument("--corner", default="tt", help="a corner of the specification or a crossing")
    parser.add_argument("--mode", type=int, default=3)
    parser.add_argument("--vbq", type=float, nargs="+", help="VBQ points in V")
    parser.add_argument("--vbq-range", type=float, nargs=3, metavar=("START", "STOP", "STEP"))
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--work", type=Path, default=Path("build/floors"))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--timeout", type=float, default=900, help="limit of one run in s")
    parser.add_argument("--retries", type=int, default=2, help="new starts of a run that ngspice fails")
    parser.add_argument("--lift", action="store_true", help="run the block as it is for the LO lift instead")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow_cold", "fast_hot"], help="with --lift")
    parser.add_argument("--modes", type=int, nargs="+", default=[1, 2, 3], help="with --lift")
    arguments = parser.parse_args(argv)
    if arguments.lift:
        return lifts(arguments)

    try:
        points = vbq_points(arguments.vbq, arguments.vbq_range)
        corner = windows.corners()[arguments.corner]
        schematic_text = read_text(arguments.schematic, FloorError)
        bench_text = read_text(BENCH, FloorError)
        deck(bench_text, schematic_text, corner, arguments.mode, points[0])
    except KeyError:
        print(f"floors: no corner {arguments.corner}", file=sys.stderr)
        return 2
    except FloorError as error:
        print(f"floors: {error}", file=sys.stderr)
        return 2

    def one(vbq):
        folder = arguments.work / f"{arguments.corner}_{arguments.mode}_{vbq:.3f}"
        text = deck(bench_text, schematic_text, corner, arguments.mode, vbq)
        (folder / "floors_error.txt").unlink(missing_ok=True)

        # other jobs on a shared machine have ended runs from outside, so a failed run is started again;
        # a run that fails on its own fails every time
        for attempt in range(1, arguments.retries + 2):
            began = time.monotonic()
            try:
                sweeps.simulate(text, folder, timeout=arguments.timeout)
                row = read_point(folder)
                break
            except (FloorError, sweeps.SweepError) as error:
                (folder / "floors_error.txt").write_text(f"{error}\n")
                lines = str(error).strip().splitlines()
                row = {"vbq": vbq, "error": next((line.strip() for line in lines if "too small" in line), lines[0])}
                if isinstance(error, FloorError):
                    break

        if "input_min" in row and abs(row["vbq"] - vbq) > 1e-3:
            row = {"vbq": vbq, "error": f"VBQ reads {row['vbq']:.4f} V at .op, not the forced {vbq} V"}
        row["took"] = time.monotonic() - began
        row["attempts"] = attempt
        return row

    began = time.monotonic()
    with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
        rows = list(pool.map(one, points))
    took = time.monotonic() - began

    print(f"{arguments.corner} mode {arguments.mode}, schematic {arguments.schematic}, "
          f"{len(rows)} runs in {took:.0f} s on {max(1, arguments.jobs)} jobs")
    print(" ".join(f"{name:>9}" for name in COLUMNS))
    for row in rows:
        print(shown(row))

    code = 0
    for side, what in (("input", "Q1/Q4 .op VCE"), ("quad", "quad VCE at the LO peak")):
        try:
            found = floor(rows, side)
        except FloorError as error:
            print(f"{side} floor: {error}")
            code = 1
            continue
        print(f"{side} floor: {what} {found['vce']:.3f} V at VBQ {found['vbq']:.3f} V, set by {found['figure']}")
        for figure, (value, vbq) in found["references"].items():
            fall = found["crossings"].get(figure)
            where = (f"falls {DROP_DB} dB at VBQ {fall[0]:.3f} V ({fall[1]:.3f} V)" if fall
                     else f"does not fall {DROP_DB} dB before a failed point or the end of the sweep")
            print(f"  {figure}: reference {value:.3f} at VBQ {vbq:.3f} V, {where}")
    return code


if __name__ == "__main__":
    sys.exit(main())
