import argparse
import re
import sys
from pathlib import Path

from placemix import templates
from placemix.netlist.hbts import NetlistError, hbts, ports, probe

# devices whose smallest VCE the op bench prints: the input pair Q1 and Q4 and the quad
GROUPS = {"input": re.compile(r"^xdut\.xcore\.xq[14][a-z]$"),
          "quad": re.compile(r"^xdut\.xcore\.xquad\.xq[5-8][a-z]$")}
BLOCK_NETS = {"vcc": "vcc", "vss": "0", "rfin": "rfin", "lop": "lop", "lon": "lon",
              "ifp": "ifp", "ifn": "ifn", "en1": "en1", "en2": "en2"}


def bench_nets(schematic_text, cell="micromixer"):
    order = ports(schematic_text, cell)
    if sorted(order) != sorted(BLOCK_NETS):
        raise NetlistError(f"{cell} has ports {' '.join(order)}, "
                           f"the bench drives {' '.join(sorted(BLOCK_NETS))}")
    return [BLOCK_NETS[port] for port in order]


def op_deck(schematic_text, cell="micromixer"):
    nets = bench_nets(schematic_text, cell)
    devices = [{"path": device["path"], "collector": probe(device["collector"]),
                "emitter": probe(device["emitter"])}
               for device in hbts(schematic_text, cell, nets)]
    groups = {}
    for group, pattern in GROUPS.items():
        members = [index for index, device in enumerate(devices, 1) if pattern.match(device["path"])]
        if members:
            groups[group] = members
    return templates.environment.get_template("op.sp.j2").render(
        title=f"{cell} operating point", cell=cell, ports=nets, devices=devices, groups=groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the generated bench decks")
    parser.add_argument("bench", choices=["op"])
    parser.add_argument("--schematic", type=Path, default=Path("build/netlist/micromixer.spice"))
    parser.add_argument("--out", type=Path, default=Path("benches/op.sp"))
    arguments = parser.parse_args(argv)
    try:
        text = arguments.schematic.read_text()
        deck = op_deck(text)
    except (OSError, NetlistError) as error:
        print(f"bench not written: {error}", file=sys.stderr)
        return 2
    arguments.out.write_text(deck)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
