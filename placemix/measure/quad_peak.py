import argparse
import os
import sys
import tomllib
from pathlib import Path

from placemix.measure import finite, read_rows, read_text

RECORD = Path("design/micromixer.toml")
FILE = "quad_op.dat"
MODES = (1, 2, 3)


class PeakError(ValueError):
    pass


def lifts(path=RECORD):
    """The LO lift of the quad's emitters for each corner, a figure for each mode, from the sizing record."""
    text = read_text(Path(path), PeakError)
    try:
        table = tomllib.loads(text)["budget"]["lo_lift_v"]
    except tomllib.TOMLDecodeError as error:
        raise PeakError(f"cannot read {path}: {error}") from None
    except (KeyError, TypeError):
        raise PeakError(f"{path} has no [budget.lo_lift_v] table") from None
    for corner, row in table.items():
        if not isinstance(row, list) or len(row) != len(MODES):
            raise PeakError(f"{path}: the lift of {corner} is not one figure for each of the modes {MODES}")
        for value in row:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < 1:
                raise PeakError(f"{path}: the lift {value!r} of {corner} is not a voltage from 0 to 1 V")
    return table


def lift(table, corner, mode):
    if corner not in table:
        raise PeakError(f"no LO lift is recorded for the corner {corner}")
    number = finite(str(mode), "mode", PeakError)
    if number not in MODES:
        raise PeakError(f"mode {mode} is none of {MODES}")
    return table[corner][int(number) - 1]


def quad_op(folder):
    path = Path(folder) / FILE
    fields = [field for _, row in read_rows(path, PeakError) for field in row]
    if len(fields) != 1:
        raise PeakError(f"{path}: expected one number, got {' '.join(fields)!r}")
    return finite(fields[0], str(path), PeakError)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the quad's VCE at the LO peak, its .op VCE less the LO lift")
    parser.add_argument("--dir", type=Path, help="run folder, SIGNOFF_DIR when not given")
    parser.add_argument("--corner", help="SIGNOFF_CORNER when not given")
    parser.add_argument("--mode", help="SIGNOFF_MODE when not given")
    parser.add_argument("--record", type=Path, default=RECORD)
    arguments = parser.parse_args(argv)
    folder = arguments.dir or Path(os.environ.get("SIGNOFF_DIR") or ".")
    corner = arguments.corner or os.environ.get("SIGNOFF_CORNER")
    mode = arguments.mode or os.environ.get("SIGNOFF_MODE")
    try:
        if not corner or not mode:
            raise PeakError("the corner and the mode must be given, or set in SIGNOFF_CORNER and SIGNOFF_MODE")
        value = quad_op(folder) - lift(lifts(arguments.record), corner, mode)
    except PeakError as error:
        print(f"quad_peak: {error}", file=sys.stderr)
        return 2
    print(f"vce_quad_lo_v = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
