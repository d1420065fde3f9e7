# Layout picture

import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(gds, png, pdk_root, width=1400):
    # Size the picture to the layout's aspect
    layout = db.Layout()
    layout.read(gds)
    size = layout.top_cell().dbbox()
    height = max(200, int(width * size.height() / size.width() * 1.15))

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(f"{pdk_root}/{PROPERTIES}")
    view.max_hier()
    view.zoom_fit()

    # Write the picture
    view.save_image(png, width, height)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: render.py LAYOUT.gds PICTURE.png PDK_ROOT", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
