"""Picture of the drawn core for the documents: build/layout/cbsc_core.gds to doc/cbsc_core_layout.png.

Run with KLayout from the project root: klayout -zz -r doc/layout_png.py
"""

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "cbsc_core.gds")
PNG = os.path.join(ROOT, "doc", "cbsc_core_layout.png")
# conductors and the MIM top plate: (layer, datatype), fill colour, stipple
SHOWN = [
    ((65, 20), 0x30a030, 5),
    ((66, 20), 0xd02020, 5),
    ((67, 20), 0x4040c0, 9),
    ((68, 20), 0x2080e0, 9),
    ((69, 20), 0xd040d0, 10),
    ((70, 20), 0x20b0b0, 11),
    ((89, 44), 0xe08000, 6),
    ((71, 20), 0xa0a020, 12),
    ((72, 20), 0x808080, 13),
]


def main():
    if not os.path.exists(GDS):
        raise SystemExit(f"layout_png: no layout at {GDS}; run make layout first")
    view = pya.LayoutView()
    view.load_layout(GDS, 0)
    view.add_missing_layers()
    style = {key: (colour, stipple) for key, colour, stipple in SHOWN}
    layout = view.cellview(0).layout()
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        info = layout.get_info(props.layer_index())
        key = (info.layer, info.datatype)
        props.visible = key in style
        if key in style:
            colour, stipple = style[key]
            props.fill_color = 0xff000000 | colour
            props.frame_color = 0xff000000 | colour
            props.dither_pattern = stipple
        node.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(PNG, 900, 1000, 0, 2, 0, pya.DBox(), False)
    print(f"wrote {PNG}")


main()
