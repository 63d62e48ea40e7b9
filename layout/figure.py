# Floor plan picture: $PYTHON_EXE layout/figure.py build/layout/halfbridge.gds doc/halfbridge_layout.png [width height]
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Fill, frame and pattern (0 solid, 1 hollow) of the layers shown
STYLES = {
    (31, 0): (0xFFFFFF, 0x2E8B57, 1),  # NWell
    (32, 0): (0xFFFFFF, 0x1F4E9A, 1),  # nBuLay
    (1, 0): (0xB9DCB9, 0x7CB87C, 0),  # Activ
    (30, 0): (0xFFFFFF, 0xC62828, 1),  # Metal3
    (50, 0): (0xFFFFFF, 0x6A1B9A, 1),  # Metal4
    (36, 0): (0xFFE0B2, 0xEF6C00, 0),  # MIM
    (30, 25): (0x000000, 0x000000, 0),  # Metal3 labels
    (8, 25): (0x000000, 0x000000, 0),  # Metal1 labels
}


def main(gds, png, width=1000, height=680):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("default-text-size", "4")
    view.set_config("text-color", "#000000")
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        style = STYLES.get((node.source_layer, node.source_datatype))
        node.visible = style is not None
        if style:
            node.fill_color, node.frame_color, node.dither_pattern = style
            node.width = 1
        layer.next()

    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3], *map(int, sys.argv[3:5]))
