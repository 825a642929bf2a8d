import argparse
import os
import tempfile

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
GAP = 5000  # nm between blocks


def side_by_side(paths):
    """One layout with each GDS's top cell placed left to right, bottoms aligned."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blocks")
    x = 0
    for path in paths:
        block = db.Layout()
        block.read(path)
        if len(block.top_cells()) != 1:
            raise SystemExit(f"layout_png: {path} has {len(block.top_cells())} top cells, expected one")
        source = block.top_cell()
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + GAP
    return layout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+", help="one or more GDS files, drawn side by side")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=240, help="pixels; the height follows the layout's aspect")
    args = parser.parse_args()

    with tempfile.TemporaryDirectory() as folder:
        path = args.gds[0]
        if len(args.gds) > 1:
            path = os.path.join(folder, "blocks.gds")
            side_by_side(args.gds).write(path)
        view = lay.LayoutView()
        view.load_layout(path)
        view.load_layer_props(PROPERTIES)
        view.set_config("text-visible", "false")
        view.set_config("cell-box-visible", "false")
        view.max_hier()
        box = view.active_cellview().cell.dbbox()
        height = round(args.width * box.height() / box.width())
        view.resize(args.width, height)
        view.zoom_fit()
        view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
