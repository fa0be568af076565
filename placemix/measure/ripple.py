import argparse
import os
import sys
from pathlib import Path

from placemix.measure.fft import FftError, db, read_table, spectra

RIPPLE = 20e6
FILE = "ripple.dat"
COLUMNS = ("vif", "vsupply")


def rejection(table, frequency=RIPPLE):
    # one period of the ripple, so its bin is the first
    spectrum, _ = spectra(table, COLUMNS, 1 / frequency)
    supply = abs(spectrum["vsupply"].tone(frequency, "supply ripple"))
    output, clear = spectrum["vif"].bound(frequency)
    if not output > 0:
        raise FftError(f"the IF ripple at {frequency:.6g} Hz is exactly zero")
    return db(supply / output), {"supply": supply, "output": output, "clear": clear}


def main(argv=None):
    parser = argparse.ArgumentParser(description="rejection of supply ripple at the differential IF")
    parser.add_argument("--dir", type=Path, help="run folder, SIGNOFF_DIR when not given")
    arguments = parser.parse_args(argv)
    folder = arguments.dir or Path(os.environ.get("SIGNOFF_DIR") or ".")

    try:
        value, detail = rejection(read_table(folder / FILE, COLUMNS))
    except FftError as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 2

    print(f"psrr_db = {value:.5g}")
    level = "" if detail["clear"] else ", in the floor, so the figure is a lower bound"
    print(f"ripple: supply {detail['supply'] * 1e3:.4g} mV, IF {detail['output'] * 1e6:.4g} uV{level}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
