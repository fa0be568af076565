import pytest

from placemix import cells, pdk
from placemix.primitives import draw, hbt_quad, rppd_single

SIZES = cells.mixer_core_cells(cells.RECORD_VALUES)["rppd_single_emitter"][1]


def test_single_resistor_pins_and_schematic():
    layout = pdk.new_layout()
    cell = rppd_single.build(layout, "rppd_single_emitter", **SIZES)
    assert sorted(draw.pins(cell)) == ["A1", "A2", "VSS"]
    assert draw.pin(cell, "A1")[1].center().y < draw.pin(cell, "A2")[1].center().y
    lines = [line for line in rppd_single.schematic("rppd_single_emitter", **SIZES).splitlines()
             if line.startswith("X")]
    assert [line.split()[1:3] for line in lines] == [["A1", "A2"], ["VSS", "VSS"], ["VSS", "VSS"]]


@pytest.mark.parametrize("change", [{"width": 0.4}, {"length": 0.823}, {"bends": 2}, {"bends": 4}, {"bends": 6},
                                    {"bends": 7}, {"bends": -1}, {"bends": 3.0}, {"bends": True}, {"bends": "3"}])
def test_single_resistor_refuses_bad_sizes(change):
    with pytest.raises(ValueError):
        rppd_single.schematic("bad", **{**SIZES, **change})


@pytest.mark.parametrize("bends", [1, 3, 5])
def test_bent_single_resistor_has_both_pads_below(bends):
    layout = pdk.new_layout()
    cell = rppd_single.build(layout, f"bent_{bends}", width=0.5, length=4.0, bends=bends)
    first, second = draw.pin(cell, "A1")[1], draw.pin(cell, "A2")[1]
    assert first.right < second.left
    assert max(first.top, second.top) < cell.bbox().center().y
    assert f"b={bends}" in rppd_single.schematic(f"bent_{bends}", width=0.5, length=4.0, bends=bends)


def test_neighbouring_metals_only_share_a_via():
    assert pdk.via_between("Metal2", "Metal3") == "Via2"
    for lower, upper in (("Metal3", "Metal2"), ("Metal1", "Metal3"), ("Metal5", "TopMetal1")):
        with pytest.raises(ValueError):
            pdk.via_between(lower, upper)


def test_quad_schematic_takes_its_name_and_refuses_odd_nx():
    text = hbt_quad.schematic("quad_copy", nx=4)
    assert text.splitlines()[1].startswith(".subckt quad_copy ")
    assert "Nx=2" in text
    with pytest.raises(ValueError):
        hbt_quad.schematic("quad_copy", nx=3)
