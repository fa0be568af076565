import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from placemix import build, cells, pdk
from placemix.checks import layout as check
from placemix.checks.connectivity import read
from placemix.sizing.mixer import RECORD, load_record

ROOT = Path(__file__).resolve().parents[1]
ROUTES = check.load_routes(ROOT / "design" / "routes.toml")
CELLS = [name for name, (module, params) in cells.CELLS.items() if module != "hbt_quad"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    for folder in ("gds", "netlist"):
        (out / folder).mkdir()
    record = load_record(RECORD)
    paths = {name: build.build_primitive(out, module, name, params)
             for name, (module, params) in cells.cells(record).items()}
    return paths


def routes_of(name):
    return [route for route in ROUTES if route["cell"] == name]


def test_every_route_cell_is_declared():
    declared = sorted(route["cell"] for route in ROUTES if route["cell"].startswith("diff_route_"))
    assert declared == sorted(name for name in CELLS if name.startswith("diff_route_"))


@pytest.mark.parametrize("name", CELLS + ["hbt_quad"])
def test_cell_as_built_passes(built, name):
    findings, counts = check.check([built[name]], routes_of(name))
    assert findings == []
    assert counts["devices"] + counts["routes"] > 0


def copy(path, tmp_path, change):
    layout, top = read(path)
    top.flatten(True)
    change(layout, top)
    target = tmp_path / path.name
    layout.write(str(target))
    return target


def replace(top, index, region):
    top.shapes(index).clear()
    top.shapes(index).insert(region)


def rings(layout, top):
    return db.Region([polygon for polygon in check.tap_region(layout, top).each() if polygon.holes()])


def remove_ring(layout, top):
    activ = layout.find_layer(*pdk.LAYERS["Activ"])
    replace(top, activ, db.Region(top.shapes(activ)) - rings(layout, top))


def cut_ring(layout, top):
    activ = layout.find_layer(*pdk.LAYERS["Activ"])
    box = rings(layout, top).bbox()
    slot = db.Box(box.center().x, box.bottom - 10, box.center().x + pdk.um(0.3), box.top + 10)
    replace(top, activ, db.Region(top.shapes(activ)) - (db.Region(slot) & rings(layout, top)))


def rename_ground(layout, top):
    text = layout.find_layer(pdk.LAYERS["Metal1"][0], pdk.TEXT_DATATYPE)
    for shape in top.shapes(text).each():
        if shape.text_string == "VSS":
            shape.text_string = "VSSX"


@pytest.mark.parametrize("name", ["mirror_nmos_1to4", "mirror_pmos_1to1", "mirror_npn_1to4", "rppd_pair_bias",
                                  "cmim_array_coupling", "hbt_quad"])
@pytest.mark.parametrize("change, says", [(remove_ring, "no closed guard ring"), (cut_ring, "no closed guard ring"),
                                          (rename_ground, "is on net")])
def test_planted_ring_faults_fail(built, tmp_path, name, change, says):
    findings, _ = check.check([copy(built[name], tmp_path, change)])
    assert findings and all(says in line for line in findings)


def remove_shield(layout, top):
    metal = layout.find_layer(*pdk.LAYERS["Metal3"])
    shapes = db.Region(top.shapes(metal)).merged()
    highest = max(shapes.each(), key=lambda polygon: polygon.bbox().top)
    replace(top, metal, shapes - db.Region(highest))


def remove_plane(layout, top):
    top.shapes(layout.find_layer(*pdk.LAYERS["Metal2"])).clear()


@pytest.mark.parametrize("name", ["diff_route_straight", "diff_route_bent"])
@pytest.mark.parametrize("change, says", [(remove_shield, "shield missing beside"), (remove_plane, "plane missing")])
def test_planted_route_faults_fail(built, tmp_path, name, change, says):
    findings, _ = check.check([copy(built[name], tmp_path, change)], routes_of(name))
    assert any(says in line for line in findings)


@pytest.mark.parametrize("patch", sorted((ROOT / "tests" / "faults").glob("*.patch")))
def test_fault_patch_applies_and_says_so(patch):
    assert patch.read_text().splitlines()[0].startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
