"""Layout picture"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_png.py GDS PNG [WIDTH]")
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 800
    if not gds.is_file():
        sys.exit(f"layout_png: no layout at {gds}")

    # draw every layer with the kit's colours, whole cell in view
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"layout_png: wrote {png} ({width} x {height})")


if __name__ == "__main__":
    main()
