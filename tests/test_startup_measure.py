import math
import re

import numpy as np
import pytest

from placemix.measure import startup

OP = 1.2e-3
RAMP = 1e-6
NS = 1e-9
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def write(folder, time, current, op=OP):
    # same layout as ngspice wrdata
    rows = [f" {moment:.8e}\t {value:.8e}" for moment, value in zip(time, current)]
    (folder / "startup.dat").write_text("\n".join(rows) + "\n")
    (folder / "startup_op.dat").write_text(f"{op!r}\n")


def after_ramp(ratios, step=10 * NS):
    ramp = np.linspace(0, RAMP, 11)
    time = np.concatenate([ramp[:-1], RAMP + step * np.arange(len(ratios))])
    current = np.concatenate([OP * ramp[:-1] / RAMP * 3, OP * np.array(ratios)])
    return time, current


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def run(folder, capsys):
    code = startup.main(["--dir", str(folder)])
    out, err = capsys.readouterr()
    return code, out, err


def test_exponential_settle_matches_hand_figure(tmp_path, capsys):
    tau = 40 * NS
    tail = np.linspace(0, 10 * tau, 2001)
    time = np.concatenate([np.linspace(0, RAMP, 50, endpoint=False), RAMP + tail])
    current = np.concatenate([np.linspace(0, 3 * OP, 50, endpoint=False),
                              OP * (1 + np.exp(-tail / tau))])
    hand = tau * math.log(1 / 0.02) / NS

    value, settled = startup.settle_ns(time, current, OP, RAMP)
    assert settled
    assert value == pytest.approx(hand, rel=0.01)

    write(tmp_path, time, current)
    code, out, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures(out) == {"settle_ns": pytest.approx(hand, rel=0.01)}


def test_just_past_the_band():
    # 2.01 % is outside, 1.99 % is inside
    outside = startup.settle_ns(*after_ramp([1.05, 1.05, 1.0201, 1.0, 1.0]), OP, RAMP)
    inside = startup.settle_ns(*after_ramp([1.05, 1.05, 1.0199, 1.0, 1.0]), OP, RAMP)
    assert outside == (pytest.approx(20 + 10 * 0.0001 / 0.0201, rel=1e-6), True)
    assert inside == (pytest.approx(10 + 10 * 0.03 / 0.0301, rel=1e-6), True)
    assert outside[0] > 20 > inside[0]


@pytest.mark.parametrize("ratios", [
    [1.0, 1.06, 1.0, 0.96, 1.0, 1.0],
    [1.0, 0.94, 1.0, 1.04, 1.0, 1.0],
], ids=["last_below", "last_above"])
def test_last_excursion_counts(ratios):
    # crossing halfway from 4 % to 0 %, so 5 ns past the excursion at 30 ns
    assert startup.settle_ns(*after_ramp(ratios), OP, RAMP) == (pytest.approx(35), True)


def test_never_settles(tmp_path, capsys):
    time, current = after_ramp([1.1, 1.0, 1.08, 1.0, 1.0, 1.05])
    assert startup.settle_ns(time, current, OP, RAMP) == (pytest.approx(50), False)

    write(tmp_path, time, current)
    code, out, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures(out) == {"settle_ns": 50}
    assert "startup: not settled within 50 ns, last current 1.26 mA against 1.2 mA" in out


def test_inside_at_the_ramp_end():
    assert startup.settle_ns(*after_ramp([1.01, 0.99, 1.0, 1.0]), OP, RAMP) == (0, True)


def test_samples_before_the_ramp_end_do_not_count():
    time = np.array([0.0, 0.5, 0.999, 1.0, 1.01, 1.02]) * 1e-6
    ratios = np.array([0.0, 2.0, 0.5, 1.01, 1.0, 1.0])
    assert startup.settle_ns(time, OP * ratios, OP, RAMP) == (0, True)

    ratios[3] = 1.04
    assert startup.settle_ns(time, OP * ratios, OP, RAMP) == (pytest.approx(5), True)


def test_repeated_time_point_is_accepted(tmp_path):
    time, current = after_ramp([1.1, 1.0, 1.0])
    # ngspice repeats the breakpoint at the ramp end
    time = np.insert(time, 11, time[10])
    current = np.insert(current, 11, OP * 1.03)
    write(tmp_path, time, current)
    assert startup.settle_ns(*startup.read(tmp_path)[:2], OP, RAMP) == (pytest.approx(10 / 3),
                                                                         True)


def write_good(folder):
    write(folder, *after_ramp([1.1, 1.0, 1.0]))


def remove(name):
    def change(folder):
        (folder / name).unlink()
    return change


def replace(name, text):
    def change(folder):
        (folder / name).write_text(text)
    return change


def edit_line(index, text):
    def change(folder):
        path = folder / "startup.dat"
        rows = path.read_text().splitlines()
        rows[index] = text
        path.write_text("\n".join(rows) + "\n")
    return change


BAD = {
    "no_current_file": remove("startup.dat"),
    "no_op_file": remove("startup_op.dat"),
    "empty_current_file": replace("startup.dat", ""),
    "blank_op_file": replace("startup_op.dat", "\n"),
    "one_column": edit_line(4, " 4.0e-07"),
    "three_columns": edit_line(4, " 4.0e-07 1.0e-03 2.0e-03"),
    "word_for_a_number": edit_line(4, " 4.0e-07 abc"),
    "nan_current": edit_line(4, " 4.0e-07 nan"),
    "infinite_time": edit_line(12, " inf 1.2e-03"),
    "op_two_numbers": replace("startup_op.dat", "1.2e-03 1.3e-03\n"),
    "op_garbled": replace("startup_op.dat", "idd_op\n"),
    "op_nan": replace("startup_op.dat", "nan\n"),
    "decreasing_time": edit_line(5, " 3.0e-07 1.0e-03"),
    "zero_op": replace("startup_op.dat", "0\n"),
    "negative_op": replace("startup_op.dat", "-1.2e-03\n"),
    "ends_before_ramp": replace("startup.dat", " 0.0 0.0\n 5.0e-07 6.0e-04\n 9.9e-07 1.2e-03\n"),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_input_fails(tmp_path, capsys, name):
    write_good(tmp_path)
    BAD[name](tmp_path)
    with pytest.raises(startup.MeasureError):
        startup.read(tmp_path, RAMP)

    code, out, err = run(tmp_path, capsys)
    assert code == 2
    assert "settle_ns" not in out
    assert err.startswith("startup: ")


def test_ends_before_ramp_fails_in_settle_ns():
    with pytest.raises(startup.MeasureError, match="before the ramp end"):
        startup.settle_ns([0, 0.5e-6, 0.9e-6], [0, OP, OP], OP, RAMP)


def test_good_input_passes_the_bad_input_checks(tmp_path, capsys):
    write_good(tmp_path)
    assert run(tmp_path, capsys)[0] == 0


def test_folder_from_signoff_dir(tmp_path, capsys, monkeypatch):
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    write(run_folder, *after_ramp([1.04, 1.0, 1.0]))
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    monkeypatch.chdir(tmp_path)

    assert startup.main([]) == 0
    assert figures(capsys.readouterr().out) == {"settle_ns": pytest.approx(5)}
