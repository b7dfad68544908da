"""Pictures of the drawn blocks for the datasheet"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

USAGE = "usage: python3 layout/plot.py OUTPUT_FOLDER LAYOUT.gds [LAYOUT.gds ...]"

LAYER_PROPERTIES = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
                    / "klayout" / "tech" / "sg13g2.lyp")

# pixels across the longer side
SIZE = 900


def picture(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    width, height = (SIZE, max(1, round(SIZE * box.height() / box.width()))) \
        if box.width() >= box.height() else (max(1, round(SIZE * box.width() / box.height())), SIZE)
    view.save_image(str(png), width, height)


def main(argv):
    if len(argv) < 3:
        print(USAGE, file=sys.stderr)
        return 2
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for gds in map(Path, argv[2:]):
        if not gds.is_file():
            print(f"no layout {gds}", file=sys.stderr)
            return 1
        png = folder / f"layout_{gds.stem}.png"
        picture(gds, png)
        print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
