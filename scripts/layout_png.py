import argparse
import os

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=240, help="pixels; the height follows the layout's aspect")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    view.resize(args.width, round(args.width * box.height() / box.width()))
    view.zoom_fit()
    view.save_image(args.png, args.width, round(args.width * box.height() / box.width()))


if __name__ == "__main__":
    main()
