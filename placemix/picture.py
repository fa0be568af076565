import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from placemix import pdk
from placemix.checks import connectivity

WIDTH = 800
MARGIN = 0.03


class PictureError(Exception):
    pass


def layer_properties():
    try:
        kit = pdk.pdk_root()
    except RuntimeError as error:
        raise PictureError(str(error)) from None
    path = kit / "libs.tech" / "klayout" / "tech" / f"{pdk.TECHNOLOGY}.lyp"
    if not path.is_file():
        raise PictureError(f"no layer properties {path}")
    return path


def top_cell(gds):
    if not gds.is_file():
        raise PictureError(f"no layout {gds}")
    try:
        layout, top = connectivity.read(gds)
    except connectivity.LayoutError as error:
        raise PictureError(str(error)) from None
    return top.name, top.dbbox()


def render(gds, png, width=WIDTH):
    gds, png = Path(gds), Path(png)
    name, box = top_cell(gds)
    lyp = layer_properties()
    if box.empty():
        raise PictureError(f"{name} in {gds} is empty")

    # pad the cell box, then match the picture height to it
    pad = MARGIN * max(box.width(), box.height())
    box = box.enlarged(pad, pad)
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.cellview(index).set_cell_name(name)
    view.load_layer_props(str(lyp), index, True)
    view.max_hier()
    view.zoom_box(box)

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 2, 0, box, False)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m placemix.picture",
                                     description="render the top cell of a layout to a png")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=WIDTH, help="picture width in pixels")
    arguments = parser.parse_args(argv)
    if arguments.width < 16:
        parser.error("--width must be at least 16")
    try:
        print(render(arguments.gds, arguments.png, arguments.width))
    except PictureError as error:
        sys.exit(f"picture: {error}")


if __name__ == "__main__":
    main()
