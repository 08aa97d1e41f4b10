#!/usr/bin/env python3
# Generates doc/cdac_layout.png from build/layout/cdac.gds and
# doc/sample_switch_layout.png from build/layout/sample_switch.gds (make layout first).
# Run with $PYTHON_EXE, whose Python has the klayout module.

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown for each cell, with fill colours, lowest first
# The DAC core shows its routing and its tap ring's metal1, and the switch its devices too.
ROUTING = [
    ((69, 20), 0x4d7fd6, "metal2"),
    ((70, 20), 0x2fa84f, "metal3"),
    ((89, 44), 0xd9a521, "capm"),
    ((71, 20), 0xb04fc9, "metal4"),
    ((72, 20), 0xd64d4d, "metal5"),
    ((69, 44), 0x202020, "via2"),
    ((70, 44), 0x202020, "via3"),
    ((71, 44), 0x202020, "via4"),
]
DEVICES = [
    ((64, 20), 0xe8e0a0, "nwell"),
    ((65, 20), 0x5fbf5f, "diffusion"),
    ((65, 44), 0x8fd18f, "tap"),
    ((66, 20), 0xd64d4d, "poly"),
    ((67, 20), 0x8c6bb1, "li"),
    ((68, 20), 0x4dc3d6, "metal1"),
    ((67, 44), 0x202020, "mcon"),
    ((68, 44), 0x202020, "via1"),
]
LAYERS = {
    "cdac": [((68, 20), 0x8c8c8c, "metal1")] + ROUTING,
    "sample_switch": DEVICES + ROUTING[:4] + ROUTING[5:7],
}


def main(argv):
    gds = argv[1] if len(argv) > 1 else "build/layout/cdac.gds"
    png = argv[2] if len(argv) > 2 else "doc/cdac_layout.png"
    if not os.path.exists(gds):
        print(f"layout_png: {gds} is missing, run make layout first", file=sys.stderr)
        return 1

    # Load the layout
    print(f"layout_png: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()

    # Show the cell's own layer set
    cell = os.path.splitext(os.path.basename(gds))[0]
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS.get(cell, ROUTING):
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if datatype == 20 else 0
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    # Write the picture
    box = top.dbbox()
    width = 900
    height = int(width * box.height() / box.width()) + 1
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, width, height)
    print(f"layout_png: wrote {png}, {width} x {height} px, {os.path.getsize(png)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
