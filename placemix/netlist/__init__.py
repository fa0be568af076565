from placemix import cells
from placemix.templates import render


def quad_netlist(record):
    return render("hbt_quad", cell="hbt_quad", half=record["core"]["quad_nx"] // 2)


def core_netlist(record):
    units = [chr(ord("A") + index) for index in range(record["core"]["input_units"])]
    resistors = {name: entry for name, entry in cells.mixer_core_cells(record).items()
                 if entry[0] in ("rppd_pair", "rppd_single")}
    return quad_netlist(record) + "".join(cells.schematics(resistors)) + render(
        "mixer_core", core=record["core"], units=units)


def lo_buffer_netlist(record):
    parts = {name: entry for name, entry in cells.lo_buffer_cells(record).items()
             if entry[0] in ("rppd_pair", "cmim_array")}
    return render("lo_buffer", buffer=record["lo_buffer"], parts=cells.schematics(parts))


def bias_dac_netlist(record):
    parts = {name: entry for name, entry in cells.bias_dac_cells(record).items()
             if entry[0] in ("rppd_pair", "rppd_single", "cmim_array")}
    return render("bias_dac", dac=record["dac"], parts=cells.schematics(parts))


def block_netlist(record):
    return (core_netlist(record) + lo_buffer_netlist(record) + bias_dac_netlist(record)
            + render("micromixer"))


def linear_block_netlist(record):
    renamed = {name: f"{name}_linear" for name in ("hbt_quad", "mixer_core", "micromixer")}
    rest = block_netlist(record).removeprefix(quad_netlist(record))
    lines = [line if line.startswith("*") else " ".join(renamed.get(token, token) for token in line.split())
             for line in rest.splitlines()]
    return render("hbt_quad_linear") + "\n".join(lines) + "\n"
