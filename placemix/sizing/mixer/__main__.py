import argparse
import sys
from pathlib import Path

from placemix.netlist import block_netlist
from placemix.sizing import sweeps
from placemix.sizing.mixer import RECORD, TARGETS, SizingError, load_targets, size, write_record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m placemix.sizing.mixer",
                                     description="size the micromixer core by hand equations")
    parser.add_argument("--targets", type=Path, default=TARGETS)
    parser.add_argument("--out", type=Path, default=RECORD)
    parser.add_argument("--work", type=Path, default=None)
    arguments = parser.parse_args(argv)
    try:
        targets = load_targets(arguments.targets)
        record = size(targets, arguments.work or Path(sweeps.scratch()), block_netlist)
    except (SizingError, sweeps.SweepError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 2
    write_record(record, arguments.out)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
