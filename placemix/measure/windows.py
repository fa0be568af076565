import argparse
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from placemix.measure import crossings, ripple, twotone
from placemix.measure.fft import FftError, read_table
from placemix.sizing import sweeps

LIMITS = Path("signoff/micromixer.limits.toml")
CROSSINGS = Path("benches/crossings.toml")
SCHEMATIC = Path("build/netlist/micromixer.spice")
TRAN = re.compile(r"^tran\s+\S+\s+\S+\s+\S+\s+\S+\s*$", re.MULTILINE)
UNITS = {"p": 1e-12, "n": 1e-9, "u": 1e-6}

POSTS = {
    "twotone": (twotone.FILE, twotone.COLUMNS, lambda table: twotone.figures(table)[0]),
    "ripple": (ripple.FILE, ripple.COLUMNS, lambda table: {"psrr_db": ripple.rejection(table)[0]}),
}


def seconds(text):
    match = re.fullmatch(r"([0-9.]+)([pnu])", text)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time such as 20p or 40n")
    return float(match[1]) * UNITS[match[2]]


def corners(path=LIMITS, plan=CROSSINGS):
    """The specification's corners and the crossings, each in the form of a crossing."""
    found = {corner["name"]: {"hbt": corner.get("hbt", "typ"), "res": corner.get("res", "typ"),
                              "cap": corner.get("cap", "typ"), "mos": corner["process"],
                              "temp": corner["temp"], "vdd": corner["vdd"]}
             for corner in tomllib.loads(Path(path).read_text())["corner"]}
    for crossing in tomllib.loads(Path(plan).read_text())["crossing"]:
        found[crossing["name"]] = crossing
    return found


def deck(bench_text, schematic_text, corner, mode, seed=0, tran=None):
    title, body = bench_text.split("\n", 1)
    if tran is not None:
        if len(TRAN.findall(body)) != 1:
            raise FftError("the bench holds no single tran line with four fields")
        step, stop, start = tran
        body = TRAN.sub(f"tran {step:.6g} {stop:.6g} {start:.6g} {step:.6g}", body)
    return crossings.deck("\n".join([title, body]), schematic_text, corner, mode, seed)


def study(bench, corner, mode, seed, step, stop, starts, folder):
    name, columns, measure = POSTS[bench]
    text = deck(Path(f"benches/{bench}.sp").read_text(), SCHEMATIC.read_text(), corner, mode, seed,
                (step, stop, min(starts)))
    began = time.monotonic()
    sweeps.simulate(text, folder)
    took = time.monotonic() - began
    table = read_table(Path(folder) / name, columns)
    rows = []
    for start in starts:
        keep = table["time"] >= start - step / 2
        try:
            rows.append((start, measure({key: values[keep] for key, values in table.items()})))
        except FftError as error:
            rows.append((start, str(error)))
    return took, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="a bench's figures against its time step and window start")
    parser.add_argument("bench", choices=sorted(POSTS))
    parser.add_argument("--corner", default="tt", help="a corner of the specification or a crossing")
    parser.add_argument("--mode", type=int, default=3)
    parser.add_argument("--seed", type=int, default=0, help="mismatch sample, 0 for none")
    parser.add_argument("--steps", type=seconds, nargs="+", required=True)
    parser.add_argument("--stop", type=seconds, required=True)
    parser.add_argument("--starts", type=seconds, nargs="+", required=True)
    parser.add_argument("--work", type=Path, default=Path("build/windows"))
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    corner = corners()[arguments.corner]

    def one(step):
        folder = arguments.work / f"{arguments.bench}_{arguments.corner}_{arguments.mode}_{arguments.seed}_{step:.0e}"
        return step, study(arguments.bench, corner, arguments.mode, arguments.seed, step, arguments.stop,
                           arguments.starts, folder)

    try:
        with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
            results = list(pool.map(one, arguments.steps))
    except (FftError, sweeps.SweepError, OSError) as error:
        print(f"windows: {error}", file=sys.stderr)
        return 2

    for step, (took, rows) in results:
        for start, figures in rows:
            shown = (figures if isinstance(figures, str)
                     else " ".join(f"{key}={value:.4f}" for key, value in figures.items()))
            print(f"{arguments.bench} {arguments.corner} mode {arguments.mode} seed {arguments.seed} "
                  f"step {step * 1e12:.0f} ps start {start * 1e9:.0f} ns: {shown}")
        print(f"{arguments.bench} step {step * 1e12:.0f} ps to {arguments.stop * 1e9:.0f} ns: {took:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
