import math
from pathlib import Path

import numpy as np
import pytest

from placemix import netlist
from placemix.measure import crossings, fft, linear_ac, twotone
from placemix.netlist.hbts import parse
from placemix.sizing import mixer, sweeps

ROOT = Path(__file__).resolve().parents[1]
RECORD = mixer.load_record(ROOT / "design" / "micromixer.toml")
MODE = 3
TONE = 2165e6
THERMAL_VOLTAGE = 8.617333262e-5 * 300.15
INPUT_MATCH = ROOT / "tests" / "cases" / "input_match.sp"


LO_DRIVE_LOG = """No. of Data Rows : 2501
lo_quad_vpk = 3.7676870000e-01
lo_buffer_vpk = 3.8605105000e-01
lo_input_vpk = 2.5047485000e-01
quad_emitter_v = 1.720995e+00
"""


def reflection_db(impedance, reference=50.0):
    return 20 * math.log10(abs((impedance - reference) / (impedance + reference)))


def shape(text):
    return {name: (cell["ports"], [(item["name"], item["nodes"], item["model"]) for item in cell["instances"]])
            for name, cell in parse(text).items()}


# switching gain

def test_hard_switching_gives_four_over_pi():
    assert linear_ac.fundamental(10.0) == pytest.approx(4 / math.pi, abs=1e-3)
    assert linear_ac.switching_gain(10.0) == pytest.approx(2 / math.pi, abs=1e-3)


def test_small_drive_is_linear():
    amplitude = 1e-3
    assert linear_ac.fundamental(amplitude) == pytest.approx(amplitude / (2 * THERMAL_VOLTAGE), rel=0.01)


def test_intermediate_drive_matches_an_fft_of_tanh():
    amplitude = 0.1
    phase = 2 * math.pi * np.arange(4096) / 4096
    samples = np.tanh(amplitude / (2 * THERMAL_VOLTAGE) * np.cos(phase))
    expected = 2 * np.fft.rfft(samples)[1].real / samples.size
    assert linear_ac.fundamental(amplitude) == pytest.approx(expected, rel=1e-6)


def test_thermal_voltage_follows_the_corner_temperature():
    ratio = linear_ac.fundamental(1e-3, temp=-40) / linear_ac.fundamental(1e-3, temp=85)
    assert ratio == pytest.approx((85 + 273.15) / (-40 + 273.15), rel=1e-3)


@pytest.mark.parametrize("amplitude", [-0.1, 0.0, math.nan, math.inf])
def test_unphysical_amplitude_is_refused(amplitude):
    with pytest.raises(ValueError):
        linear_ac.fundamental(amplitude)


# lo_drive output

def test_lo_drive_output_is_read():
    found = linear_ac.lo_drive_figures(LO_DRIVE_LOG)
    assert found["lo_quad_vpk"] == pytest.approx(0.3767687)
    assert found["quad_emitter_v"] == pytest.approx(1.720995)


@pytest.mark.parametrize("log", [
    "",
    LO_DRIVE_LOG.replace("lo_quad_vpk", "lo_quad_peak"),
    LO_DRIVE_LOG.replace("3.7676870000e-01", "3.7676870000e-01x"),
    LO_DRIVE_LOG.replace("3.7676870000e-01", "nan"),
    LO_DRIVE_LOG.replace("quad_emitter_v = 1.720995e+00\n", ""),
])
def test_broken_lo_drive_output_is_refused(log):
    with pytest.raises(linear_ac.LinearAcError):
        linear_ac.lo_drive_figures(log)


# linear netlist

def test_linear_block_swaps_only_the_quad():
    real = shape(netlist.block_netlist(RECORD))
    linear = shape(netlist.linear_block_netlist(RECORD))
    renamed = {name: f"{name}_linear" for name in ("hbt_quad", "mixer_core", "micromixer")}
    expected = {renamed.get(name, name): (ports, [(item, nodes, renamed.get(model, model))
                                                  for item, nodes, model in instances])
                for name, (ports, instances) in real.items() if name != "hbt_quad"}
    expected["hbt_quad_linear"] = (real["hbt_quad"][0], [])
    assert linear == expected


# agreement with the transistor quad at tt, demanding mode

@pytest.fixture(scope="module")
def two_tone(tmp_path_factory):
    folder = tmp_path_factory.mktemp("twotone")
    bench = (ROOT / "benches" / "twotone.sp").read_text()
    sweeps.simulate(crossings.deck(bench, netlist.block_netlist(RECORD), linear_ac.TYPICAL, MODE), folder)
    _, detail = twotone.figures(fft.read_table(folder / twotone.FILE, twotone.COLUMNS))
    return detail["tones"][TONE]


@pytest.fixture(scope="module")
def linear(tmp_path_factory):
    return linear_ac.measure(tmp_path_factory.mktemp("linear_ac"), MODE, record=RECORD)


def test_linear_gain_agrees_with_the_fft_gain(two_tone, linear):
    print(f"gain: fft {two_tone['gain_db']:.4f} dB, linear_ac {linear['gain_db']:.4f} dB, "
          f"lo {linear['lo_quad_vpk']:.4f} V, switching gain {linear['switching_gain']:.5f}")
    assert linear["gain_db"] == pytest.approx(two_tone["gain_db"], abs=1.0)


def test_fft_s11_agrees_with_an_ac_run(two_tone, tmp_path):
    deck = crossings.deck(INPUT_MATCH.read_text(), netlist.block_netlist(RECORD), linear_ac.TYPICAL, MODE)
    found = crossings.figures(sweeps.simulate(deck, tmp_path))
    impedance = complex(found["zin_re"], found["zin_im"])
    fft_impedance = two_tone["impedance"]
    print(f"s11: fft {two_tone['s11_db']:.4f} dB ({fft_impedance.real:.2f}{fft_impedance.imag:+.2f}j ohm), "
          f"ac {reflection_db(impedance):.4f} dB ({impedance.real:.2f}{impedance.imag:+.2f}j ohm)")
    assert reflection_db(impedance) == pytest.approx(two_tone["s11_db"], abs=1.0)
