import math
import re
from pathlib import Path

import pytest

from placemix.measure import mismatch
from placemix.netlist import bias_dac_netlist
from placemix.sizing.mixer import load_record

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VALUES = CASES / "mismatch_values.csv"
LIMITS = CASES / "mismatch_limits.toml"
HEADER = "row,where,value,unit,netlist\n"

# idd_ma in the demanding mode of the case file: 4.1, 4.2, 4.15, 4.05 mA
IDD_MEAN = 4.125
IDD_SIGMA = math.sqrt(0.0125 / 3)
# vbq_v in the demanding mode: 2.46, 2.36, 2.5, 2.52 V
VBQ_MEAN = 2.46
VBQ_SIGMA = math.sqrt(0.0152 / 3)


def run(capsys, *arguments):
    code = mismatch.main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return code, out, err


def write(path, lines):
    path.write_text(HEADER + "".join(f"{line}\n" for line in lines))
    return path


def limits(path, side, value, name="idd_demanding", mode=3):
    path.write_text(f'[[spec]]\nname = "{name}"\nfigure = "twotone.idd_ma"\n{side} = {value!r}\n'
                    f"at = {{mode = {mode}}}\n")
    return path


def samples(path, row, values, unit="mA", mode=3):
    return write(path, [f"{row},tt mode={mode:.1f} sample {index},{value!r},{unit},schematic"
                        for index, value in enumerate(values, 1)])


def test_table_of_the_case_file(capsys):
    summary = mismatch.table(mismatch.read([VALUES]))
    demanding = summary[("tt", (("mode", 3.0),))]
    assert demanding["idd_ma"] == {"count": 4, "mean": pytest.approx(IDD_MEAN),
                                   "sigma": pytest.approx(IDD_SIGMA), "min": 4.05, "max": 4.2}
    assert demanding["vbq_v"]["sigma"] == pytest.approx(VBQ_SIGMA)
    relaxed = summary[("tt", (("mode", 1.0),))]
    assert relaxed["vbq_v"] == {"count": 4, "mean": pytest.approx(2.8),
                                "sigma": pytest.approx(math.sqrt(0.02 / 3)), "min": 2.7, "max": 2.9}

    code, out, _ = run(capsys, VALUES, "--limits", LIMITS)
    assert code == 0
    assert "tt mode 3, 4 samples, schematic" in out
    assert re.search(r"^idd_ma\s+mA\s+4\.125\s+0\.06455\s+1\.56\s+4\.05\s+4\.2$", out, re.M)
    assert f"idd_demanding tt mode 3: idd_ma mean + 3 sigma {IDD_MEAN + 3 * IDD_SIGMA:.4g} mA" in out
    assert "idd_demanding tt mode 3: idd_ma worst (sample 2) 4.2 mA against max 5 mA: holds" in out
    assert "tt mode 1: idd_ma" not in out


def test_default_check_reads_the_specification(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    code, out, _ = run(capsys, VALUES)
    assert code == 0
    assert "against max 5 mA" in out


@pytest.mark.parametrize("shift, code", [(-1e-6, 1), (1e-6, 0)], ids=["past", "within"])
def test_max_three_sigma_edge(tmp_path, capsys, shift, code):
    limit = IDD_MEAN + 3 * IDD_SIGMA + shift
    result, out, _ = run(capsys, VALUES, "--limits", limits(tmp_path / "limits.toml", "max", limit))
    assert result == code
    assert "idd_demanding tt mode 3: idd_ma mean + 3 sigma 4.319 mA against max" in out
    assert ("MISSED" in out) == (code == 1)


@pytest.mark.parametrize("shift, code", [(1e-6, 1), (-1e-6, 0)], ids=["past", "within"])
def test_min_three_sigma_edge(tmp_path, capsys, shift, code):
    limit = VBQ_MEAN - 3 * VBQ_SIGMA + shift
    result, out, _ = run(capsys, VALUES, "--check", "vbq_floor:vbq_v", "--limits",
                         limits(tmp_path / "limits.toml", "min", limit, name="vbq_floor"))
    assert result == code
    assert "vbq_floor tt mode 3: vbq_v mean - 3 sigma" in out


@pytest.mark.parametrize("side, outlier, limit, code", [
    ("max", 5.001, 5.0, 1), ("max", 4.999, 5.0, 0),
    ("min", 1.999, 2.0, 1), ("min", 2.001, 2.0, 0),
], ids=["max_past", "max_within", "min_past", "min_within"])
def test_worst_sample_edge(tmp_path, capsys, side, outlier, limit, code):
    # eleven equal samples and one outlier lie 3.18 sigma apart, so the worst sample decides alone
    base = 4.5 if side == "max" else 2.5
    values = samples(tmp_path / "values.csv", "idd_ma", [base] * 5 + [outlier] + [base] * 6)
    result, out, _ = run(capsys, values, "--limits", limits(tmp_path / "limits.toml", side, limit))
    assert result == code
    assert re.search(rf"3 sigma \S+ mA against {side} \S+ mA: holds", out)
    assert f"worst (sample 6) {outlier:.4g} mA against {side}" in out


@pytest.mark.parametrize("order", [(4.3, 4.6), (4.6, 4.3)], ids=["high_last", "high_first"])
def test_worst_sample_in_either_order(tmp_path, capsys, order):
    values = samples(tmp_path / "values.csv", "idd_ma", [4.0, order[0], 4.1, order[1]])
    _, out, _ = run(capsys, values, "--limits", LIMITS)
    sample = 2 + 2 * order.index(4.6)
    assert f"worst (sample {sample}) 4.6 mA" in out


@pytest.mark.parametrize("order", [(2.1, 2.4), (2.4, 2.1)], ids=["low_last", "low_first"])
def test_lowest_sample_in_either_order(tmp_path, capsys, order):
    values = samples(tmp_path / "values.csv", "vbq_v", [2.5, order[0], 2.6, order[1]], unit="V")
    _, out, _ = run(capsys, values, "--limits", LIMITS, "--check", "vbq_floor:vbq_v")
    sample = 2 + 2 * order.index(2.1)
    assert f"worst (sample {sample}) 2.1 V against min 2 V: holds" in out


def test_two_files_and_reference_tables(tmp_path, capsys):
    other = tmp_path / "values_fast_hot.csv"
    other.write_text(VALUES.read_text().replace(",tt mode", ",fast_hot mode"))
    code, out, _ = run(capsys, VALUES, other, "--limits", LIMITS, "--rst")
    assert code == 0
    assert "fast_hot mode 3, 4 samples:" in out and ".. list-table::" in out
    assert out.count("idd_demanding ") == 4


def edit(line, text):
    def change(lines):
        lines[line] = text
    return change


def drop(line):
    def change(lines):
        del lines[line]
    return change


BAD = {
    "garbled_value": edit(3, "idd_ma,tt mode=1.0 sample 3,2.O,mA,schematic"),
    "nan_value": edit(3, "idd_ma,tt mode=1.0 sample 3,nan,mA,schematic"),
    "short_line": edit(3, "idd_ma,tt mode=1.0 sample 3,2.0"),
    "garbled_where": edit(3, "idd_ma,tt mode=1.0 sampel 3,2.0,mA,schematic"),
    "garbled_mode": edit(3, "idd_ma,tt mode=one sample 3,2.0,mA,schematic"),
    "no_row_name": edit(3, ",tt mode=1.0 sample 3,2.0,mA,schematic"),
    "sample_missing_a_figure": drop(11),
    "sample_twice": edit(3, "idd_ma,tt mode=1.0 sample 2,2.0,mA,schematic"),
    "unit_changes": edit(3, "idd_ma,tt mode=1.0 sample 3,2.0,uA,schematic"),
    "mixed_netlists": edit(3, "idd_ma,tt mode=1.0 sample 3,2.0,mA,extracted"),
    "wrong_header": edit(0, "row,where,value,unit"),
    "header_only": lambda lines: lines.__delitem__(slice(1, None)),
    "empty": lambda lines: lines.clear(),
    "one_sample": lambda lines: lines.__setitem__(slice(1, None), [
        "idd_ma,tt mode=3.0 sample 1,4.1,mA,schematic", "vbq_v,tt mode=3.0 sample 1,2.4,V,schematic"]),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_values_fail(tmp_path, capsys, name):
    lines = VALUES.read_text().splitlines()
    BAD[name](lines)
    path = tmp_path / "values.csv"
    path.write_text("".join(f"{line}\n" for line in lines))

    with pytest.raises(mismatch.MismatchError):
        mismatch.read([path])
    code, out, err = run(capsys, path, "--limits", LIMITS)
    assert code == 2
    assert out == ""
    assert err.startswith("mismatch: ")


@pytest.mark.parametrize("arguments", [
    ["missing.csv"],
    [VALUES, "--check", "idd_ma"],
    [VALUES, "--check", "no_such_row:idd_ma"],
    [VALUES, "--check", "no_limit:vbq_v"],
    [VALUES, "--check", "idd_demanding:tail_ma"],
    [VALUES, "--check", "idd_demanding:idd_ma", "--limits", "missing.toml"],
], ids=["missing_file", "check_without_figure", "unknown_row", "row_without_limit", "absent_figure",
        "missing_limits"])
def test_bad_arguments_fail(tmp_path, capsys, monkeypatch, arguments):
    monkeypatch.chdir(tmp_path)
    if "--limits" not in arguments:
        arguments = arguments + ["--limits", LIMITS]
    code, out, err = run(capsys, *arguments)
    assert code == 2
    assert out == ""
    assert err.startswith("mismatch: ")


def test_row_in_no_mode_of_the_values(tmp_path, capsys):
    code, _, err = run(capsys, VALUES, "--limits", limits(tmp_path / "limits.toml", "max", 5.0, mode=2))
    assert code == 2
    assert "no group of the values is in a mode of row idd_demanding" in err


def drained(device, netlist, net):
    # instances of that device whose drain is the net
    return {line.split()[0].lower() for line in netlist.splitlines()
            if line.startswith("X") and line.split()[1] == net and f"sg13_hv_{device}" in line}


def test_bench_sums_every_unit_on_ibias_and_tail():
    netlist = bias_dac_netlist(load_record(ROOT / "design" / "micromixer.toml"))
    deck = (ROOT / "benches" / "dac_op.sp").read_text()

    def summed(vector):
        lines = [line for line in deck.splitlines() if line.startswith(f"let {vector} =")]
        return re.findall(r"@n\.xdut\.xdac\.(\w+)\.nsg13_hv_\w+\[ids\]", "\n".join(lines))

    for vector, device, net in (("ibias", "pmos", "IBIAS"), ("tail", "nmos", "TAIL")):
        names = summed(vector)
        assert len(names) == len(set(names)), vector
        assert set(names) == drained(device, netlist, net), vector
