import cmath
import math

import numpy as np
import pytest

from placemix.measure import fft, ripple, twotone

STEP = 20e-12
START = 40e-9
PIN_DBM = -25.0
EMF = math.sqrt(8 * 50 * 1e-3 * 10 ** (PIN_DBM / 10))


def wave(time, *tones):
    total = np.zeros_like(time)
    for frequency, amplitude, *phase in tones:
        total += amplitude * np.cos(2 * math.pi * frequency * time + (phase[0] if phase else 0.0))
    return total


def write(path, time, columns):
    names = ["time", *columns]
    rows = [" ".join(f"{value:.10e}" for value in row)
            for row in zip(time, *columns.values())]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def timeline(length=twotone.WINDOW, step=STEP, extra=1):
    return START + step * np.arange(int(round(length / step)) + extra)


def twotone_columns(time, fundamentals=(20e-3, 20e-3), products=(8e-6, 8e-6),
                    impedances=(33 - 1j, 33 - 1j), offset=0.4, rfin=7e-3):
    low, high = twotone.TONES
    current = [rfin / abs(z) for z in impedances]
    return {
        "vif": offset + wave(time, (65e6, fundamentals[0], 0.3), (75e6, fundamentals[1], 1.1),
                             (55e6, products[0], 2.0), (85e6, products[1], -0.4),
                             (2100e6, 5e-3), (4200e6, 1e-3)),
        "vrf": 0.86 + wave(time, (low, rfin), (high, rfin, 0.7)),
        "irf": wave(time, (low, current[0], -cmath.phase(impedances[0])),
                    (high, current[1], 0.7 - cmath.phase(impedances[1]))),
        "vsource": wave(time, (low, EMF), (high, EMF)),
        "isupply": 4.2e-3 + wave(time, (10e6, 1e-5)),
    }


def hand(fundamental, product, rfin=7e-3):
    return {
        "gain_db": 20 * math.log10(fundamental / rfin),
        "iip3_dbm": PIN_DBM + (20 * math.log10(fundamental) - 20 * math.log10(product)) / 2,
    }


def s11(z):
    return 20 * math.log10(abs((z - 50) / (z + 50)))


def measure(tmp_path, columns, time=None):
    time = timeline() if time is None else time
    path = write(tmp_path / twotone.FILE, time, columns)
    return twotone.figures(fft.read_table(path, twotone.COLUMNS))


def test_known_tones_match_the_hand_figures(tmp_path):
    result, detail = measure(tmp_path, twotone_columns(timeline()))
    expected = hand(20e-3, 8e-6)
    assert result["gain_db"] == pytest.approx(expected["gain_db"], abs=1e-6)
    assert result["iip3_dbm"] == pytest.approx(expected["iip3_dbm"], abs=1e-6)
    assert result["iip3_dbm"] == pytest.approx(-25 + 20 * math.log10(2500) / 2, abs=1e-6)
    assert result["idd_ma"] == pytest.approx(4.2, abs=1e-9)
    assert result["s11_db"] == pytest.approx(s11(33 - 1j), abs=1e-6)
    assert detail["tones"][twotone.TONES[0]]["pin_dbm"] == pytest.approx(PIN_DBM, abs=1e-9)
    assert detail["tones"][twotone.TONES[0]]["impedance"] == pytest.approx(33 - 1j, abs=1e-6)


def test_dc_offset_stays_out_of_the_tones():
    time = timeline()
    span, _ = fft.window(time, twotone.WINDOW)
    spectrum = fft.Spectrum(2.5 + wave(time, (65e6, 1e-3, 0.5))[span], twotone.WINDOW)
    assert spectrum.dc == pytest.approx(2.5, abs=1e-12)
    assert abs(spectrum.tone(65e6)) == pytest.approx(1e-3, rel=1e-9)
    # phase is taken at the window start
    expected = cmath.phase(cmath.exp(1j * (0.5 + 2 * math.pi * 65e6 * START)))
    assert cmath.phase(spectrum.tone(65e6)) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("products, worse", [((8e-6, 5e-6), "lower"), ((5e-6, 8e-6), "upper")])
def test_worse_product_in_either_order(tmp_path, products, worse):
    result, detail = measure(tmp_path, twotone_columns(timeline(), products=products))
    assert result["iip3_dbm"] == pytest.approx(hand(20e-3, 8e-6)["iip3_dbm"], abs=1e-6)
    assert min(detail["iip3"], key=detail["iip3"].get) == worse
    assert detail["iip3"]["lower"] != pytest.approx(detail["iip3"]["upper"], abs=0.1)


@pytest.mark.parametrize("fundamentals", [(20e-3, 14e-3), (14e-3, 20e-3)])
def test_lower_gain_in_either_order(tmp_path, fundamentals):
    result, _ = measure(tmp_path, twotone_columns(timeline(), fundamentals=fundamentals))
    assert result["gain_db"] == pytest.approx(hand(14e-3, 8e-6)["gain_db"], abs=1e-6)


@pytest.mark.parametrize("impedances", [(33 - 1j, 20 + 5j), (20 + 5j, 33 - 1j)])
def test_worse_match_in_either_order(tmp_path, impedances):
    result, _ = measure(tmp_path, twotone_columns(timeline(), impedances=impedances))
    assert result["s11_db"] == pytest.approx(s11(20 + 5j), abs=1e-6)
    assert s11(20 + 5j) > s11(33 - 1j)


def test_exact_window_passes_and_one_sample_short_fails(tmp_path):
    exact = timeline(extra=0)
    measure(tmp_path, twotone_columns(exact), exact)
    short = timeline(extra=-1)
    with pytest.raises(fft.FftError, match="short of the"):
        measure(tmp_path, twotone_columns(short), short)


def test_tone_off_the_grid_fails(tmp_path):
    time = timeline()
    columns = twotone_columns(time)
    columns["vif"] = 0.4 + wave(time, (66e6, 20e-3), (75e6, 20e-3), (55e6, 8e-6), (85e6, 8e-6))
    with pytest.raises(fft.FftError, match="does not stand"):
        measure(tmp_path, columns)


def test_frequency_off_the_grid_is_refused():
    spectrum = fft.Spectrum(np.zeros(10000), twotone.WINDOW)
    with pytest.raises(fft.FftError, match="off the"):
        spectrum.index(66e6)
    with pytest.raises(fft.FftError, match="outside"):
        spectrum.index(30e9)


@pytest.mark.parametrize("level_db, clear", [(19.9, False), (20.1, True)])
def test_clearance_just_either_side(level_db, clear):
    time = timeline()
    span, _ = fft.window(time, twotone.WINDOW)
    samples = wave(time, (65e6, 1.0), (70e6, 10 ** (-level_db / 20)))[span]
    spectrum = fft.Spectrum(samples, twotone.WINDOW)
    assert spectrum.clear(spectrum.index(65e6)) is clear
    if not clear:
        with pytest.raises(fft.FftError):
            spectrum.tone(65e6)


def test_uneven_samples_fail():
    time = timeline()
    time[100] += STEP / 4
    with pytest.raises(fft.FftError, match="evenly"):
        fft.window(time, twotone.WINDOW)


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(fft.FftError, match="missing"):
        fft.read_table(tmp_path / "none.dat", twotone.COLUMNS)
    assert twotone.main(["--dir", str(tmp_path)]) == 2
    assert ripple.main(["--dir", str(tmp_path)]) == 2
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("text, says", [
    ("", "empty"),
    ("time vif vrf irf vsource\n1 2 3 4 5\n2 3 4 5 6\n", "no column isupply"),
    ("time vif vrf irf vsource isupply\n1 2 3 4 5 6\n2 3 x 5 6 7\n", "not a row of numbers"),
    ("time vif vrf irf vsource isupply\n1 2 3 4 5 6\n2 3 4 5\n", "fields"),
    ("time vif vrf irf vsource isupply\n1 2 3 4 5 nan\n2 3 4 5 6 7\n", "not finite"),
    ("time vif vrf irf vsource isupply\n1 2 3 4 5 6\n", "fewer than two"),
])
def test_garbled_file_fails(tmp_path, text, says):
    (tmp_path / twotone.FILE).write_text(text)
    with pytest.raises(fft.FftError, match=says):
        fft.read_table(tmp_path / twotone.FILE, twotone.COLUMNS)


def test_twotone_main_prints_the_figures(tmp_path, capsys):
    write(tmp_path / twotone.FILE, timeline(), twotone_columns(timeline()))
    assert twotone.main(["--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert set(printed) == {"gain_db", "iip3_dbm", "idd_ma", "s11_db"}
    assert float(printed["idd_ma"]) == pytest.approx(4.2, rel=1e-4)


# ripple

def ripple_columns(time, output, supply=10e-3):
    return {"vif": 2e-3 + wave(time, *output, (2100e6, 1e-3), (4200e6, 2e-4)),
            "vsupply": 3.3 + wave(time, (20e6, supply, 0.2))}


def rejection(tmp_path, output, supply=10e-3):
    time = START + 40e-12 * np.arange(1251)
    path = write(tmp_path / ripple.FILE, time, ripple_columns(time, output, supply))
    return ripple.rejection(fft.read_table(path, ripple.COLUMNS))


def test_ripple_matches_the_hand_figure(tmp_path):
    value, detail = rejection(tmp_path, [(20e6, 1e-6, 1.3)])
    assert value == pytest.approx(20 * math.log10(10e-3 / 1e-6), abs=1e-6)
    assert detail["clear"]


@pytest.mark.parametrize("output, expected", [
    ([(20e6, 1e-8), (40e6, 3e-7)], 3e-7),
    ([(20e6, 3e-7), (40e6, 1e-7)], 3e-7),
], ids=["neighbour_larger", "bin_larger"])
def test_ripple_in_the_floor_is_bounded_in_either_order(tmp_path, output, expected):
    value, detail = rejection(tmp_path, output)
    assert not detail["clear"]
    assert value == pytest.approx(20 * math.log10(10e-3 / expected), abs=1e-6)


def test_ripple_one_sample_short_fails(tmp_path):
    time = START + 40e-12 * np.arange(1249)
    path = write(tmp_path / ripple.FILE, time, ripple_columns(time, [(20e6, 1e-6)]))
    with pytest.raises(fft.FftError, match="short of the"):
        ripple.rejection(fft.read_table(path, ripple.COLUMNS))


def test_ripple_without_supply_ripple_fails(tmp_path):
    with pytest.raises(fft.FftError, match="supply ripple"):
        rejection(tmp_path, [(20e6, 1e-6)], supply=0.0)


def test_ripple_garbled_file_fails(tmp_path):
    (tmp_path / ripple.FILE).write_text("time vif\n1 2\n2 3\n")
    with pytest.raises(fft.FftError, match="no column vsupply"):
        fft.read_table(tmp_path / ripple.FILE, ripple.COLUMNS)
