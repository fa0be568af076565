from pathlib import Path

import pytest

from placemix.measure import extracted
from placemix.measure.extracted import ExtractedError

CASES = Path(__file__).resolve().parent / "cases"


def block():
    return (CASES / "block_small.spice").read_text()


def test_extracted_cell_takes_the_schematic_place(tmp_path):
    (tmp_path / "core.spice").write_text((CASES / "core_extracted.spice").read_text())
    text = extracted.substitute(block(), ["core"], tmp_path)
    assert "Rw1 B.n1 B 2.5" in text
    assert "R1 A B 100" not in text
    assert text.count(".subckt core") == 1
    assert "XCORE IN OUT VSS core" in text


def test_capacitors_of_one_net_and_its_nodes_go(tmp_path):
    (tmp_path / "core.spice").write_text((CASES / "core_extracted.spice").read_text())
    text = extracted.substitute(block(), ["core"], tmp_path, bare=[("core", "B")])
    assert "Cw0 A VSS" in text
    assert "Cw1" not in text and "Cw2" not in text and "Cw3" not in text
    assert "Cw4 BB VSS" in text
    with pytest.raises(ExtractedError):
        extracted.substitute(block(), ["core"], tmp_path, bare=[("core", "OUT")])


def test_other_port_order_fails(tmp_path):
    (tmp_path / "core.spice").write_text((CASES / "core_extracted_swapped.spice").read_text())
    with pytest.raises(ExtractedError):
        extracted.substitute(block(), ["core"], tmp_path)


def test_missing_or_twice_defined_cell_fails(tmp_path):
    with pytest.raises(ExtractedError):
        extracted.substitute(block(), ["core"], tmp_path)
    (tmp_path / "core.spice").write_text((CASES / "core_extracted.spice").read_text())
    with pytest.raises(ExtractedError):
        extracted.substitute(block() + block(), ["core"], tmp_path)
    with pytest.raises(ExtractedError):
        extracted.substitute(block(), ["absent"], tmp_path)


def test_lo_drive_without_its_figures_fails(tmp_path):
    assert extracted.measure("lo_drive", tmp_path, "lo_quad_vpk = 0.3\nlo_buffer_vpk = 0.4\n") == {
        "lo_quad_vpk": 0.3, "lo_buffer_vpk": 0.4}
    with pytest.raises(ExtractedError):
        extracted.measure("lo_drive", tmp_path, "lo_quad_vpk = 0.3\n")


def test_unit_probe_finds_a_branch_a_unit():
    text = (CASES / "dac_extracted_units.spice").read_text()
    assert extracted.unit_device(text) == "x9"


def test_unit_probe_without_a_branch_a_unit_fails():
    text = (CASES / "dac_extracted_units.spice").read_text().replace("gn__a_2542", "ng__a_2542")
    with pytest.raises(ExtractedError, match="no PMOS unit"):
        extracted.unit_device(text)
    with pytest.raises(ExtractedError):
        extracted.unit_device("garbled\n")


def test_printed_figures_are_read(tmp_path):
    found = extracted.measure("dac_unit", tmp_path, "unit_ua = 3.1255\nvbq_v = 2.8012\n")
    assert found == {"unit_ua": 3.1255, "vbq_v": 2.8012}
