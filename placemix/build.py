import argparse
from pathlib import Path

from placemix import netlist, pdk
from placemix.primitives import hbt_quad
from placemix.sizing.mixer import RECORD, load_record


def quad_netlist(record):
    return netlist.render("hbt_quad", half=record["core"]["quad_nx"] // 2)


def build_hbt_quad(out, record):
    layout = pdk.new_layout()
    cell = hbt_quad.build(layout, nx=record["core"]["quad_nx"])
    path = out / "gds" / f"{cell.name}.gds"
    layout.write(str(path))
    (out / "netlist" / f"{cell.name}.spice").write_text(quad_netlist(record))
    return path


def build_mixer_core(out, record):
    units = [chr(ord("A") + index) for index in range(record["core"]["input_units"])]
    core = netlist.render("mixer_core", core=record["core"], resistors=record["resistors"],
                          units=units)
    path = out / "netlist" / "mixer_core.spice"
    path.write_text(quad_netlist(record) + core)
    return path


CELLS = {"hbt_quad": build_hbt_quad, "mixer_core": build_mixer_core}


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the layouts and schematic netlists")
    parser.add_argument("--out", default="build", type=Path)
    parser.add_argument("--record", default=RECORD, type=Path)
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    arguments = parser.parse_args(argv)
    record = load_record(arguments.record)
    for folder in ("gds", "netlist"):
        (arguments.out / folder).mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        if name not in CELLS:
            parser.error(f"no cell {name}")
        print(CELLS[name](arguments.out, record))


if __name__ == "__main__":
    main()
