import pytest

from placemix import cells
from placemix.sizing import primitives

# cap_cmim, typical: fF per um2 of plate and per um of edge
AREA_FF = 1.5
EDGE_FF = 0.04


@pytest.mark.parametrize("name, part", [("rppd_pair_load", "load"), ("rppd_pair_bias", "quad_bias")])
def test_pair_resistance_matches_the_record(tmp_path, name, part):
    first, second = primitives.pair_resistance(name, tmp_path)
    assert first == pytest.approx(cells.RECORD_VALUES["resistors"][part]["ohm_typ"], rel=0.01)
    assert second == pytest.approx(first, rel=1e-6)


@pytest.mark.parametrize("name", sorted(cells.CMIM_ARRAY))
def test_array_capacitance_matches_the_plates(tmp_path, name):
    params = cells.CMIM_ARRAY[name]
    side = params["unit"]
    units = "".join(params["arrangement"]).count("A")
    expected = units * (AREA_FF * side * side + EDGE_FF * 4 * side) * 1e-15
    assert primitives.array_capacitance(name, tmp_path) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("name", sorted(cells.MIRROR))
def test_mirror_ratio_by_hand(tmp_path, name):
    params = cells.MIRROR[name]
    ratio = params["output_units"] / params["input_units"]
    measured = primitives.mirror_ratio(name, tmp_path)
    if params["device"] == "npn":
        # every base current comes from the input; beta taken as 100 or more
        assert ratio / (1 + (ratio + 1) / 100) <= measured <= ratio
    else:
        assert measured == pytest.approx(ratio, rel=0.01)


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(KeyError):
        primitives.pair_resistance("rppd_pair_absent", tmp_path)
    with pytest.raises(KeyError):
        primitives.mirror_ratio("mirror_absent", tmp_path)
