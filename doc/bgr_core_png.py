#!/usr/bin/env python3
import sys

import klayout.lay as lay

# layer, fill colour
SHOWN = {
    (64, 20): 0xc8b400,
    (65, 20): 0x00a000,
    (65, 44): 0x80c080,
    (66, 20): 0xd02020,
    (66, 13): 0x4060ff,
    (68, 20): 0x2060c0,
    (69, 20): 0xc060c0,
    (70, 20): 0x20a0a0,
}


def main():
    if len(sys.argv) != 3:
        print("usage: bgr_core_png.py IN.gds OUT.png", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(sys.argv[1], False)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        colour = SHOWN.get((props.source_layer, props.source_datatype))
        if colour is None:
            props.visible = False
        else:
            props.fill_color = colour
            props.frame_color = colour
            props.dither_pattern = 5
            props.transparent = True
        view.set_layer_properties(layers, props)
        layers.next()
    view.zoom_fit()
    view.save_image(sys.argv[2], 900, 620)
    return 0


if __name__ == "__main__":
    sys.exit(main())
