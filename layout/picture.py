import os
import sys

import klayout.lay as lay

# Layers shown, back to front, with fill colour and stipple index
STYLE = [
    ((64, 20), 0xd0d0a0, 1),   # nwell
    ((65, 20), 0x40a040, 2),   # diff
    ((65, 44), 0x80c080, 2),   # tap
    ((66, 20), 0xd04040, 9),   # poly
    ((67, 20), 0x9060c0, 2),   # li
    ((68, 20), 0x4060e0, 3),   # met1
    ((69, 20), 0xe0a020, 4),   # met2
    ((70, 20), 0x20b0b0, 5),   # met3
    ((89, 44), 0x606060, 6),   # capm
    ((71, 20), 0xe040e0, 7),   # met4
]


def render(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), colour, stipple in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ft_ring.gds"
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/ft_ring_layout.png"
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1400
    os.makedirs(os.path.dirname(target), exist_ok=True)
    render(source, target, width)
