import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from placemix import netlist
from placemix.sizing import mixer, sweeps
from placemix.sizing.mixer import __main__ as command

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "design" / "micromixer.toml"
BENCH = {"source_ohm": 50, "load_ohm": 200, "switching_efficiency": 0.85, "lo_lift_v": 0.15}


class FlatJunction:
    def __init__(self, vbe=0.9, vt=0.025852):
        self.vbe, self.vt = vbe, vt

    def at(self, current):
        return self.vbe


def test_gain_by_hand():
    # 2/pi * 0.85 * (450 || 100) / 30 = 1.4758, +3.38 dB
    junction = FlatJunction()
    half = 1.55e-3
    values = {"emitter": 60 - junction.vt / half, "load": 450}
    figures = mixer.gain(half, junction, values, BENCH)
    assert figures["input_resistance_ohm"] == pytest.approx(30)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(1.4758), abs=0.01)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(20 / 80), abs=0.01)


def test_gain_sees_half_the_differential_load():
    junction = FlatJunction()
    values = {"emitter": 60 - junction.vt / 1.55e-3, "load": 1e12}
    assert mixer.gain(1.55e-3, junction, values, BENCH)["gain_db"] == pytest.approx(
        20 * math.log10(2 / math.pi * 0.85 * 100 / 30), abs=0.01)


def two_tone_iip3(half, emitter, vt, nx, source, amplitude=2e-3):
    node = mixer.input_stage(half, emitter, vt, nx)
    rest = node(0.0)
    samples = 200
    time = np.arange(samples) / samples
    drive = amplitude * (np.cos(2 * np.pi * 9 * time) + np.cos(2 * np.pi * 11 * time))
    current = np.array([brentq(lambda signal: signal * source + node(signal) - rest - value,
                               -0.9 * half, 0.9 * half, xtol=1e-16) for value in drive])
    spectrum = np.abs(np.fft.rfft(current)) / samples * 2
    fundamental, product = spectrum[9], spectrum[7]
    power_dbm = 10 * math.log10(amplitude ** 2 / (8 * source) / 1e-3)
    return power_dbm + 20 * math.log10(fundamental / product) / 2


@pytest.mark.parametrize("half", [0.6e-3, 1.55e-3])
def test_iip3_against_a_two_tone_calculation(half):
    vt = mixer.thermal_voltage(27)
    estimate, _ = mixer.input_stage_iip3(half, 47.0, vt, 16, 50)
    assert estimate == pytest.approx(two_tone_iip3(half, 47.0, vt, 16, 50), abs=0.3)


def test_iip3_rises_with_emitter_degeneration():
    vt = mixer.thermal_voltage(27)
    low, _ = mixer.input_stage_iip3(1.55e-3, 20.0, vt, 16, 50)
    high, _ = mixer.input_stage_iip3(1.55e-3, 60.0, vt, 16, 50)
    assert high > low


def test_quasi_static_input_resistance():
    vt = mixer.thermal_voltage(27)
    _, resistance = mixer.input_stage_iip3(1.55e-3, 47.0, vt, 16, 50)
    assert resistance == pytest.approx((vt / 1.55e-3 + 47.0) / 2, rel=0.01)


def stage_result(vce, quad_lo_min, q1_lo_max=None):
    return {"vce": {"q1": vce["q1"], "quad": vce["quad"]}, "quad_lo_min": quad_lo_min,
            "q1_lo_max": vce["q1"] if q1_lo_max is None else q1_lo_max}


BUDGET = {"vce_max_v": 1.5, "quad_floor_v": 0.45, "input_floor_v": 0.5}


@pytest.mark.parametrize("order", [1, -1])
def test_margin_takes_the_worst_corner_in_either_order(order):
    results = [stage_result({"q1": 0.9, "quad": 1.0}, 0.8),
               stage_result({"q1": 0.7, "quad": 1.42}, 0.6)][::order]
    assert mixer.margin(results, BUDGET) == pytest.approx(0.08)


@pytest.mark.parametrize("order", [1, -1])
def test_margin_takes_the_lowest_floor_in_either_order(order):
    results = [stage_result({"q1": 0.9, "quad": 1.0}, 0.47),
               stage_result({"q1": 0.53, "quad": 1.0}, 0.8)][::order]
    assert mixer.margin(results, BUDGET) == pytest.approx(0.02)


CORE = {"input_nx": 8, "input_units": 2, "bias_nx": 1, "quad_nx": 2}
CORNER = {"emitter": 40.0, "load": 450.0, "current_factor": 1.0}


@pytest.mark.parametrize("order", [1, -1])
def test_margin_holds_q1_under_the_bound_at_the_lo_peak(order):
    results = [stage_result({"q1": 1.2, "quad": 1.0}, 0.8, q1_lo_max=1.44),
               stage_result({"q1": 0.9, "quad": 1.3}, 0.8)][::order]
    assert mixer.margin(results, BUDGET) == pytest.approx(0.06)


def test_tap_follows_the_base_line():
    assert mixer.quad_base(1.7, 3.3, 0.0) == pytest.approx(1.7)
    assert mixer.quad_base(1.7, 3.3, 1.0) == pytest.approx(3.3)
    assert mixer.quad_base(1.7, 3.3, 0.625) == pytest.approx(2.7)


def test_quad_share_balances_the_extremes():
    junction = FlatJunction()
    corners = [(junction, CORNER, 3.0), (junction, CORNER, 3.6)]
    share, score = mixer.quad_share([1e-3], corners, CORE, BENCH, BUDGET)
    # base line 1.88 V, q1 = s (vcc - 1.88), quad = (1 - s) (vcc - 1.88) + 0.45, lift 0.15 V;
    # input floor at 3.0 V: 1.12 s - 0.5, q1 at the lo peak at 3.6 V: 1.35 - 1.72 s, equal at s = 0.651
    assert share == pytest.approx(0.651, abs=0.006)
    assert score == pytest.approx(0.230, abs=0.006)


@pytest.mark.parametrize("order", [1, -1])
def test_quad_share_takes_the_worst_mode_in_either_order(order):
    junction = FlatJunction()
    corners = [(junction, CORNER, 3.0), (junction, CORNER, 3.6)]
    halves = [1e-3, 0.4e-3][::order]
    both = mixer.quad_share(halves, corners, CORE, BENCH, BUDGET)
    single = [mixer.quad_share([half], corners, CORE, BENCH, BUDGET)[1] for half in halves]
    assert both[1] <= min(single) + 1e-9


def test_quad_share_outside_the_range_fails():
    # an input floor above every reachable VCE pushes the best share to the top of the range
    with pytest.raises(mixer.SizingError, match="no divider share"):
        mixer.quad_share([1e-3], [(FlatJunction(), CORNER, 3.0)], CORE, BENCH, {**BUDGET, "input_floor_v": 5.0})


def test_missing_targets_fail(tmp_path):
    with pytest.raises(mixer.SizingError):
        mixer.load_targets(tmp_path / "none.toml")


def test_garbled_targets_fail(tmp_path):
    path = tmp_path / "targets.toml"
    path.write_text("[core\ninput_nx = ")
    with pytest.raises(mixer.SizingError):
        mixer.load_targets(path)


def test_targets_without_a_corner_fail(tmp_path):
    text = mixer.TARGETS.read_text().replace('name = "slow_cold"\n', 'name = "cold"\n')
    path = tmp_path / "targets.toml"
    path.write_text(text)
    with pytest.raises(mixer.SizingError, match="slow_cold"):
        mixer.load_targets(path)
    assert command.main(["--targets", str(path), "--out", str(tmp_path / "record.toml")]) == 2
    assert not (tmp_path / "record.toml").exists()


def test_sweep_of_a_wrong_corner_fails(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.vbe_curve("nokit", 27, tmp_path)


def test_short_resistor_is_refused(tmp_path):
    with pytest.raises(mixer.SizingError, match="below 0.5 um"):
        mixer.rppd_length(20.0, 1.0, tmp_path)


def test_current_budget_holds_the_ceiling():
    record = tomllib.loads(RECORD.read_text())
    budget = record["budget"]
    # rppd at bcs is 10 % low, so the reference current is about 11 % high
    assert budget["current_factor_max"] == pytest.approx(1 / 0.9, abs=0.015)
    trim = record["dac"]["trim"]
    drift = max(abs(unit / trim["unit_ua"][-1] - 1) for unit in trim["unit_cold_hot_ua"])
    assert budget["reference_drift"] == pytest.approx(drift, abs=1e-4)
    assert budget["demanding_ceiling_ma"] == pytest.approx(
        5.0 / (budget["current_factor_max"] * (1 + drift) * (1 + 3 * budget["supply_sigma"])), abs=1e-3)
    assert budget["demanding_typical_ma"] <= budget["demanding_ceiling_ma"]
    assert budget["demanding_worst_ma"] <= 5.0
    assert budget["relaxed_worst_ma"] <= 2.5
    assert budget["relaxed_worst_ma"] == pytest.approx(
        trim["supply_ma"][0] * budget["current_factor_max"] * (1 + drift) * (1 + 3 * budget["relaxed_sigma"]), abs=1e-3)


def test_committed_record_is_current(tmp_path):
    record = mixer.size(mixer.load_targets(), tmp_path, netlist.block_netlist)
    mixer.write_record(record, tmp_path / "record.toml")
    assert (tmp_path / "record.toml").read_text() == RECORD.read_text()


def test_whole_units_are_counted():
    assert mixer.units(37.5e-6, 3.125e-6, "loop") == 12
    assert mixer.units(37.5e-6 * 1.0099, 3.125e-6, "loop") == 12


def test_current_off_the_unit_grid_is_refused():
    with pytest.raises(mixer.SizingError, match="no whole number"):
        mixer.units(37.5e-6 * 1.0102, 3.125e-6, "loop")


def test_falling_tail_is_refused():
    targets = mixer.load_targets()
    targets["modes"]["moderate"]["lo_buffer_ma"] = 0.5
    with pytest.raises(mixer.SizingError, match="must not fall"):
        mixer.dac_counts(targets)


@pytest.mark.parametrize("share", [0.0, 1.0, 1.2])
def test_divider_share_outside_the_divider_is_refused(tmp_path, share):
    targets = mixer.load_targets()
    reference = {"ptat_ohm": 15e3, "ctat_ohm": 120e3}
    with pytest.raises(mixer.SizingError, match="does not lie between 0 and 1"):
        mixer.bias_dac(targets, reference, share, tmp_path)


@pytest.mark.parametrize("mode, ibias_units, tail_units", [(1, 12, 22), (2, 21, 28), (3, 29, 34)])
def test_block_currents_by_mode(mode, ibias_units, tail_units):
    counts = tomllib.loads(RECORD.read_text())["dac"]["counts"]
    currents = mixer.block_currents(3.125, counts, mode)
    assert currents["ibias_ma"] == pytest.approx(ibias_units * 3.125e-3)
    assert currents["tail_ma"] == pytest.approx(tail_units * 0.025)
    fixed = (2 * 3 + 1 + 2 + 8) * 3.125e-3 + 0.025
    assert currents["bias_ma"] == pytest.approx(fixed + ibias_units * 3.125e-3)
    assert mixer.block_currents(3.125, counts, mode, 0.08)["bias_ma"] == pytest.approx(
        fixed + ibias_units * 3.125e-3 + 0.08)
