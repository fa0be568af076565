import pytest

from placemix.sizing import sweeps

DIVIDER = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"


def test_runs_use_klu(tmp_path):
    log = sweeps.simulate(DIVIDER, tmp_path / "run")
    assert "Using KLU as Direct Linear Solver" in log
    assert "v(b) = 7.500000e-01" in log
    assert (tmp_path / "run" / "run.sp").read_text().splitlines()[:2] == ["divider", ".options klu"]


def test_failed_run_fails(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.simulate(DIVIDER.replace("R2 b 0 3k", "R2 b 0 nosuchvalue"), tmp_path / "run")
