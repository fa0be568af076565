import argparse
import sys
from pathlib import Path

from placemix import netlist
from placemix.netlist.hbts import NetlistError, hbts, ports, probe
from placemix.sizing.mixer import RECORD, SizingError, load_record

REFERENCE_UA = 100
CORE_NETS = {"vcc": "vcc", "vss": "0", "rfin": "rfin", "lop": "lop", "lon": "lon",
             "ifp": "ifp", "ifn": "ifn", "ibias": "ibias", "vbq": "vbq"}


def bench_nets(schematic_text, cell="mixer_core"):
    order = ports(schematic_text, cell)
    if sorted(order) != sorted(CORE_NETS):
        raise NetlistError(f"{cell} has ports {' '.join(order)}, "
                           f"the bench drives {' '.join(sorted(CORE_NETS))}")
    return [CORE_NETS[port] for port in order]


def op_deck(schematic_text, record, cell="mixer_core"):
    nets = bench_nets(schematic_text, cell)
    devices = [{"path": device["path"], "collector": probe(device["collector"]),
                "emitter": probe(device["emitter"])}
               for device in hbts(schematic_text, cell, nets)]
    modes = {mode["number"]: mode for mode in record["modes"].values()}
    if sorted(modes) != [1, 2, 3]:
        raise SizingError("the sizing record must hold modes 1, 2 and 3")
    reference = record["resistors"]["reference"]
    return netlist.environment.get_template("op.sp.j2").render(
        title=f"{cell} operating point",
        cell=cell,
        ports=nets,
        devices=devices,
        gain={number: round(mode["input_bias_ua"] / REFERENCE_UA, 6)
              for number, mode in modes.items()},
        vbq={number: mode["quad_base_v"] for number, mode in modes.items()},
        reference=reference,
        reference_v=round(REFERENCE_UA * 1e-6 * reference["ohm_typ"], 6),
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the generated bench decks")
    parser.add_argument("bench", choices=["op"])
    parser.add_argument("--schematic", type=Path, default=Path("build/netlist/mixer_core.spice"))
    parser.add_argument("--record", type=Path, default=RECORD)
    parser.add_argument("--out", type=Path, default=Path("benches/op.sp"))
    arguments = parser.parse_args(argv)
    try:
        text = arguments.schematic.read_text()
        deck = op_deck(text, load_record(arguments.record))
    except (OSError, NetlistError, SizingError) as error:
        print(f"bench not written: {error}", file=sys.stderr)
        return 2
    arguments.out.write_text(deck)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
