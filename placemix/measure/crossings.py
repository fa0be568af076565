import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from placemix.sizing import sweeps

PLAN = Path("benches/crossings.toml")
LIMITS = Path("signoff/micromixer.limits.toml")
KEYS = ("name", "mos", "hbt", "res", "cap", "temp", "vdd")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class CrossingError(ValueError):
    pass


def read_toml(path, what):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read the {what} {path}: {error}") from error


def load_plan(path=PLAN):
    plan = read_toml(path, "crossing plan")
    for key in ("bench", "schematic", "modes", "crossing"):
        if key not in plan:
            raise CrossingError(f"the crossing plan {path} lacks {key}")
    for crossing in plan["crossing"]:
        missing = [key for key in KEYS if key not in crossing]
        if missing:
            raise CrossingError(f"crossing {crossing.get('name', '?')} lacks {' '.join(missing)}")
    return plan


def bench_rows(limits_path, bench):
    rows = [row for row in read_toml(limits_path, "limits file").get("spec", [])
            if row.get("figure", "").startswith(f"{bench}.") and not row.get("stretch")]
    if not rows:
        raise CrossingError(f"no binding row of {limits_path} reads the {bench} bench")
    return rows


def figures(log):
    found = {}
    for name, text in FIGURE.findall(log):
        try:
            found[name] = float(text)
        except ValueError:
            raise CrossingError(f"figure {name} = {text} is not a number") from None
    return found


def deck(bench_text, schematic_text, crossing, mode, seed=0):
    # a seed draws one mismatch sample from the kit's mismatch sections
    title, body = bench_text.split("\n", 1)
    end = "_mismatch" if seed else ""
    return "\n".join([
        title,
        sweeps.model_lines(hbt=crossing["hbt"] + end, res=crossing["res"] + end, cap=crossing["cap"] + end,
                           mos=crossing["mos"] + end),
        *([f".option seed={seed}"] if seed else []),
        f".temp {crossing['temp']}",
        f".param vdd={crossing['vdd']} mode={mode}",
        schematic_text,
        body,
    ])


def post_output(module, folder):
    # a bench that writes files is read by its own measure module
    try:
        result = subprocess.run([sys.executable, "-m", module, "--dir", str(folder)],
                                capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CrossingError(f"{module} did not run in {folder}: {error}") from error
    if result.returncode != 0:
        raise CrossingError(f"{module} failed in {folder}: {result.stderr.strip()}")
    return result.stdout


def judge(results, rows):
    misses, worst = [], {}
    for row in rows:
        figure = row["figure"].split(".", 1)[1]
        for result in results:
            if figure not in result["figures"]:
                raise CrossingError(f"{result['crossing']} mode {result['mode']} printed no {figure}")
            value = result["figures"][figure]
            for bound, sense in (("max", 1), ("min", -1)):
                if bound not in row:
                    continue
                if sense * value > sense * row[bound]:
                    misses.append(f"{row['name']}: {figure} = {value:.4g} at {result['crossing']} "
                                  f"mode {result['mode']}, {bound} {row[bound]}")
                key = (row["name"], bound)
                if key not in worst or sense * value > sense * worst[key][0]:
                    worst[key] = (value, result["crossing"], result["mode"])
    return misses, worst


def run(plan, limits_path, folder, jobs=1):
    bench_path, schematic_path = Path(plan["bench"]), Path(plan["schematic"])
    try:
        bench_text, schematic_text = bench_path.read_text(), schematic_path.read_text()
    except OSError as error:
        raise CrossingError(f"cannot read {error.filename}") from error
    rows = bench_rows(limits_path, bench_path.stem)

    def one(job):
        crossing, mode = job
        where = Path(folder) / f"{crossing['name']}_mode_{mode}"
        log = sweeps.simulate(deck(bench_text, schematic_text, crossing, mode), where)
        if "post" in plan:
            log += "\n" + post_output(plan["post"], where)
        return {"crossing": crossing["name"], "mode": mode, "figures": figures(log)}

    work = [(crossing, mode) for crossing in plan["crossing"] for mode in plan["modes"]]
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        results = list(pool.map(one, work))
    return results, judge(results, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a bench at the crossings, outside CI")
    parser.add_argument("--plan", type=Path, default=PLAN)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--work", type=Path, default=Path("build/crossings"))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--bench", help="another bench deck in place of the plan's")
    parser.add_argument("--post", help="measure module run on each run folder, as python -m MODULE --dir FOLDER")
    arguments = parser.parse_args(argv)
    try:
        plan = load_plan(arguments.plan)
        if arguments.bench:
            plan["bench"] = arguments.bench
        if arguments.post:
            plan["post"] = arguments.post
        results, (misses, worst) = run(plan, arguments.limits, arguments.work, arguments.jobs)
    except (CrossingError, sweeps.SweepError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    for result in results:
        shown = " ".join(f"{name}={value:.4g}" for name, value in sorted(result["figures"].items()))
        print(f"{result['crossing']} mode {result['mode']}: {shown}")
    for (name, bound), (value, crossing, mode) in sorted(worst.items()):
        print(f"worst {name} ({bound}): {value:.4g} at {crossing} mode {mode}")
    for miss in misses:
        print(f"miss {miss}")
    print(f"crossings: {len(results)} runs, {len(misses)} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
