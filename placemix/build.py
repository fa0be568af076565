import argparse
from pathlib import Path

from placemix import netlist, pdk
from placemix.primitives import hbt_quad


def build_hbt_quad(out, nx=2):
    layout = pdk.new_layout()
    cell = hbt_quad.build(layout, nx=nx)
    path = out / "gds" / f"{cell.name}.gds"
    layout.write(str(path))
    (out / "netlist" / f"{cell.name}.spice").write_text(netlist.render("hbt_quad", half=nx // 2))
    return path


CELLS = {"hbt_quad": build_hbt_quad}


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the layouts and schematic netlists")
    parser.add_argument("--out", default="build", type=Path)
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    arguments = parser.parse_args(argv)
    for folder in ("gds", "netlist"):
        (arguments.out / folder).mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        if name not in CELLS:
            parser.error(f"no cell {name}")
        print(CELLS[name](arguments.out))


if __name__ == "__main__":
    main()
