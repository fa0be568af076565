import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from placemix import pdk
from placemix.checks import balance
from placemix.checks.connectivity import Nets, read, region

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MAGIC_PLANES = {"Metal1": "allm1", "Metal2": "allm2", "Metal3": "allm3", "Metal4": "allm4", "Metal5": "allm5", "TopMetal1": "allm6"}


def run(name, *pairs):
    arguments = [str(CASES / name)]
    for pair in pairs:
        arguments += ["--pair", *pair.split()]
    return balance.main(arguments)


def test_equal_pair_passes(capsys):
    assert run("balance_c.spice", "A B") == 0
    assert "| A B | 10.000 | 10.000 | 0.00 |" in capsys.readouterr().out


@pytest.mark.parametrize("pair", ["C A", "A C"])
def test_capacitance_just_past_limit_fails(pair, capsys):
    assert run("balance_c.spice", "A B", pair) == 1
    out = capsys.readouterr().out
    assert f"| {pair} |" in out and "| 5.10 |" in out
    assert out.splitlines()[-1].startswith("balance FAIL: 1 of 2 pairs")


@pytest.mark.parametrize("pair", ["D A", "A D"])
def test_capacitance_just_inside_limit_passes(pair, capsys):
    assert run("balance_c.spice", pair) == 0
    assert "| 4.90 |" in capsys.readouterr().out


def test_names_compare_without_case():
    assert run("balance_c.spice", "a b") == 0


def test_coupling_counts_on_both_members():
    rows = balance.check(CASES / "balance_c.spice", [("A", "B")])
    assert rows[0].farads == pytest.approx((10e-15, 10e-15))


def test_resistance_is_effective_not_summed():
    rows = balance.check(CASES / "balance_rc.spice", [("P", "N")])
    assert rows[0].ohms == pytest.approx((110.0, 110.0), rel=1e-6)
    assert rows[0].farads == pytest.approx((10e-15, 10e-15))
    assert rows[0].passed


@pytest.mark.parametrize("pair", ["Q S", "S Q"])
def test_resistance_just_past_limit_fails(pair):
    assert run("balance_rc.spice", pair) == 1


@pytest.mark.parametrize("pair", ["Q T", "T Q"])
def test_resistance_just_inside_limit_passes(pair):
    assert run("balance_rc.spice", pair) == 0


def test_resistance_on_one_member_only_fails(tmp_path):
    path = tmp_path / "one_side.spice"
    path.write_text(".subckt one_side A B VSS\nRw0 A A__a_1_1t0 10\nCw0 A__a_1_1t0 VSS 5f\nCw1 A VSS 5f\nCw2 B VSS 10f\n.ends\n")
    assert balance.main([str(path), "--pair", "A", "B"]) == 1


def test_missing_net_fails(capsys):
    assert run("balance_c.spice", "A B", "A E") == 2
    assert "no net E" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["balance_no_value.spice", "balance_bad_value.spice", "balance_unknown_line.spice",
                                  "balance_cut.spice", "balance_empty.spice"])
def test_garbled_or_empty_netlist_fails(name, capsys):
    assert run(name, "A B") == 2
    assert capsys.readouterr().out.startswith("balance ERROR")


def test_missing_file_fails(tmp_path, capsys):
    assert balance.main([str(tmp_path / "absent.spice"), "--pair", "A", "B"]) == 2
    assert "no such file" in capsys.readouterr().out


def test_command_line():
    done = subprocess.run([sys.executable, "-m", "placemix.checks.balance", str(CASES / "balance_c.spice"),
                           "--pair", "A", "C"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1] == "balance FAIL: 1 of 1 pairs past 5 % (A C)"


def kit_coefficients():
    """Nominal parasitic coefficients of the kit's Magic extraction style, aF/um2 and aF/um."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / pdk.KIT / "libs.tech" / "magic" / f"{pdk.KIT}-extract.tech"
    assert path.is_file(), f"{path} is missing"
    text = path.read_text()
    nominal = re.search(r"^variants \(\)\n(.*?)^variants ", text, re.M | re.S)
    assert nominal, f"{path} has no nominal variant"
    found = {}
    for keyword, plane, *values in re.findall(r"^ *(defaultareacap|defaultperimeter|defaultsidewall) +(allm\d) +metal\d +(\S+)(?: +(\S+))?",
                                               nominal[1], re.M):
        found[keyword, plane] = tuple(float(value) for value in values if value)
    halo = re.search(r"^ *sidehalo +(\S+)", text, re.M)
    assert halo, f"{path} has no sidehalo"
    return found, float(halo[1])


def hand_estimate(gds, net):
    """Area and fringe capacitance of the net's metal to substrate, and sidewall coupling to every other
    shape on the same layer within the side halo, in fF."""
    coefficients, halo = kit_coefficients()
    layout, top = read(gds)
    nets = Nets(layout, top)
    dbu = layout.dbu
    ground = lateral = 0.0
    for layer, plane in MAGIC_PLANES.items():
        own = nets.shapes(net, layer)
        if own.is_empty():
            continue
        (area,), (fringe,) = coefficients["defaultareacap", plane], coefficients["defaultperimeter", plane]
        side, offset = coefficients["defaultsidewall", plane]
        ground += own.area() * dbu**2 * area + own.perimeter() * dbu * fringe
        others = region(layout, top, layer) - own
        for pair in own.separation_check(others, round(halo / dbu), False, db.Metrics.Projection).each():
            lateral += side * pair.first.length() * dbu / (pair.distance() * dbu + offset)
    return ground / 1000, lateral / 1000


def test_hand_estimate_of_hbt_quad_ifp(tmp_path):
    environment = {**os.environ, "PDK": pdk.KIT}
    subprocess.run([sys.executable, "-m", "placemix.build", "--out", str(tmp_path / "build"), "hbt_quad"],
                   cwd=ROOT, env=environment, check=True, capture_output=True, timeout=300)
    (tmp_path / "quad.toml").write_text(
        f'kind = "analog"\nkit = "{pdk.KIT}"\n[library]\ncells = ["hbt_quad"]\n'
        f'layout = "{tmp_path}/build/gds/{{cell}}.gds"\nschematic = "{tmp_path}/build/netlist/{{cell}}.spice"\n'
        '[[cell]]\nname = "hbt_quad"\nports = "IFP IFN LOP LON RFP RFN VSS"\n')
    # run from the temporary folder, so that build/extracted of the project is left alone
    done = subprocess.run(["signoff", "extract", "quad.toml", "hbt_quad"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr

    row, = balance.check(tmp_path / "build" / "extracted" / "hbt_quad.spice", [("IFP", "IFN")])
    extracted = row.farads[0] * 1e15
    ground, lateral = hand_estimate(tmp_path / "build" / "gds" / "hbt_quad.gds", "IFP")
    print(f"IFP: extracted {extracted:.3f} fF, hand {ground + lateral:.3f} fF ({ground:.3f} to substrate, {lateral:.3f} lateral)")
    assert ground + lateral == pytest.approx(extracted, rel=0.3)
