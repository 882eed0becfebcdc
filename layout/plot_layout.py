#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py    picture of the drawn core
# ==============================================================================

import argparse
import os
import pathlib

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description="render a GDS into a PNG with the kit's layer colours")
    parser.add_argument("--gds", default=str(ROOT / "build/gds/alcap_core.gds"))
    parser.add_argument("--png", default=str(ROOT / "doc/alcap_core_layout.png"))
    parser.add_argument("--width", type=int, default=360)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # keep the aspect ratio of the cell
    box = view.active_cellview().layout().top_cell().dbbox()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {args.width} x {height}")


if __name__ == "__main__":
    main()
