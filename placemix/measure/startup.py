import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from placemix.measure import finite, read_rows

RAMP_END = 1e-6
BAND = 0.02
CURRENT_FILE = "startup.dat"
OP_FILE = "startup_op.dat"


class MeasureError(ValueError):
    pass


def number(text, where):
    return finite(text, where, MeasureError)


def lines(path):
    return read_rows(path, MeasureError)


def read(folder, ramp_end=None):
    folder = Path(folder)

    # supply current against time
    path = folder / CURRENT_FILE
    time, current = [], []
    for index, fields in lines(path):
        where = f"{path} line {index}"
        if len(fields) != 2:
            raise MeasureError(f"{where}: expected time and current, got {' '.join(fields)!r}")
        moment, value = number(fields[0], where), number(fields[1], where)
        if time and moment < time[-1]:
            raise MeasureError(f"{where}: time falls from {time[-1]:.6g} s to {moment:.6g} s")
        time.append(moment)
        current.append(value)
    if ramp_end is not None and time[-1] < ramp_end:
        raise MeasureError(f"{path} ends at {time[-1]:.6g} s, before the ramp end at {ramp_end:.6g} s")

    # operating point
    path = folder / OP_FILE
    rows = lines(path)
    fields = [field for _, row in rows for field in row]
    if len(fields) != 1:
        raise MeasureError(f"{path}: expected one number, got {' '.join(fields)!r}")
    op_current = number(fields[0], str(path))
    if op_current <= 0:
        raise MeasureError(f"{path}: the operating-point current {op_current:.6g} A is not positive")

    return np.array(time), np.array(current), op_current


def settle_ns(time, current, op_current, ramp_end, band=BAND):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1:
        raise MeasureError("time and current must be rows of the same length")
    if not op_current > 0:
        raise MeasureError(f"the operating-point current {op_current:.6g} A is not positive")
    if not 0 < band < 1:
        raise MeasureError(f"the band {band} is not a fraction between 0 and 1")
    if not math.isfinite(ramp_end):
        raise MeasureError(f"the ramp end {ramp_end} is not finite")

    after = time >= ramp_end
    if not after.any():
        end = f"end at {time[-1]:.6g} s" if time.size else "are empty"
        raise MeasureError(f"the data {end}, before the ramp end at {ramp_end:.6g} s")
    time, current = time[after], current[after]

    error = np.abs(current - op_current)
    edge = band * op_current
    outside = np.flatnonzero(error > edge)
    if outside.size == 0:
        return 0.0, True
    last = outside[-1]
    if last == time.size - 1:
        return (time[-1] - ramp_end) * 1e9, False

    # crossing into the band
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return (crossing - ramp_end) * 1e9, True


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="settle time of the supply current after the start-up ramp")
    parser.add_argument("--dir", type=Path, help="run folder, SIGNOFF_DIR when not given")
    parser.add_argument("--ramp-end", type=float, default=RAMP_END, help="end of the VCC ramp in s")
    parser.add_argument("--band", type=float, default=BAND, help="settling band as a fraction")
    arguments = parser.parse_args(argv)
    folder = arguments.dir or Path(os.environ.get("SIGNOFF_DIR") or ".")

    try:
        time, current, op_current = read(folder, arguments.ramp_end)
        value, settled = settle_ns(time, current, op_current, arguments.ramp_end, arguments.band)
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 2

    # an unsettled run reports the window as a lower bound
    print(f"settle_ns = {value:.4g}")
    if not settled:
        print(f"startup: not settled within {value:.4g} ns, last current "
              f"{current[-1] * 1e3:.4g} mA against {op_current * 1e3:.4g} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
