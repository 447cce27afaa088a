# -----------------------------------------------------------------------------------------------------
# fp_colslice_png.py: plot of the drawn slices
# -----------------------------------------------------------------------------------------------------
#
# python3 layout/fp_colslice_png.py build/layout doc/fp_colslice_layout.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ("fp_colslice", "fp_repslice")
WIDTH_PX = 1600
STRIP_GAP_UM = 1.5
METAL5 = 67


def main(folder, image):
    layout = db.Layout()
    for cell in CELLS:
        path = os.path.join(folder, cell + ".gds")
        if not os.path.isfile(path):
            sys.exit(f"fp_colslice_png.py: no layout {path}")
        layout.read(path)

    # both slices lie on their side, column slice above the replica
    sheet = layout.create_cell("fp_colslice_sheet")
    offset = 0.0
    for name in CELLS:
        cell = layout.cell(name)
        if cell is None:
            sys.exit(f"fp_colslice_png.py: {name} missing in the layout")
        box = cell.dbbox()
        transform = db.DCplxTrans(1.0, 90.0, False, db.DVector(box.top, offset - box.left))
        sheet.insert(db.DCellInstArray(cell.cell_index(), transform))
        offset -= box.width() + STRIP_GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(layout_to_file(layout, folder), True)
    view.active_cellview().cell = view.cellview(index).layout().cell("fp_colslice_sheet")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    # the supply straps on Metal5 would hide the devices
    for node in view.each_layer():
        if node.source_layer == METAL5:
            node.visible = False
    view.max_hier()
    view.zoom_fit()
    bounds = sheet.dbbox()
    height_px = max(60, int(WIDTH_PX * bounds.height() / bounds.width()) + 20)
    view.save_image(image, WIDTH_PX, height_px)
    print(f"fp_colslice_png.py: wrote {image} ({WIDTH_PX} x {height_px})")


def layout_to_file(layout, folder):
    # LayoutView loads files only, so the sheet goes through a GDS in the build folder.
    path = os.path.join(folder, "fp_colslice_sheet.gds")
    layout.write(path)
    return path


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: fp_colslice_png.py LAYOUT_FOLDER IMAGE")
    main(sys.argv[1], sys.argv[2])
