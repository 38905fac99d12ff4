# ----------------------------------------------------------------------------
# picture.py    layer and view settings of the datasheet pictures
# ----------------------------------------------------------------------------

import pya


def add_layer(view, name, layer, datatype, colour, dither):
    """Appends a layer drawn in colour ("#rrggbb") with a dither pattern."""
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.frame_color = int(colour[1:], 16)
    properties.fill_color = int(colour[1:], 16)
    properties.dither_pattern = dither
    properties.width = 1
    view.insert_layer(view.end_layers(), properties)


def plain_view(view, font_size):
    """White background, a scale ruler and no grid, with texts drawn whole."""
    for key, value in [
        ("background-color",    "#ffffff"),
        ("grid-visible",        "true"),
        ("grid-style0",         "invisible"),
        ("grid-style1",         "invisible"),
        ("grid-style2",         "invisible"),
        ("grid-show-ruler",     "true"),
        ("grid-ruler-color",    "#000000"),
        ("text-visible",        "true"),
        ("text-font",           "0"),
        ("default-font-size",   str(font_size)),
        ("apply-text-trans",    "true"),
        ("text-lazy-rendering", "false"),
    ]:
        view.set_config(key, value)
