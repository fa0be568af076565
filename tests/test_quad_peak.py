from pathlib import Path

import pytest

from placemix.measure import quad_peak
from placemix.measure.quad_peak import PeakError

ROOT = Path(__file__).resolve().parents[1]
TABLE = """[budget.lo_lift_v]
tt = [0.2, 0.23, 0.27]
slow_cold = [0.18, 0.21, 0.25]
fast_hot = [0.22, 0.25, 0.29]
"""


def record(tmp_path, text=TABLE):
    path = tmp_path / "record.toml"
    path.write_text(text)
    return path


def run_folder(tmp_path, text="0.8\n"):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / quad_peak.FILE).write_text(text)
    return folder


def test_lift_by_hand(tmp_path, capsys):
    folder = run_folder(tmp_path)
    assert quad_peak.main(["--dir", str(folder), "--corner", "slow_cold", "--mode", "3.0",
                           "--record", str(record(tmp_path))]) == 0
    assert capsys.readouterr().out.strip() == "vce_quad_lo_v = 0.55"


def test_mode_picks_its_own_lift_in_either_order(tmp_path):
    table = quad_peak.lifts(record(tmp_path))
    assert quad_peak.lift(table, "fast_hot", 1) == 0.22
    assert quad_peak.lift(table, "fast_hot", 3) == 0.29
    reversed_table = quad_peak.lifts(record(tmp_path, TABLE.replace("[0.22, 0.25, 0.29]", "[0.29, 0.25, 0.22]")))
    assert quad_peak.lift(reversed_table, "fast_hot", 1) == 0.29
    assert quad_peak.lift(reversed_table, "fast_hot", 3) == 0.22


def test_environment_gives_the_corner_and_mode(tmp_path, capsys, monkeypatch):
    folder = run_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_MODE", "1")
    assert quad_peak.main(["--record", str(record(tmp_path))]) == 0
    assert capsys.readouterr().out.strip() == "vce_quad_lo_v = 0.6"


@pytest.mark.parametrize("value, accepted", [(0.999, True), (1.0, False), (0.0, True), (-0.001, False)])
def test_lift_just_inside_and_past_its_range(tmp_path, value, accepted):
    path = record(tmp_path, TABLE.replace("[0.2, 0.23, 0.27]", f"[0.2, 0.23, {value}]"))
    if accepted:
        assert quad_peak.lifts(path)["tt"][2] == value
    else:
        with pytest.raises(PeakError, match="voltage from 0 to 1 V"):
            quad_peak.lifts(path)


@pytest.mark.parametrize("mode", ["0", "4", "2.5", "x"])
def test_mode_outside_the_three_fails(tmp_path, mode):
    with pytest.raises(PeakError):
        quad_peak.lift(quad_peak.lifts(record(tmp_path)), "tt", mode)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(PeakError, match="no LO lift is recorded for the corner nokit_corner"):
        quad_peak.lift(quad_peak.lifts(record(tmp_path)), "nokit_corner", 3)


@pytest.mark.parametrize("text, says", [
    ("[budget]\nsupply_sigma = 0.03\n", "no \\[budget.lo_lift_v\\] table"),
    ("[budget.lo_lift_v\ntt = [0.2]\n", "cannot read"),
    ("[budget.lo_lift_v]\ntt = [0.2, 0.23]\n", "one figure for each"),
    ("[budget.lo_lift_v]\ntt = [0.2, true, 0.27]\n", "voltage from 0 to 1 V"),
])
def test_garbled_record_fails(tmp_path, text, says):
    with pytest.raises(PeakError, match=says):
        quad_peak.lifts(record(tmp_path, text))


def test_missing_record_fails(tmp_path):
    with pytest.raises(PeakError, match="is missing"):
        quad_peak.lifts(tmp_path / "none.toml")


@pytest.mark.parametrize("text", ["", "0.8 0.7\n", "abc\n", "nan\n"])
def test_garbled_run_file_fails(tmp_path, text, capsys):
    folder = run_folder(tmp_path, text)
    assert quad_peak.main(["--dir", str(folder), "--corner", "tt", "--mode", "3",
                           "--record", str(record(tmp_path))]) == 2
    assert "quad_peak:" in capsys.readouterr().err


def test_missing_run_file_fails(tmp_path, capsys):
    assert quad_peak.main(["--dir", str(tmp_path), "--corner", "tt", "--mode", "3",
                           "--record", str(record(tmp_path))]) == 2
    assert "is missing" in capsys.readouterr().err


def test_no_corner_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    folder = run_folder(tmp_path)
    assert quad_peak.main(["--dir", str(folder), "--mode", "3", "--record", str(record(tmp_path))]) == 2
    assert "must be given" in capsys.readouterr().err


def test_committed_record_covers_the_guarded_corners():
    table = quad_peak.lifts(ROOT / "design" / "micromixer.toml")
    assert {"slow_cold", "fast_hot"} <= set(table)
