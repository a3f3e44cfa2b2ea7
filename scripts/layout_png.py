#!/usr/bin/env python3
"""Writes doc/layout.png, a picture of the MDAC core layout

Reads build/layout/mdac_core.gds (make layout). Run it with the Python that has the klayout
module: $PYTHON_EXE scripts/layout_png.py
"""
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "mdac_core.gds"
PNG = ROOT / "doc" / "layout.png"

# GDS layer, colour, stipple index, name; later layers are drawn on top
LAYERS = [
    ((64, 20), 0xc6dbef, 1, "nwell"),
    ((65, 20), 0x41ab5d, 0, "diffusion"),
    ((66, 20), 0xe31a1c, 0, "poly"),
    ((68, 20), 0x2171b5, 2, "metal1"),
    ((69, 20), 0xfd8d3c, 2, "metal2"),
    ((70, 20), 0x6baed6, 2, "metal3"),
    ((89, 44), 0xdd3497, 0, "capm"),
    ((71, 20), 0x8c6d31, 2, "metal4"),
]


def main(width=1000, height=2000):
    if not GDS.exists():
        sys.exit(f"{GDS.relative_to(ROOT)} not found, run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(GDS), False)
    for (layer, datatype), colour, stipple, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    # Keep the picture's aspect ratio that of the layout
    box = view.cellview(index).layout().top_cell().dbbox()
    height = min(height, int(width * box.height() / box.width()))
    PNG.parent.mkdir(exist_ok=True)
    view.save_image(str(PNG), width, height)
    print(f"wrote {PNG.relative_to(ROOT)}, {width} x {height} px, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
