import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
LAYERS = os.path.join(KIT, "tech", "sg13g2.lyp")

# markers that would hide the devices: ThickGateOx, the kit's text and heat layers, Substrate
HIDDEN = {(44, 0), (63, 0), (51, 0), (52, 0), (40, 0)}
HEIGHT = 900


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    for layer in view.each_layer():
        info = db.LayerInfo.from_string(layer.source.split("@")[0])
        if (info.layer, info.datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    frame = view.active_cellview().layout().top_cell().dbbox()
    width = int(HEIGHT * frame.width() / frame.height()) + 40
    view.save_image(png, width, HEIGHT)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
