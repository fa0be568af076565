import argparse
import importlib
from pathlib import Path

from placemix import netlist, pdk
from placemix.primitives import hbt_quad
from placemix.sizing.mixer import RECORD, load_record

PRIMITIVES = ("mirror", "rppd_pair", "cmim_array", "diff_route")


def quad_netlist(record):
    return netlist.render("hbt_quad", half=record["core"]["quad_nx"] // 2)


def build_hbt_quad(out, record):
    layout = pdk.new_layout()
    cell = hbt_quad.build(layout, nx=record["core"]["quad_nx"])
    path = out / "gds" / f"{cell.name}.gds"
    layout.write(str(path))
    (out / "netlist" / f"{cell.name}.spice").write_text(quad_netlist(record))
    return path


def core_netlist(record):
    units = [chr(ord("A") + index) for index in range(record["core"]["input_units"])]
    return quad_netlist(record) + netlist.render("mixer_core", core=record["core"],
                                                 resistors=record["resistors"], units=units)


def lo_buffer_netlist(record):
    return netlist.render("lo_buffer", buffer=record["lo_buffer"])


def bias_dac_netlist(record):
    return netlist.render("bias_dac", dac=record["dac"])


def block_netlist(record):
    return (core_netlist(record) + lo_buffer_netlist(record) + bias_dac_netlist(record)
            + netlist.render("micromixer"))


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
