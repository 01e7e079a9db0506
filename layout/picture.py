"""Picture of the drawn core for the documents."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HIDDEN = ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "Vmim", "pSD", "nSD", "ThickGateOx"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=400)
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        sys.exit(f"picture: {args.gds}: no such file")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    for layer in view.each_layer():
        if layer.name.split(".")[0] in HIDDEN or layer.source.split("@")[0] in ("6/0", "19/0", "29/0", "49/0", "66/0", "125/0", "129/0"):
            layer.visible = False
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)

    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
