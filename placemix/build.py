import argparse
import importlib
from pathlib import Path

from placemix import pdk
from placemix.netlist import (bias_dac_netlist, block_netlist, core_netlist, lo_buffer_netlist,
                              quad_netlist)
from placemix.primitives import hbt_quad
from placemix.sizing.mixer import RECORD, load_record

PRIMITIVES = ("mirror", "rppd_pair", "cmim_array", "diff_route")


def build_hbt_quad(out, record):
    layout = pdk.new_layout()
    cell = hbt_quad.build(layout, nx=record["core"]["quad_nx"])
    path = out / "gds" / f"{cell.name}.gds"
    layout.write(str(path))
    (out / "netlist" / f"{cell.name}.spice").write_text(quad_netlist(record))
    return path


def schematic_builder(name, render):
    def build(out, record):
        path = out / "netlist" / f"{name}.spice"
        path.write_text(render(record))
        return path
    return build


build_mixer_core = schematic_builder("mixer_core", core_netlist)

CELLS = {
    "hbt_quad": build_hbt_quad,
    "mixer_core": build_mixer_core,
    "lo_buffer": schematic_builder("lo_buffer", lo_buffer_netlist),
    "bias_dac": schematic_builder("bias_dac", bias_dac_netlist),
    "micromixer": schematic_builder("micromixer", block_netlist),
}


def primitive_module(module_name):
    return importlib.import_module(f"placemix.primitives.{module_name}")


def primitive(name):
    """The generator module of a primitive cell, chosen by the cell name's prefix."""
    for module_name in PRIMITIVES:
        if name.startswith(module_name + "_"):
            module = primitive_module(module_name)
            if name in module.CELLS:
                return module
    return None


def build_primitive(out, module, name):
    params = module.CELLS[name]
    layout = pdk.new_layout()
    cell = module.build(layout, name, **params)
    if cell.name != name:
        raise RuntimeError(f"generator drew {cell.name} for {name}")
    path = out / "gds" / f"{name}.gds"
    layout.write(str(path))
    (out / "netlist" / f"{name}.spice").write_text(module.schematic(name, **params))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the layouts and schematic netlists")
    parser.add_argument("--out", default=Path("build"), type=Path)
    parser.add_argument("--record", default=RECORD, type=Path)
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    record = load_record(arguments.record)
    for folder in ("gds", "netlist"):
        (arguments.out / folder).mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        if name in CELLS:
            print(CELLS[name](arguments.out, record))
            continue
        module = primitive(name)
        if module is None:
            parser.error(f"no cell {name}")
        print(build_primitive(arguments.out, module, name))


if __name__ == "__main__":
    main()
