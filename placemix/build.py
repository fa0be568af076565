import argparse
import importlib
import importlib.util
from pathlib import Path

from placemix import cells, pdk
from placemix.netlist import bias_dac_netlist, block_netlist, core_netlist, lo_buffer_netlist
from placemix.sizing.mixer import RECORD, load_record


def schematic_builder(name, render):
    """Write a block's schematic, and its layout where placemix.blocks has a generator."""
    def build(out, record):
        path = out / "netlist" / f"{name}.spice"
        path.write_text(render(record))
        if importlib.util.find_spec(f"placemix.blocks.{name}") is None:
            return path
        generator = importlib.import_module(f"placemix.blocks.{name}")
        layout = pdk.new_layout()
        cell = generator.build(layout, record)
        if cell.name != name:
            raise RuntimeError(f"generator drew {cell.name} for {name}")
        path = out / "gds" / f"{name}.gds"
        layout.write(str(path))
        return path
    return build


BLOCKS = {
    "mixer_core": schematic_builder("mixer_core", core_netlist),
    "lo_buffer": schematic_builder("lo_buffer", lo_buffer_netlist),
    "bias_dac": schematic_builder("bias_dac", bias_dac_netlist),
    "micromixer": schematic_builder("micromixer", block_netlist),
}


def build_primitive(out, module_name, name, params):
    module = cells.primitive(module_name)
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
    library = cells.cells(record)
    for folder in ("gds", "netlist"):
        (arguments.out / folder).mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        if name in BLOCKS:
            print(BLOCKS[name](arguments.out, record))
        elif name in library:
            module_name, params = library[name]
            print(build_primitive(arguments.out, module_name, name, params))
        else:
            parser.error(f"no cell {name}")


if __name__ == "__main__":
    main()
