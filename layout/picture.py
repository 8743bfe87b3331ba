import sys

import klayout.db as db
import klayout.lay as lay

COLORS = {
    (64, 20): 0x607080,
    (65, 20): 0x30b030,
    (65, 44): 0x90a090,
    (66, 20): 0xe03030,
    (67, 20): 0xa070d0,
    (68, 20): 0x3050e0,
    (69, 20): 0xd040d0,
    (70, 20): 0x30a0e0,
    (71, 20): 0xe0a020,
    (89, 44): 0xf06060,
}


def main(gds="build/gds/core.gds", png="doc/core_layout.png", width="1600"):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    layout = view.cellview(0).layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        color = COLORS.get((info.layer, info.datatype))
        if color is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{info.layer}/{info.datatype}@1"
        props.fill_color = props.frame_color = color
        props.dither_pattern = 1 if info.layer in (71, 89) else 5
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    core = layout.top_cell().dbbox()
    box = db.DBox(core.left - 4, core.bottom - 4, core.right + 12, core.top + 4)  # room for the port labels
    view.zoom_box(box)
    width = int(width)
    height = round(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:])
