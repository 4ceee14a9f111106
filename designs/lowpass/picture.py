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


def layer_properties() -> Path:
    properties = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        raise PictureError(f"no layer properties {properties} under PDK_ROOT")
    return properties


def check_layout(gds: Path):
    if not gds.is_file():
        raise PictureError(f"{gds}: no layout; run make parts and make lowpass first")


def draw(gds: Path, png: Path, largest: int = LARGEST) -> Path:
    """Draws the picture of a layout under a temporary name beside png, refused when larger than largest.

    Returns the temporary, which the caller moves into place; nothing is left on an error.
    """
    check_layout(gds)
    properties = layer_properties()
    view = lay.LayoutView()
    try:
        view.load_layout(str(gds), True)
        view.load_layer_props(str(properties))
    except RuntimeError as error:
        raise PictureError(f"{gds}: KLayout cannot read it ({str(error).splitlines()[0]})") from None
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

    staged = png.with_name(f".{png.stem}.{os.getpid()}.png")
    try:
        try:
            view.save_image_with_options(str(staged), width, height, 0, 0, 0, box, False)
        except RuntimeError as error:
            raise PictureError(f"{png}: KLayout cannot write it ({str(error).splitlines()[0]})") from None
        size = staged.stat().st_size
        if size > largest:
            raise PictureError(f"{png}: {size} bytes, over {largest}; the picture in place is kept")
    except BaseException:
        staged.unlink(missing_ok=True)
        raise
    return staged


def picture(gds: Path, png: Path, largest: int = LARGEST):
    """A PNG of the layout's top cell with every level of hierarchy drawn, in the kit's layer colours."""
    os.replace(draw(gds, png, largest), png)


def out_folder(out: Path) -> Path:
    """The folder of the pictures, made if missing, refused in one line where a file is in the way."""
    try:
        out.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise PictureError(f"--out {out}: {error.strerror or error}") from None
    return out


def main() -> int:
    parser = argparse.ArgumentParser(description="draw PNG pictures of the parts of lowpass")
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args()
    pictures = [(GDS / f"{name}.gds", arguments.out / f"{name}.png", LARGEST) for name in PARTS]
    pictures.append((BLOCK, arguments.out / "lowpass.png", LARGEST_BLOCK))

    staged = {}
    try:
        for gds, _, _ in pictures:
            check_layout(gds)
        layer_properties()
        out_folder(arguments.out)
        for gds, png, largest in pictures:
            staged[png] = draw(gds, png, largest)
        for png, part in staged.items():
            os.replace(part, png)
            print(png)
    except (PictureError, OSError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    finally:
        for part in staged.values():
            part.unlink(missing_ok=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
