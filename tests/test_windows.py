import argparse
import re
from pathlib import Path

import pytest

from placemix import cells, netlist
from placemix.measure import sensitivity, windows
from placemix.measure.fft import FftError
from placemix.sizing import mixer

ROOT = Path(__file__).resolve().parents[1]
RECORD = mixer.load_record(ROOT / "design" / "micromixer.toml")
BENCH = "bench title\nVCC vcc 0 {vdd}\n.control\ntran 20p 240n 40n 20p\nwrdata out.dat v(vcc)\n.endc\n.end\n"
CORNER = {"name": "slow_cold", "mos": "ss", "res": "wcs", "cap": "wcs", "hbt": "wcs", "vdd": 3.0, "temp": -40}


def test_times_are_read_with_their_prefix():
    assert windows.seconds("20p") == pytest.approx(20e-12)
    assert windows.seconds("1.5n") == pytest.approx(1.5e-9)
    for text in ("20", "20x", "p20", ""):
        with pytest.raises(argparse.ArgumentTypeError):
            windows.seconds(text)


def test_deck_takes_the_new_window_and_the_corner():
    text = windows.deck(BENCH, "* cells", CORNER, 3, tran=(10e-12, 300e-9, 60e-9))
    assert "tran 1e-11 3e-07 6e-08 1e-11" in text and "tran 20p" not in text
    assert text.startswith("bench title\n")
    assert ".lib cornerHBT.lib hbt_wcs\n" in text and ".lib cornerMOShv.lib mos_ss" in text
    assert ".temp -40" in text and ".param vdd=3.0 mode=3" in text


def test_deck_keeps_its_window_when_none_is_given():
    assert "tran 20p 240n 40n 20p" in windows.deck(BENCH, "* cells", CORNER, 1)


def test_mismatch_sample_takes_the_mismatch_sections():
    text = windows.deck(BENCH, "* cells", CORNER, 3, seed=7)
    assert ".lib cornerRES.lib res_wcs_mismatch" in text and ".option seed=7" in text


@pytest.mark.parametrize("bench", [BENCH.replace("tran 20p 240n 40n 20p\n", ""),
                                   BENCH.replace("tran 20p 240n 40n 20p\n", "tran 20p 240n 40n 20p\n" * 2)],
                         ids=["none", "two"])
def test_deck_without_one_tran_line_is_refused(bench):
    with pytest.raises(FftError, match="single tran"):
        windows.deck(bench, "* cells", CORNER, 3, tran=(10e-12, 300e-9, 60e-9))


def test_quad_nx_changes_every_quad_device():
    text = sensitivity.quad_schematic(RECORD, 6)
    quad = [line for line in text.splitlines() if re.match(r"XQ[5-8][AB] ", line)]
    assert len(quad) == 8 and all("Nx=3 " in line for line in quad)
    with pytest.raises(FftError, match="halves"):
        sensitivity.quad_schematic(RECORD, 3)


def test_load_factor_changes_rc1_alone(tmp_path):
    text, length = sensitivity.load_schematic(RECORD, 2.0, tmp_path)
    pair = cells.RPPD_PAIR["rppd_pair_load"]
    assert 1.9 * pair["length"] < length < 2.3 * pair["length"]
    width = f"w={pair['width']}u"
    assert len(re.findall(rf"^XRA\d .* {width} l={length}u", text, re.MULTILINE)) == 2
    assert len(re.findall(rf"^XRB\d .* {width} l={pair['length']}u", text, re.MULTILINE)) == 2
    assert re.search(r"^XRC VCC IFP IFN VCC VSS rppd_pair_load", text, re.MULTILINE)


def test_schematic_without_rc1_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(netlist, "block_netlist", lambda record: "* no loads\n")
    with pytest.raises(FftError, match="RC1"):
        sensitivity.load_schematic(RECORD, 1.1, tmp_path)


def test_quad_halves_drop_the_second_half_in_order():
    full = netlist.block_netlist(RECORD)
    one = sensitivity.halves_schematic(RECORD, 1)
    assert set(full.splitlines()) - set(one.splitlines()) == {
        line for line in full.splitlines() if line.startswith("XQ5B ")}
    every = sensitivity.halves_schematic(RECORD, 4)
    assert not re.search(r"^XQ[5-8]B ", every, re.MULTILINE)
    assert len(re.findall(r"^XQ[5-8]A ", every, re.MULTILINE)) == 4
    for count in (0, 5):
        with pytest.raises(FftError, match="cannot lose"):
            sensitivity.halves_schematic(RECORD, count)


def test_crossings_join_the_corners():
    found = windows.corners(ROOT / "signoff" / "micromixer.limits.toml", ROOT / "benches" / "crossings.toml")
    assert {"tt", "slow_cold", "fast_hot", "fast_cold", "passives_fast"} <= set(found)
    text = windows.deck(BENCH, "* cells", found["passives_fast"], 3)
    assert ".lib cornerMOShv.lib mos_ss" in text and ".lib cornerRES.lib res_bcs" in text
    assert ".lib cornerHBT.lib hbt_wcs" in text and ".temp 27" in text


def test_specification_corner_takes_the_crossing_form():
    found = windows.corners(ROOT / "signoff" / "micromixer.limits.toml", ROOT / "benches" / "crossings.toml")
    assert found["tt"] == {"hbt": "typ", "res": "typ", "cap": "typ", "mos": "tt", "temp": 27, "vdd": 3.3}
    text = windows.deck(BENCH, "* cells", found["tt"], 3)
    assert ".option seed" not in text and ".lib cornerHBT.lib hbt_typ\n" in text
