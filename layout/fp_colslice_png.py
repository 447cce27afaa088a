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
HEIGHT_PX = 1400
GAP_UM = 2.0
ZOOM = 4.0
METAL5 = 67
TEXT = (63, 0)

# rows of the enlarged StrongARM and their labels
ZOOM_FROM = "rstp2"
ZOOM_TO = "dum2"
LABELS = {
    "rstp2": "reset PMOS (X, Y)",
    "latn1": "latch NMOS (SN)",
    "latn2": "latch NMOS (RN)",
    "tailn": "tail",
    "dum1": "dummy row (VSS)",
    "pair1": "pair B A A B",
    "pair2": "pair A B B A",
    "dum2": "dummy row (VSS)",
}
SLICE_LABELS = {
    "qp": "Q driver",
    "nandn": "SR latch",
    "inv1n": "inverters",
    "latp": "latch PMOS",
    "tailn": "StrongARM",
    "wrn2": "write driver",
    "pch1": "precharge",
}


def read_rows(folder, cell):
    rows = {}
    with open(os.path.join(folder, cell + ".rows")) as handle:
        for line in handle:
            name, bottom, top = line.split()
            rows[name] = (float(bottom), float(top))
    return rows


def main(folder, image):
    layout = db.Layout()
    for cell in CELLS:
        path = os.path.join(folder, cell + ".gds")
        if not os.path.isfile(path):
            sys.exit(f"fp_colslice_png.py: no layout {path}")
        layout.read(path)
    rows = read_rows(folder, "fp_colslice")
    text_layer = layout.layer(*TEXT)

    # both slices upright, side by side
    sheet = layout.create_cell("fp_colslice_sheet")
    x = 0.0
    for name in CELLS:
        cell = layout.cell(name)
        if cell is None:
            sys.exit(f"fp_colslice_png.py: {name} missing in the layout")
        box = cell.dbbox()
        sheet.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1.0, 0.0, False, db.DVector(x - box.left, -box.bottom))))
        sheet.shapes(text_layer).insert(db.DText(name, db.DTrans(db.DVector(x, box.height() + 1.0))))
        x += box.width() + GAP_UM
    for name, label in SLICE_LABELS.items():
        sheet.shapes(text_layer).insert(db.DText(label, db.DTrans(db.DVector(x, rows[name][0]))))
    labels_x = x + 12.0
    capacitors = rows["bitline_capacitors"]
    sheet.shapes(text_layer).insert(db.DText("bitline MIMs (BLB, BL)", db.DTrans(db.DVector(x, capacitors[0] + 15.0))))

    # the StrongARM enlarged, each row labelled
    column = layout.cell("fp_colslice")
    low = rows[ZOOM_FROM][0] - 1.0
    high = rows[ZOOM_TO][1] + 1.0
    clip = layout.clip(column.cell_index(), db.DBox(column.dbbox().left, low, column.dbbox().right, high).to_itype(layout.dbu))
    origin = labels_x + 4.0
    sheet.insert(db.DCellInstArray(clip, db.DCplxTrans(ZOOM, 0.0, False, db.DVector(origin, -ZOOM * low))))
    right = origin + ZOOM * column.dbbox().width() + 1.0
    for name, label in LABELS.items():
        bottom, top = rows[name]
        sheet.shapes(text_layer).insert(db.DText(label, db.DTrans(db.DVector(right, ZOOM * ((bottom + top) / 2.0 - low)))))
    sheet.shapes(text_layer).insert(db.DText("StrongARM x4", db.DTrans(db.DVector(origin, ZOOM * (high - low) + 1.0))))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "1.2")
    index = view.load_layout(layout_to_file(layout, folder), True)
    view.active_cellview().cell = view.cellview(index).layout().cell("fp_colslice_sheet")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties, True)
    # the supply straps on Metal5 would hide the devices
    for node in view.each_layer():
        if node.source_layer == METAL5:
            node.visible = False
    view.max_hier()
    # texts have no extent in the layout: leave room for the row labels on the right
    box = sheet.dbbox()
    bounds = db.DBox(box.left - 2.0, box.bottom - 2.0, box.right + 16.0, box.top + 2.0)
    view.zoom_box(bounds)
    width_px = max(200, int(HEIGHT_PX * bounds.width() / bounds.height()))
    view.save_image(image, width_px, HEIGHT_PX)
    print(f"fp_colslice_png.py: wrote {image} ({width_px} x {HEIGHT_PX})")


def layout_to_file(layout, folder):
    # LayoutView loads files only, so the sheet goes through a GDS in the build folder.
    path = os.path.join(folder, "fp_colslice_sheet.gds")
    layout.write(path)
    return path


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: fp_colslice_png.py LAYOUT_FOLDER IMAGE")
    main(sys.argv[1], sys.argv[2])
