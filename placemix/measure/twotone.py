import argparse
import math
import os
import sys
from pathlib import Path

from placemix.measure.fft import FftError, db, read_table, spectra

TONES = (2165e6, 2175e6)
LO = 2100e6
WINDOW = 200e-9
SOURCE_OHM = 50.0
REFERENCE_OHM = 50.0
FILE = "twotone.dat"
COLUMNS = ("vif", "vrf", "irf", "vsource", "isupply")


def available_dbm(emf_peak, ohms=SOURCE_OHM):
    return 10 * math.log10(emf_peak ** 2 / (8 * ohms) / 1e-3)


def figures(table, window=WINDOW):
    spectrum, _ = spectra(table, COLUMNS, window)
    low, high = TONES
    if_low, if_high = low - LO, high - LO

    # per tone: gain, input match, available power
    tones = {}
    for rf in TONES:
        output = spectrum["vif"].tone(rf - LO, "IF tone")
        voltage = spectrum["vrf"].tone(rf, "RFIN voltage")
        current = spectrum["irf"].tone(rf, "RFIN current")
        emf = spectrum["vsource"].tone(rf, "source EMF")
        impedance = voltage / current
        reflection = (impedance - REFERENCE_OHM) / (impedance + REFERENCE_OHM)
        tones[rf] = {"gain_db": db(abs(output) / abs(voltage)), "s11_db": db(abs(reflection)),
                     "pin_dbm": available_dbm(abs(emf)), "output": abs(output), "impedance": impedance}

    # third-order products beside each tone
    lower = spectrum["vif"].tone(2 * if_low - if_high, "lower IM3 product")
    upper = spectrum["vif"].tone(2 * if_high - if_low, "upper IM3 product")
    iip3 = {
        "lower": tones[low]["pin_dbm"] + (db(tones[low]["output"]) - db(abs(lower))) / 2,
        "upper": tones[high]["pin_dbm"] + (db(tones[high]["output"]) - db(abs(upper))) / 2,
    }

    supply = spectrum["isupply"].dc
    if not supply > 0:
        raise FftError(f"the mean supply current {supply:.6g} A is not positive")
    return {
        "gain_db": min(tone["gain_db"] for tone in tones.values()),
        "iip3_dbm": min(iip3.values()),
        "idd_ma": supply * 1e3,
        "s11_db": max(tone["s11_db"] for tone in tones.values()),
    }, {"tones": tones, "iip3": iip3}


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain, IIP3, supply current and S11 of a two-tone run")
    parser.add_argument("--dir", type=Path, help="run folder, SIGNOFF_DIR when not given")
    parser.add_argument("--window", type=float, default=WINDOW, help="FFT window in s")
    arguments = parser.parse_args(argv)
    folder = arguments.dir or Path(os.environ.get("SIGNOFF_DIR") or ".")

    try:
        table = read_table(folder / FILE, COLUMNS)
        result, detail = figures(table, arguments.window)
    except FftError as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 2

    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    for rf, tone in detail["tones"].items():
        impedance = tone["impedance"]
        print(f"twotone: {rf / 1e6:.0f} MHz gain {tone['gain_db']:.3f} dB, pin {tone['pin_dbm']:.3f} dBm, "
              f"zin {impedance.real:.2f}{impedance.imag:+.2f}j ohm")
    print(f"twotone: iip3 lower {detail['iip3']['lower']:.3f} dBm, upper {detail['iip3']['upper']:.3f} dBm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
