#!/usr/bin/env python3
"""Renders a drawn block's GDS (from 'make layout') to a small PNG for the documents.

    $PYTHON_EXE scripts/plot_layout.py build/layout/invslope_ota.gds doc/layout_ota.png

Needs KLayout's Python module (in $PYTHON_EXE) and the kit's layer colours from $PDK_ROOT.
"""
import os
import sys

import klayout.lay as lay

# layers shown: wells, diffusion, poly, local interconnect, metals, MIM
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (89, 44), (64, 16), (66, 13)}


def render(gds, png, width=900):
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}: run 'make layout' first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    view.max_hier()
    # hide the layers not listed, so the picture shows devices and wiring
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(it, props)
        it.next()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
    view.save_image(png, width, min(height, 2 * width))
    print(f"wrote {png} ({box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    render(sys.argv[1], sys.argv[2])
