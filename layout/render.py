"""Picture of the stage-1 MDAC layout for the datasheet, drawn from the GDS.

Run with the klayout module of $PYTHON_EXE:
    $PYTHON_EXE layout/render.py build/gds/adc_mdac1.gds doc/adc_mdac1_layout.png
"""
import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS DRAWN
# lower layers first, so that metal lies over the devices
STYLE = [
    ((64, 20), 0xb0d0ff, "nwell"),
    ((65, 20), 0x40a040, "diff"),
    ((65, 44), 0x207020, "tap"),
    ((66, 20), 0xd03030, "poly"),
    ((67, 20), 0xa070d0, "li"),
    ((68, 20), 0x4060e0, "met1"),
    ((69, 20), 0xe070c0, "met2"),
    ((70, 20), 0x30b0b0, "met3"),
    ((89, 44), 0x905020, "capm"),
    ((71, 20), 0xe0b030, "met4"),
]


def render(gds, png, width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, name in STYLE:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@%d" % (layer, datatype, index + 1)
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / max(box.width(), 1e-9))
    view.save_image(png, width, max(height, 100))


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
