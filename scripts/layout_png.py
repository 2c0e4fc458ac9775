"""Render a GDS to a small PNG with KLayout's layout view."""
import sys

import klayout.lay as lay

LAYERS = [
    ('5/0', '#d04040'),     # gatpoly
    ('1/0', '#40a040'),     # activ
    ('31/0', '#a0a0ff'),    # nwell
    ('8/0', '#4060ff'),     # metal1
    ('10/0', '#c060c0'),    # metal2
    ('30/0', '#e0a020'),    # metal3
    ('50/0', '#20a0a0'),    # metal4
    ('67/0', '#808080'),    # metal5
    ('36/0', '#ff8080'),    # mim
    ('126/0', '#a06020'),   # topmetal1
    ('134/0', '#606000'),   # topmetal2
]


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    view.load_layout(gds, False)
    view.clear_layers()
    for source, color in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = source
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == '__main__':
    main(sys.argv[1], sys.argv[2])
