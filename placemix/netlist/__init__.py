from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"

environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def render(name, **values):
    return environment.get_template(f"{name}.spice.j2").render(**values)


def quad_netlist(record):
    return render("hbt_quad", half=record["core"]["quad_nx"] // 2)


def core_netlist(record):
    from placemix import cells
    from placemix.primitives import rppd_pair

    units = [chr(ord("A") + index) for index in range(record["core"]["input_units"])]
    pairs = [rppd_pair.schematic(name, **sizes) for name, (module, sizes) in cells.mixer_core_cells(record).items()
             if module == "rppd_pair"]
    return quad_netlist(record) + "".join(pairs) + render("mixer_core", core=record["core"],
                                                         resistors=record["resistors"], units=units)


def lo_buffer_netlist(record):
    # imported here because the primitives render their own schematics through this module
    from placemix import cells
    from placemix.primitives import cmim_array, rppd_pair

    modules = {"rppd_pair": rppd_pair, "cmim_array": cmim_array}
    parts = [modules[module].schematic(name, **params)
             for name, (module, params) in cells.lo_buffer_cells(record).items() if module in modules]
    return render("lo_buffer", buffer=record["lo_buffer"], parts=parts)


def bias_dac_netlist(record):
    return render("bias_dac", dac=record["dac"])


def block_netlist(record):
    return (core_netlist(record) + lo_buffer_netlist(record) + bias_dac_netlist(record)
            + render("micromixer"))


def linear_block_netlist(record):
    renamed = {name: f"{name}_linear" for name in ("hbt_quad", "mixer_core", "micromixer")}
    rest = block_netlist(record).removeprefix(quad_netlist(record))
    lines = [line if line.startswith("*") else " ".join(renamed.get(token, token) for token in line.split())
             for line in rest.splitlines()]
    return render("hbt_quad_linear") + "\n".join(lines) + "\n"
