import klayout.db as db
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


def bar(left, right, bottom=0, top=2.3):
    return db.Box(pdk.um(left), pdk.um(bottom), pdk.um(right), pdk.um(top))


@pytest.mark.parametrize("swap", [False, True])
def test_metal2_bars_cut_back_to_the_wide_space(swap):
    bars = [bar(0, 0.96), bar(1.18, 2.14)]
    trimmed = rppd_single.metal2_bars(bars[::-1] if swap else bars)
    first, second = sorted(trimmed, key=lambda box: box.left)
    assert (first.left, second.right) == (0, pdk.um(2.14))
    assert second.left - first.right == pdk.um(0.24)


@pytest.mark.parametrize("gap, expected", [(0.235, 0.245), (0.24, 0.24), (0.245, 0.245)])
def test_metal2_bars_at_the_space(gap, expected):
    first, second = rppd_single.metal2_bars([bar(0, 0.96), bar(0.96 + gap, 1.92 + gap)])
    assert second.left - first.right == pdk.um(expected)


def test_metal2_bars_apart_in_height_are_kept():
    bars = [bar(0, 0.96, 0, 2.3), bar(1.18, 2.14, 2.3, 4.6)]
    assert rppd_single.metal2_bars(bars) == bars


@pytest.mark.parametrize("count", [1, 3])
def test_metal2_bars_refuse_other_than_two(count):
    with pytest.raises(ValueError):
        rppd_single.metal2_bars([bar(3 * at, 3 * at + 0.96) for at in range(count)])


@pytest.mark.parametrize("name", ["rppd_single_dac_ptat", "rppd_single_dac_divider_top",
                                  "rppd_single_dac_divider_bottom", "rppd_single_dac_sink",
                                  "rppd_single_dac_lo_base"])
def test_dac_resistor_pads_hold_the_wide_space_on_metal2(name):
    layout = pdk.new_layout()
    cell = rppd_single.build(layout, name, **cells.bias_dac_cells(cells.RECORD_VALUES)[name][1])
    metal2 = db.Region(cell.begin_shapes_rec(pdk.layer(layout, "Metal2"))).merged()
    assert metal2.count() == 2
    assert metal2.space_check(pdk.um(pdk.rule("Mn.e"))).is_empty()
