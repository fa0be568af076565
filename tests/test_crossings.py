from pathlib import Path

import pytest

from placemix.measure import crossings
from placemix.netlist import benches

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ROWS = [{"name": "vce_max", "figure": "op.vce_max_v", "max": 1.5}]


def result(crossing, mode, value):
    return {"crossing": crossing, "mode": mode, "figures": {"vce_max_v": value}}


def test_value_at_the_limit_passes():
    misses, worst = crossings.judge([result("fast_cold", 1, 1.5)], ROWS)
    assert misses == []
    assert worst[("vce_max", "max")] == (1.5, "fast_cold", 1)


def test_value_just_past_the_limit_misses():
    misses, _ = crossings.judge([result("fast_cold", 1, 1.5001)], ROWS)
    assert len(misses) == 1 and "fast_cold mode 1" in misses[0]


@pytest.mark.parametrize("order", [(1.2, 1.4), (1.4, 1.2)])
def test_worst_of_two_in_either_order(order):
    results = [result("slow_hot", 1, order[0]), result("slow_hot", 2, order[1])]
    _, worst = crossings.judge(results, ROWS)
    assert worst[("vce_max", "max")][0] == 1.4


@pytest.mark.parametrize("order", [(-9.0, -12.0), (-12.0, -9.0)])
def test_lower_bound_picks_the_least(order):
    rows = [{"name": "gain", "figure": "op.gain_db", "min": -10}]
    results = [{"crossing": "x", "mode": mode, "figures": {"gain_db": value}}
               for mode, value in enumerate(order, 1)]
    misses, worst = crossings.judge(results, rows)
    assert worst[("gain", "min")][0] == -12.0
    assert len(misses) == 1


def test_missing_figure_fails():
    with pytest.raises(crossings.CrossingError, match="printed no vce_max_v"):
        crossings.judge([{"crossing": "x", "mode": 1, "figures": {}}], ROWS)


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError, match="not a number"):
        crossings.figures("vce_max_v = 1.2.3\n")


def test_plan_without_crossings_fails(tmp_path):
    path = tmp_path / "plan.toml"
    path.write_text('bench = "b.sp"\nschematic = "s.spice"\nmodes = [1]\n')
    with pytest.raises(crossings.CrossingError, match="lacks crossing"):
        crossings.load_plan(path)


def test_crossing_without_a_corner_fails(tmp_path):
    path = tmp_path / "plan.toml"
    path.write_text('bench = "b.sp"\nschematic = "s.spice"\nmodes = [1]\n'
                    '[[crossing]]\nname = "x"\nmos = "ff"\ntemp = 27\nvdd = 3.3\n')
    with pytest.raises(crossings.CrossingError, match="lacks hbt res cap"):
        crossings.load_plan(path)


def test_missing_plan_exits_two(tmp_path):
    assert crossings.main(["--plan", str(tmp_path / "none.toml")]) == 2


def test_limits_without_a_bench_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gain"\nfigure = "twotone.gain_db"\nmin = 0\n')
    with pytest.raises(crossings.CrossingError, match="no binding row"):
        crossings.bench_rows(path, "op")


def plan_for(tmp_path, case):
    schematic = (CASES / f"{case}.spice").read_text()
    (tmp_path / "op.sp").write_text(benches.op_deck(schematic))
    (tmp_path / "block.spice").write_text(schematic)
    plan = tmp_path / "plan.toml"
    plan.write_text(f'bench = "{tmp_path / "op.sp"}"\nschematic = "{tmp_path / "block.spice"}"\n'
                    'modes = [3]\n[[crossing]]\nname = "passives_fast"\nmos = "ss"\nhbt = "wcs"\n'
                    'res = "bcs"\ncap = "bcs"\ntemp = 27\nvdd = 3.3\n')
    return plan


@pytest.mark.parametrize("case, code", [("op_one_hbt_within", 0), ("op_one_hbt_past", 1)])
def test_run_on_a_case(tmp_path, capsys, case, code):
    plan = plan_for(tmp_path, case)
    assert crossings.main(["--plan", str(plan), "--limits", str(ROOT / "signoff" / "micromixer.limits.toml"),
                           "--work", str(tmp_path / "runs")]) == code
    assert "crossings: 1 runs" in capsys.readouterr().out


def settled_folder(folder, last):
    folder.mkdir()
    (folder / "startup.dat").write_text("".join(f"{t * 1e-7:.3e} {1e-3 if t > 10 else 0}\n" for t in range(30))
                                        + f"3.0e-6 {last}\n")
    (folder / "startup_op.dat").write_text("1e-3\n")
    return folder


def test_post_module_adds_its_figures(tmp_path):
    text = crossings.post_output("placemix.measure.startup", settled_folder(tmp_path / "run", 1e-3))
    # 1 mA step between 1.0 us and 1.1 us, into the 2 % band at 98 % of the step
    assert crossings.figures(text) == {"settle_ns": 98.0}


def test_post_module_unsettled_gives_the_window(tmp_path):
    text = crossings.post_output("placemix.measure.startup", settled_folder(tmp_path / "run", 0.5e-3))
    assert crossings.figures(text)["settle_ns"] > 1000


def test_post_module_that_fails_fails(tmp_path):
    folder = settled_folder(tmp_path / "run", 1e-3)
    (folder / "startup_op.dat").write_text("garbled\n")
    with pytest.raises(crossings.CrossingError, match="placemix.measure.startup failed"):
        crossings.post_output("placemix.measure.startup", folder)
