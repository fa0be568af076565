import argparse
from pathlib import Path

from placemix import cells
from placemix.primitives import cmim_array, mirror, rppd_pair
from placemix.sizing import sweeps

REFERENCE = {"npn": 100e-6, "nmos": 20e-6, "pmos": 20e-6}
PROBE_V = 0.1
FREQUENCY = 1e6


def measure(folder, text, body, control):
    lines = ["primitive value", sweeps.model_lines(), text, *body,
             ".control", *control, ".endc", ".end", ""]
    return sweeps.run("\n".join(lines), folder, ["values.dat"])["values.dat"][0]


def mirror_ratio(name, folder):
    """Output over input current at tt, 27 C, with OUT held at the voltage of IN."""
    params = cells.MIRROR[name]
    device = params["device"]
    current = REFERENCE[device]
    if device == "pmos":
        body = ["VCC VCC 0 3.3", f"IIN IN 0 {current}", "EOUT OUT 0 IN 0 1", f"XDUT IN OUT VCC 0 {name}"]
    else:
        body = ["VCC VCC 0 3.3", f"IIN VCC IN {current}", "EOUT OUT 0 IN 0 1", f"XDUT IN OUT 0 {name}"]
    values = measure(folder, mirror.schematic(name, **params), body, ["op", "echo $&i(EOUT) > values.dat"])
    return abs(values[0]) / current


def pair_resistance(name, folder):
    """Resistance of A and of B in ohm at tt, 27 C, each with PROBE_V across it."""
    body = [f"VA A1 0 {PROBE_V}", f"VB B1 0 {PROBE_V}", f"XDUT A1 0 B1 0 0 {name}"]
    text = rppd_pair.schematic(name, **cells.RPPD_PAIR[name])
    values = measure(folder, text, body, ["op", "echo $&i(VA) $&i(VB) > values.dat"])
    return PROBE_V / -values[0], PROBE_V / -values[1]


def array_capacitance(name, folder):
    """Capacitance of the first capacitor of the array in F at tt, from an .ac run."""
    params = cells.CMIM_ARRAY[name]
    text = cmim_array.schematic(name, **params)
    ports = text.split(".subckt", 1)[1].split("\n", 1)[0].split()[1:]
    nodes = " ".join(["PLUS"] + ["0"] * (len(ports) - 1))
    body = ["V1 PLUS 0 dc 0 ac 1", f"XDUT {nodes} {name}"]
    control = [f"ac lin 1 {FREQUENCY} {FREQUENCY}", f"let c = abs(i(V1)) / (2 * pi * {FREQUENCY})",
               "echo $&c > values.dat"]
    return measure(folder, text, body, control)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="schematic values of the primitive cells at tt")
    parser.add_argument("--folder", type=Path, default=None)
    arguments = parser.parse_args(argv)
    folder = arguments.folder or Path(sweeps.scratch())
    print("| cell | figure | value |")
    print("| --- | --- | --- |")
    for name in sorted(cells.MIRROR):
        print(f"| {name} | current ratio | {mirror_ratio(name, folder / name):.4f} |")
    for name in sorted(cells.RPPD_PAIR):
        first, second = pair_resistance(name, folder / name)
        print(f"| {name} | A, B ohm | {first:.2f}, {second:.2f} |")
    for name in sorted(cells.CMIM_ARRAY):
        print(f"| {name} | capacitance fF | {array_capacitance(name, folder / name) * 1e15:.2f} |")


if __name__ == "__main__":
    main()
