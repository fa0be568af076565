import argparse
import math
import sys
from pathlib import Path

from scipy import integrate

from placemix import netlist
from placemix.measure import crossings
from placemix.sizing import mixer, sweeps

BENCHES = Path(__file__).resolve().parents[2] / "benches"
NETLIST = "micromixer_linear.spice"
ZERO_CELSIUS = 273.15
TYPICAL = {"hbt": "typ", "res": "typ", "cap": "typ", "mos": "tt", "temp": 27, "vdd": 3.3}

# the lo_drive bench prints no emitter level, so the same run also averages the quad emitters
EMITTER_LINES = [
    "let emitter = (v(xdut.xcore.rfp) + v(xdut.xcore.rfn)) / 2",
    "meas tran quad_emitter_v avg emitter",
    "print quad_emitter_v",
]


class LinearAcError(ValueError):
    pass


def thermal_voltage(temp):
    if not (math.isfinite(temp) and temp > -ZERO_CELSIUS):
        raise ValueError(f"{temp!r} is no temperature in degrees C")
    return mixer.thermal_voltage(temp)


def fundamental(amplitude, temp=27):
    """c1 of tanh(amplitude cos(wt) / 2 V_T), which tends to 4/pi for hard switching."""
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise ValueError(f"the LO amplitude {amplitude!r} V is not a positive finite number")
    drive = amplitude / (2 * thermal_voltage(temp))

    # a quarter period is enough, because the integrand is even about pi / 2
    value, _ = integrate.quad(lambda phase: math.tanh(drive * math.cos(phase)) * math.cos(phase),
                              0, math.pi / 2, epsabs=0, epsrel=1e-10, limit=200)
    return 4 / math.pi * value


def switching_gain(amplitude, temp=27):
    return fundamental(amplitude, temp) / 2


def lo_drive_figures(log):
    try:
        found = crossings.figures(log)
    except crossings.CrossingError as error:
        raise LinearAcError(f"the lo_drive output is garbled: {error}") from None
    for name in ("lo_quad_vpk", "quad_emitter_v"):
        if name not in found:
            raise LinearAcError(f"the lo_drive run printed no {name}")
        if not math.isfinite(found[name]):
            raise LinearAcError(f"the lo_drive run printed {name} = {found[name]}")
    return found


def ac_figures(log):
    try:
        found = crossings.figures(log)
    except crossings.CrossingError as error:
        raise LinearAcError(f"the linear_ac output is garbled: {error}") from None
    missing = [name for name in ("gain_db", "zin_re", "zin_im") if name not in found]
    if missing:
        raise LinearAcError(f"the linear_ac run printed no {' '.join(missing)}")
    return found


def lo_drive(schematic, crossing, mode, folder):
    head, end, tail = (BENCHES / "lo_drive.sp").read_text().rpartition("\n.endc")
    if not end:
        raise LinearAcError("benches/lo_drive.sp holds no .endc")
    bench = "\n".join([head, *EMITTER_LINES]) + end + tail
    return lo_drive_figures(sweeps.simulate(crossings.deck(bench, schematic, crossing, mode), folder))


def measure(folder, mode=3, crossing=TYPICAL, record=None):
    record = record if record is not None else mixer.load_record()
    folder = Path(folder)

    # lo-only run of the real block
    drive = lo_drive(netlist.block_netlist(record), crossing, mode, folder / "lo_drive")
    amplitude, level = drive["lo_quad_vpk"], drive["quad_emitter_v"]
    gain = switching_gain(amplitude, crossing["temp"])

    # ac run with the linear quad
    run = folder / "linear_ac"
    run.mkdir(parents=True, exist_ok=True)
    (run / NETLIST).write_text(netlist.linear_block_netlist(record))
    parameters = f".param switching_gain={gain:.8g} quad_emitter_v={level:.8g}"
    bench = (BENCHES / "linear_ac.sp").read_text()
    found = ac_figures(sweeps.simulate(crossings.deck(bench, parameters, crossing, mode), run))
    return {"gain_db": found["gain_db"], "lo_quad_vpk": amplitude, "switching_gain": gain,
            "quad_emitter_v": level, "zin": complex(found["zin_re"], found["zin_im"])}


def main(argv=None):
    parser = argparse.ArgumentParser(description="conversion gain of the block with the quad as its switching gain")
    parser.add_argument("--mode", type=int, choices=(1, 2, 3), default=3)
    parser.add_argument("--work", type=Path, default=Path("build/linear_ac"))
    arguments = parser.parse_args(argv)
    try:
        result = measure(arguments.work / f"tt_mode_{arguments.mode}", arguments.mode)
    except (OSError, ValueError, sweeps.SweepError) as error:
        print(f"linear_ac: {error}", file=sys.stderr)
        return 2

    for name in ("gain_db", "lo_quad_vpk", "switching_gain", "quad_emitter_v"):
        print(f"{name} = {result[name]:.5g}")
    zin = result["zin"]
    print(f"linear_ac: zin {zin.real:.2f}{zin.imag:+.2f}j ohm at 2165 MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
