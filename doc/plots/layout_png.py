"""Picture of a drawn block.

Run as ``python3 doc/plots/layout_png.py build/gds/NAME.gds`` after
``make layout``; it writes NAME_layout.png beside itself.
"""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

HERE = Path(__file__).resolve().parent

# GDS layer, fill colour and stipple (0 solid, 1 hollow), lowest first
LAYERS = [
    ("64/20", "nwell", 0xc8d8f0, 1),
    ("65/20", "diff", 0x40a040, 0),
    ("66/20", "poly", 0xd03030, 0),
    ("67/20", "li1", 0xa060c0, 9),
    ("68/20", "met1", 0x3060e0, 5),
    ("69/20", "met2", 0xe08020, 5),
    ("70/20", "met3", 0x20a0a0, 9),
    ("89/44", "capm", 0x808080, 0),
    ("71/20", "met4", 0x806020, 13),
]


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota.gds")
    out = HERE / f"{gds.stem}_layout.png"
    print(f"layout_png: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.clear_layers()
    for source, name, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = 1200
    width = int(height * box.width() / box.height())
    view.save_image_with_options(str(out), width, height, 0, 0, 0, db.DBox(), False)
    print(f"layout_png: wrote {out} ({width} x {height} px, {out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
