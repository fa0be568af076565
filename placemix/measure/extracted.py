import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from placemix.measure import crossings, startup, windows
from placemix.measure.fft import FftError, read_table
from placemix.sizing import sweeps

SCHEMATIC = Path("build/netlist/micromixer.spice")
EXTRACTED = Path("build/extracted")
LO_FIGURES = ("lo_quad_vpk", "lo_buffer_vpk")
PRINTED = ("op", "dac_op", "dac_unit")
UNIT_PROBE = "@n.xdut.xdac.xpa1.nsg13_hv_pmos"
TIMEOUT = 3600
RUNS = [("twotone", "tt", mode) for mode in (1, 2, 3)] + [("ripple", "tt", mode) for mode in (1, 2, 3)] \
    + [("lo_drive", "tt", mode) for mode in (1, 2, 3)] + [("twotone", "slow_cold", 3), ("twotone", "fast_hot", 3)]


class ExtractedError(ValueError):
    pass


def subcircuit(text, name):
    """Span of the .subckt NAME ... .ends block in text, and its port list."""
    pattern = re.compile(rf"^\.subckt\s+{name}\b(.*?)$.*?^\.ends\b[^\n]*\n?", re.MULTILINE | re.DOTALL | re.IGNORECASE)
    found = list(pattern.finditer(text))
    if len(found) != 1:
        raise ExtractedError(f"{len(found)} definitions of {name}, not one")
    return found[0].span(), found[0][1].split()


def without_capacitance(text, net):
    """The netlist with every capacitor on net, or on a node of it, left out."""
    node = re.compile(rf"^{re.escape(net)}(__\w+|\.\w+|$)", re.IGNORECASE)
    kept, dropped = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "cC" and any(node.match(field) for field in fields[1:3]):
            dropped += 1
            continue
        kept.append(line)
    if not dropped:
        raise ExtractedError(f"no capacitor on net {net}")
    return "\n".join(kept) + "\n", dropped


def substitute(block, cells, folder=EXTRACTED, bare=()):
    """The block netlist with each cell's schematic replaced by its extracted netlist.

    bare lists (cell, net, ...) groups whose capacitors are left out.
    """
    for cell in cells:
        path = Path(folder) / f"{cell}.spice"
        try:
            extracted = path.read_text()
        except OSError as error:
            raise ExtractedError(f"cannot read {path}: {error.strerror}") from None
        (start, end), ports = subcircuit(block, cell)
        _, extracted_ports = subcircuit(extracted, cell)
        if [port.upper() for port in ports] != [port.upper() for port in extracted_ports]:
            raise ExtractedError(f"{cell}: extracted ports {' '.join(extracted_ports)} differ from {' '.join(ports)}")
        for group in bare:
            if group[0] == cell:
                for net in group[1:]:
                    extracted, _ = without_capacitance(extracted, net)
        block = block[:start] + extracted.rstrip("\n") + "\n" + block[end:]
    return block


def unit_device(text):
    """Name of one extracted PMOS unit of branch A (drain GN, gate PG, source VCC) in the bias DAC."""
    (start, end), ports = subcircuit(text, "bias_dac")
    for line in text[start:end].splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5] == "sg13_hv_pmos" and \
                [field.split("__")[0].upper() for field in fields[1:4]] == ["GN", "PG", "VCC"]:
            return fields[0].lower()
    raise ExtractedError("the extracted bias_dac holds no PMOS unit from VCC to GN on PG")


def measure(bench, folder, log):
    if bench in PRINTED:
        return crossings.figures(log)
    if bench == "startup":
        times, current, op_current = startup.read(folder)
        value, settled = startup.settle_ns(times, current, op_current, startup.RAMP_END)
        return {"settle_ns": value, "settled": float(settled)}
    if bench == "lo_drive":
        found = crossings.figures(log)
        missing = [name for name in LO_FIGURES if name not in found]
        if missing:
            raise ExtractedError(f"lo_drive printed no {' '.join(missing)}")
        return {name: found[name] for name in LO_FIGURES}
    name, columns, figures = windows.POSTS[bench]
    return figures(read_table(Path(folder) / name, columns))


def run(job, netlists, work):
    bench, corner, mode, view = job
    folder = Path(work) / f"{view}_{bench}_{corner}_{mode}"
    text = Path(f"benches/{bench}.sp").read_text()
    if view == "extracted" and UNIT_PROBE in text:
        text = text.replace(UNIT_PROBE, f"@n.xdut.xdac.{unit_device(netlists[view])}.nsg13_hv_pmos")
    deck = windows.deck(text, netlists[view], windows.corners()[corner], mode)
    began = time.monotonic()
    log = sweeps.simulate(deck, folder, timeout=TIMEOUT)
    return measure(bench, folder, log), time.monotonic() - began


def main(argv=None):
    parser = argparse.ArgumentParser(description="the block's benches with extracted cells in place of schematics")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--without", nargs="+", action="append", default=[], metavar="CELL NET",
                        help="leave out every capacitor of these nets of one extracted cell (repeatable)")
    parser.add_argument("--runs", nargs="+", help="bench:corner:mode, the default list when not given")
    parser.add_argument("--schematic", action="store_true", help="run the schematic too")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="folder of the extracted netlists")
    parser.add_argument("--work", type=Path, default=Path("build/extracted_block"))
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)

    try:
        runs = RUNS
        if arguments.runs:
            runs = [(bench, corner, int(mode)) for bench, corner, mode in (run.split(":") for run in arguments.runs)]
        if any(len(group) < 2 for group in arguments.without):
            raise ExtractedError("--without takes a cell and at least one net")
        unknown = sorted({group[0] for group in arguments.without} - set(arguments.cells))
        if unknown:
            raise ExtractedError(f"--without names cells not substituted: {' '.join(unknown)}")
        block = SCHEMATIC.read_text()
        netlists = {"extracted": substitute(block, arguments.cells, arguments.extracted, arguments.without)}
        views = ["extracted"]
        if arguments.schematic:
            netlists["schematic"] = block
            views.insert(0, "schematic")
        jobs = [(bench, corner, mode, view) for bench, corner, mode in runs for view in views]
        with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
            results = list(pool.map(lambda job: run(job, netlists, arguments.work), jobs))
    except (ExtractedError, FftError, startup.MeasureError, crossings.CrossingError, sweeps.SweepError, KeyError,
            ValueError, OSError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 2

    for (bench, corner, mode, view), (figures, took) in zip(jobs, results):
        shown = " ".join(f"{key}={value:.4f}" for key, value in figures.items())
        print(f"{bench} {corner} mode {mode} {view}: {shown} ({took:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
