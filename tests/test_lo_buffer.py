import re
from pathlib import Path

import pytest

from placemix import netlist, pdk
from placemix.blocks import lo_buffer
from placemix.checks import layout as check
from placemix.primitives import draw
from placemix.sizing.mixer import load_record

ROOT = Path(__file__).resolve().parents[1]
ROUTES = [route for route in check.load_routes(ROOT / "design" / "routes.toml") if route["cell"] == "lo_buffer"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    layout = pdk.new_layout()
    top = lo_buffer.build(layout, load_record())
    path = tmp_path_factory.mktemp("lo_buffer") / "lo_buffer.gds"
    layout.write(str(path))
    return layout, top, path


def test_block_builds(built):
    layout, top, path = built
    assert top.name == "lo_buffer"
    assert path.stat().st_size > 0


def test_top_pins_are_the_ports(built):
    layout, top, path = built
    assert sorted(draw.pins(top)) == sorted(lo_buffer.PORTS)
    assert sorted(draw.pins(top)) == sorted("VCC VSS LOP LON QBP QBN TAIL VLB".split())


def test_outputs_right_inputs_left(built):
    layout, top, path = built
    box = top.bbox()
    for name in ("QBP", "QBN"):
        assert draw.pin(top, name)[1].right == box.right
    for name in ("LOP", "LON"):
        assert draw.pin(top, name)[1].left == box.left


def test_layout_check_passes_with_the_route(built):
    layout, top, path = built
    assert [(route["nets"], route["layer"], route["plane"]) for route in ROUTES] == [(["QBP", "QBN"], "Metal2", "Metal1")]
    findings, counts = check.check([path], ROUTES)
    assert findings == []
    assert counts["routes"] == 1 and counts["devices"] > 0


def test_every_subcircuit_defined_once():
    text = netlist.lo_buffer_netlist(load_record())
    defined = re.findall(r"^\.subckt (\S+)", text, re.MULTILINE)
    used = {line.split()[-1] for line in text.splitlines() if line.startswith("X") and "=" not in line}
    assert len(defined) == len(set(defined))
    assert used <= set(defined)
    assert not {"rppd_pair_load", "rppd_pair_bias", "hbt_quad"} & set(defined)
