import argparse
import os
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
PARTS = ("lp_gm", "lp_loads", "lp_cmfb", "lp_bias", "lp_c2", "lp_c3", "lp_ccomp")
GDS = ROOT / "build/parts/gds"
BLOCK = ROOT / "build/gds/lowpass.gds"
OUT = ROOT / "doc/lowpass_layout"
WIDTH = 900                 # pixels, the longer side
LARGEST = 150_000           # bytes a picture of a part may take in the repository
LARGEST_BLOCK = 200_000
# Implants, wells and markers hide the metal, so the picture shows the layers a reviewer routes on.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
         (68, 44), (69, 44), (70, 44), (66, 13)}


class PictureError(RuntimeError):
    pass


def picture(gds: Path, png: Path, largest: int = LARGEST):
    """A PNG of the layout's top cell with every level of hierarchy drawn, in the kit's layer colours."""
    if not gds.is_file():
        raise PictureError(f"{gds}: no layout; run make parts and make lowpass first")
    properties = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        raise PictureError(f"no layer properties {properties} under PDK_ROOT")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise PictureError(f"{gds}: the top cell is empty")
    box = box.enlarged(0.02 * max(box.width(), box.height()))
    width, height = (WIDTH, round(WIDTH * box.height() / box.width())) if box.width() >= box.height() else \
        (round(WIDTH * box.width() / box.height()), WIDTH)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)
    size = png.stat().st_size
    if size > largest:
        png.unlink()
        raise PictureError(f"{png}: {size} bytes, over {largest}")


def main() -> int:
    parser = argparse.ArgumentParser(description="draw PNG pictures of the parts of lowpass")
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        for name in PARTS:
            picture(GDS / f"{name}.gds", arguments.out / f"{name}.png")
            print(arguments.out / f"{name}.png")
        picture(BLOCK, arguments.out / "lowpass.png", LARGEST_BLOCK)
        print(arguments.out / "lowpass.png")
    except (PictureError, OSError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
