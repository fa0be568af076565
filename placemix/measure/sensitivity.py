import argparse
import copy
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from placemix import cells, netlist
from placemix.measure import extracted, windows
from placemix.measure.fft import FftError, read_table
from placemix.sizing import mixer, sweeps

CORNERS = ("tt", "slow_cold", "fast_hot")
QUAD = ("Q5", "Q6", "Q7", "Q8")


def quad_schematic(record, nx):
    # the quad draws every device in two equal halves
    if nx < 2 or nx % 2:
        raise FftError(f"quad Nx = {nx} does not split into two equal halves")
    changed = copy.deepcopy(record)
    changed["core"]["quad_nx"] = nx
    return netlist.block_netlist(changed)


def halves_schematic(record, count):
    # the first count quad devices lose their second half, so each of them is one emitter short
    if not 1 <= count <= len(QUAD):
        raise FftError(f"{count} of the {len(QUAD)} quad devices cannot lose a half")
    text = netlist.block_netlist(record)
    for device in QUAD[:count]:
        pattern = re.compile(rf"^X{device}B .*\n", re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise FftError(f"the block schematic holds no single {device}B")
        text = pattern.sub("", text)
    return text


def load_schematic(record, factor, folder):
    # only RC1, the A resistor of the load pair, is mis-sized, so the pair no longer matches
    part = record["resistors"]["load"]
    segments = cells.rppd_pair_cells(record)["rppd_pair_load"]["segments"]
    length = mixer.rppd_length(part["ohm_typ"] * factor / segments, part["w_um"], Path(folder) / "fit")
    text = netlist.block_netlist(record)
    try:
        (start, end), _ = extracted.subcircuit(text, "rppd_pair_load")
    except extracted.ExtractedError:
        raise FftError("the block schematic holds no single load pair with RC1") from None
    pattern = re.compile(r"^(XRA\d+ .* l=)[0-9.]+u", re.MULTILINE)
    body = text[start:end]
    if len(pattern.findall(body)) != segments:
        raise FftError(f"the load pair holds no {segments} segments of RC1")
    return text[:start] + pattern.sub(rf"\g<1>{length}u", body) + text[end:], length


STUDIES = {"quad_nx": {"bench": "twotone", "modes": (3,)}, "quad_halves": {"bench": "twotone", "modes": (3,)},
           "load": {"bench": "ripple", "modes": (1, 2, 3)}}


def main(argv=None):
    parser = argparse.ArgumentParser(description="a row's figure against a sizing change, at the three corners")
    parser.add_argument("study", choices=sorted(STUDIES))
    parser.add_argument("--values", type=float, nargs="+", required=True,
                        help="quad Nx, quad devices that lose a half, or the factor on RC1's resistance")
    parser.add_argument("--tran", type=windows.seconds, nargs=3, metavar=("STEP", "STOP", "START"),
                        help="replaces the bench's time step and window, for a change that settles slowly")
    parser.add_argument("--work", type=Path, default=Path("build/sensitivity"))
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    study = STUDIES[arguments.study]
    record = mixer.load_record()
    corners = windows.corners()
    name, columns, measure = windows.POSTS[study["bench"]]
    bench_text = Path(f"benches/{study['bench']}.sp").read_text()

    def schematic(value):
        folder = arguments.work / f"{arguments.study}_{value:g}"
        if arguments.study == "quad_nx":
            return quad_schematic(record, int(value)), f"Nx = {int(value)}"
        if arguments.study == "quad_halves":
            return halves_schematic(record, int(value)), f"{' '.join(QUAD[:int(value)])} one half short"
        text, length = load_schematic(record, value, folder)
        return text, f"RC1 x {value:g} (l = {length} um in each segment)"

    def one(job):
        value, corner, mode = job
        text, label = schematics[value]
        folder = arguments.work / f"{arguments.study}_{value:g}_{corner}_{mode}"
        began = time.monotonic()
        try:
            sweeps.simulate(windows.deck(bench_text, text, corners[corner], mode, tran=arguments.tran), folder)
            figures = measure(read_table(folder / name, columns))
        except (FftError, sweeps.SweepError) as error:
            lines = str(error).strip().splitlines()
            figures = next((line.strip() for line in lines if "too small" in line), lines[0])
        return label, corner, mode, figures, time.monotonic() - began

    work = [(value, corner, mode) for value in arguments.values for corner in CORNERS
            for mode in study["modes"]]
    try:
        schematics = {value: schematic(value) for value in arguments.values}
        with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
            results = list(pool.map(one, work))
    except (FftError, sweeps.SweepError, mixer.SizingError, OSError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 2

    for label, corner, mode, figures, took in results:
        shown = (figures if isinstance(figures, str)
                 else " ".join(f"{key}={value:.4f}" for key, value in figures.items()))
        print(f"{arguments.study} {label} {corner} mode {mode}: {shown} ({took:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
