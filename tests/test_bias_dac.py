import math
import re
from pathlib import Path

import pytest

from placemix import build
from placemix.sizing import mixer, sweeps

ROOT = Path(__file__).resolve().parents[1]
RECORD = mixer.load_record(ROOT / "design" / "micromixer.toml")
MODES = {mode["number"]: name for name, mode in RECORD["modes"].items()}
TARGETS = mixer.load_targets()
THERMAL_VOLTAGE = 8.617333262e-5 * 300.15


def hand(mode):
    dac = RECORD["dac"]
    counts = dac["counts"]
    ohms = {name: part["ohm_typ"] for name, part in dac["resistors"].items()}

    # reference branch, a ptat and a vbe term across rppd
    branch = (THERMAL_VOLTAGE * math.log(dac["ratio"]) / ohms["ptat"]
              + dac["reference"]["vbe_v"] / ohms["ctat"])
    unit = branch / counts["branch"]

    # switched mirrors
    on = {1: (0, 0), 2: (1, 0), 3: (1, 1)}[mode]
    ibias = unit * (counts["ibias_base"] + on[0] * counts["ibias_step1"] + on[1] * counts["ibias_step2"])
    sink = unit * counts["feed"]
    tail = sink * (counts["tail_base"] + on[0] * counts["tail_step1"] + on[1] * counts["tail_step2"])
    core = 2 * ibias * RECORD["core"]["input_nx"] * RECORD["core"]["input_units"] / RECORD["core"]["bias_nx"]
    # the start-up's replica branch and its mirror carry about a unit each
    bias = unit * (2 * counts["branch"] + counts["startup"] + 2 + counts["feed"]) + ibias
    bias += sink * counts["lo_base"]

    # quad base divider between the input stage's base line and VCC, less the quad's base current in it
    tt = next(row for row in RECORD["headroom"] if row["mode"] == MODES[mode] and row["condition"] == "tt")
    base = tt["v_input_base"]
    bias += (base - TARGETS["dac"]["follower_vgs_v"]) / ohms["sink"]
    total = ohms["divider_top"] + ohms["divider_bottom"]
    share = ohms["divider_bottom"] / total
    base_current = dac["quad_base_current_ua"][mode - 1] * 1e-6
    vbq = base + share * (3.3 - base) - base_current * share * (1 - share) * total
    return {"unit": unit, "tail": tail, "supply": core + tail + bias, "vbq": vbq}


def simulate(mode, folder):
    counts = RECORD["dac"]["counts"]
    tails = [f"@n.xdut.xdac.x{prefix}{index}.nsg13_hv_nmos[ids]"
             for prefix, count in (("nt", counts["tail_base"]), ("nu", counts["tail_step1"]),
                                   ("nv", counts["tail_step2"]))
             for index in range(1, count + 1)]
    deck = "\n".join([
        "bias dac at tt",
        sweeps.model_lines(),
        ".temp 27",
        build.block_netlist(RECORD),
        "VCC vcc 0 3.3",
        f"VEN1 en1 0 {3.3 if mode >= 2 else 0}",
        f"VEN2 en2 0 {3.3 if mode >= 3 else 0}",
        "XDUT vcc 0 rfin lop lon ifp ifn en1 en2 micromixer",
        "RLOAD ifp ifn 200",
        ".control",
        "op",
        "let unit = abs(@n.xdut.xdac.xpa1.nsg13_hv_pmos[ids])",
        f"let tail = {' + '.join(tails)}",
        "let supply = -i(vcc)",
        "let vbq = v(xdut.vbq)",
        "print unit tail supply vbq",
        ".endc",
        ".end",
        ""])
    log = sweeps.simulate(deck, folder)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    assert {"unit", "tail", "supply", "vbq"} <= set(figures), log
    return figures


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias_dac")
    return {mode: simulate(mode, folder / f"mode_{mode}") for mode in (1, 2, 3)}


def test_reference_current_at_tt(simulated):
    assert simulated[3]["unit"] == pytest.approx(hand(3)["unit"], rel=0.05)
    assert hand(3)["unit"] == pytest.approx(RECORD["dac"]["unit_ua"] * 1e-6, rel=0.05)


@pytest.mark.parametrize("mode", [1, 2, 3])
def test_mode_currents_at_tt(simulated, mode):
    assert simulated[mode]["supply"] == pytest.approx(hand(mode)["supply"], rel=0.06)
    assert simulated[mode]["tail"] == pytest.approx(hand(mode)["tail"], rel=0.08)
    assert simulated[mode]["vbq"] == pytest.approx(hand(mode)["vbq"], rel=0.05)


def test_hand_figures_tell_the_modes_apart():
    supplies = [hand(mode)["supply"] for mode in (1, 2, 3)]
    tails = [hand(mode)["tail"] for mode in (1, 2, 3)]
    for figures, spacing in ((supplies, 0.12), (tails, 0.16)):
        for low, high in zip(figures, figures[1:]):
            assert high > low * (1 + spacing)


def test_hand_supply_is_the_record_total():
    for mode, name in MODES.items():
        assert hand(mode)["supply"] * 1e3 == pytest.approx(RECORD["modes"][name]["total_typical_ma"], rel=0.05)


def test_block_holds_no_ideal_element():
    from placemix.netlist.hbts import KIT_DEVICES, parse

    subcircuits = parse(build.block_netlist(RECORD))
    for name in ("micromixer", "mixer_core", "lo_buffer", "bias_dac", "hbt_quad"):
        for instance in subcircuits[name]["instances"]:
            assert instance["model"] in KIT_DEVICES | set(subcircuits), (name, instance)
    text = build.block_netlist(RECORD)
    elements = [line.split()[0] for line in text.splitlines()
                if line.strip() and not line.startswith(("*", ".", "+"))]
    assert elements and all(element.upper().startswith("X") for element in elements)
