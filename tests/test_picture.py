import subprocess
import sys
from pathlib import Path

import klayout.lay as lay
import pytest

from placemix import picture

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def quad(tmp_path_factory):
    path = ROOT / "build" / "gds" / "hbt_quad.gds"
    if path.is_file():
        return path
    folder = tmp_path_factory.mktemp("build")
    subprocess.run([sys.executable, "-m", "placemix.build", "--out", str(folder), "hbt_quad"],
                   cwd=ROOT, check=True, capture_output=True, timeout=300)
    return folder / "gds" / "hbt_quad.gds"


def test_hbt_quad(quad, tmp_path):
    png = picture.render(quad, tmp_path / "hbt_quad.png", width=400)
    assert png.stat().st_size < 150_000

    pixels = lay.PixelBuffer.read_png(str(png))
    assert pixels.width() == 400
    assert 40 < pixels.height() < 400

    colors = {pixels.pixel(x, y) for x in range(0, pixels.width(), 7) for y in range(0, pixels.height(), 7)}
    assert len(colors) > 8


def test_missing_gds(tmp_path):
    command = [sys.executable, "-m", "placemix.picture", str(tmp_path / "none.gds"), str(tmp_path / "none.png")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "no layout" in done.stderr
    assert not (tmp_path / "none.png").exists()
