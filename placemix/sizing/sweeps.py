import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from placemix.pdk import pdk_root

HBT = "npn13G2"
EMITTER = {"le": 0.9e-6, "we": 0.07e-6}
VCE = 0.75
FT_FREQUENCY = 20e9


class SweepError(RuntimeError):
    pass


def model_lines(hbt="typ", res="typ", cap="typ", mos="tt"):
    return "\n".join([
        f".lib cornerHBT.lib hbt_{hbt}",
        f".lib cornerRES.lib res_{res}",
        f".lib cornerCAP.lib cap_{cap}",
        f".lib cornerMOShv.lib mos_{mos}",
    ])


def simulate(deck, folder, timeout=300):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice 45 starts two threads for the kit's osdi devices unless told otherwise
    init = (pdk_root() / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    # klu, as on extracted netlists it runs three times as fast as sparse with the same figures
    title, _, body = deck.partition("\n")
    (folder / "run.sp").write_text(f"{title}\n.options klu\n{body}")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.out"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SweepError(f"ngspice did not run in {folder}: {error}") from error
    log = (folder / "run.out").read_text() if (folder / "run.out").exists() else ""
    if result.returncode != 0 or "error" in (result.stderr + log).lower():
        raise SweepError(f"ngspice failed in {folder}:\n{result.stderr}{log[-2000:]}")
    return log


def run(deck, folder, outputs):
    folder = Path(folder)
    simulate(deck, folder)
    tables = {}
    for name in outputs:
        path = folder / name
        if not path.exists():
            raise SweepError(f"ngspice wrote no {name} in {folder}")
        data = np.loadtxt(path, ndmin=2)
        if data.size == 0 or not np.all(np.isfinite(data)):
            raise SweepError(f"{name} in {folder} is empty or not finite")
        tables[name] = data
    return tables


def device_line(nx=1):
    return (f"XQ c b 0 0 {HBT} Nx={nx} le={EMITTER['le']:.3g} we={EMITTER['we']:.3g}")


def base_sweep(title, hbt, temp, sweep, writes, folder, output):
    deck = "\n".join([
        f"{HBT} {title}",
        model_lines(hbt=hbt),
        f".temp {temp}",
        f"VC c 0 {VCE}",
        "VB b 0 0.8",
        device_line(),
        ".control",
        f"dc VB {sweep}",
        *writes,
        ".endc",
        ".end",
        ""])
    return run(deck, folder, [output])[output]


def vbe_curve(hbt, temp, folder):
    data = base_sweep("base-emitter sweep", hbt, temp, "0.55 1.15 0.001",
                      ["wrdata vbe.dat -i(VC)"], folder, "vbe.dat")
    return data[:, 0], data[:, 1]


def gain_curve(hbt, temp, folder):
    data = base_sweep("current gain sweep", hbt, temp, "0.6 1.05 0.005",
                      ["let collector = -i(VC)", "let base = -i(VB)", "wrdata gain.dat collector base"],
                      folder, "gain.dat")
    return data[:, 1], data[:, 3]


def ft_curve(folder, hbt="typ", temp=27, points=None):
    points = points if points is not None else np.arange(0.80, 1.001, 0.005)
    lines = [
        f"{HBT} transit frequency sweep",
        model_lines(hbt=hbt),
        f".temp {temp}",
        f"VC c 0 {VCE}",
        "VB b 0 dc 0.8 ac 1",
        device_line(),
        ".control",
        "echo > ft.dat",
        "echo > ic.dat",
    ]
    for vbe in points:
        lines += [
            f"alter VB dc = {vbe:.4f}",
            f"ac lin 1 {FT_FREQUENCY:.4g} {FT_FREQUENCY:.4g}",
            f"let ft = mag(i(VC)/i(VB)) * {FT_FREQUENCY:.4g}",
            'echo "$&ft" >> ft.dat',
            "op",
            "let ic = -i(VC)",
            'echo "$&ic" >> ic.dat',
        ]
    lines += [".endc", ".end", ""]
    tables = run("\n".join(lines), folder, ["ic.dat", "ft.dat"])
    collector, ft = tables["ic.dat"][:, 0], tables["ft.dat"][:, 0]
    if len(collector) != len(points) or len(ft) != len(points):
        raise SweepError("transit frequency sweep lost points")
    return collector, ft


def peak_ft(folder):
    collector, ft = ft_curve(folder)
    best = int(np.argmax(ft))
    if best in (0, len(ft) - 1):
        raise SweepError("transit frequency peak lies at the edge of the sweep")
    area_um2 = EMITTER["le"] * EMITTER["we"] * 1e12
    return {"ic_a": float(collector[best]), "ft_hz": float(ft[best]),
            "density_ma_um2": float(collector[best] * 1e3 / area_um2)}


def rppd_resistance(width, length, res, temp, folder):
    deck = "\n".join([
        "rppd resistance",
        model_lines(res=res),
        f".temp {temp}",
        "V1 a 0 0.1",
        f"XR a 0 0 rppd w={width:.4g} l={length:.4g} b=0",
        ".control",
        "op",
        "echo $&i(V1) > r.dat",
        ".endc",
        ".end",
        ""])
    current = run(deck, folder, ["r.dat"])["r.dat"][0, 0]
    return 0.1 / -current


def scratch():
    return tempfile.mkdtemp(prefix="placemix-sweep-")
