# Generates doc/comparator_layout.png from build/layout/comparator.gds, with each block outlined and named.
# Usage: layout_png.py GDS PNG (run with the Python that carries the klayout module)

import os
import sys

import klayout.db as db
import klayout.lay as lay

BLOCKS = {
    "comparator_preamp": "preamplifier",
    "comparator_trimdac": "trim DAC",
    "comparator_switch_n": "OUTN switches",
    "comparator_switch_p": "OUTP switches, cascodes",
    "comparator_strongarm": "StrongARM",
    "comparator_srlatch": "SR latch",
    "comparator_buffer": "buffer",
}

SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
MARKER = (1000, 0)
WIDTH_PX = 1200


def block_boxes(layout, top):
    boxes = []
    for instance in top.each_inst():
        name = layout.cell(instance.cell_index).name
        if name in BLOCKS:
            boxes.append((BLOCKS[name], instance.dbbox()))
    missing = set(BLOCKS.values()) - {label for label, _ in boxes}
    if missing:
        raise SystemExit(f"layout_png: no instance of {', '.join(sorted(missing))} in {top.name}")
    return boxes


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout_png.py GDS PNG")
    gds, png = sys.argv[1:]

    view = lay.LayoutView()
    view.load_layout(gds, True)
    layout = view.active_cellview().layout()
    top = layout.top_cell()
    if top is None or top.name != "comparator":
        raise SystemExit(f"layout_png: {gds} has no single top cell comparator")

    # Block outlines and names on a marker layer
    marker = layout.layer(*MARKER)
    text_size = 1.2
    for label, box in block_boxes(layout, top):
        outline = db.DPath([box.p1, db.DPoint(box.left, box.top), box.p2,
                            db.DPoint(box.right, box.bottom), box.p1], 0.25)
        top.shapes(marker).insert(outline)
        text = db.DText(label, db.DTrans(db.DVector(box.left + 0.5, box.top - 0.5 - text_size)))
        text.size = text_size
        top.shapes(marker).insert(text)

    # Kit colours for the drawn layers, the marker in black
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.add_missing_layers()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in SHOWN or key == MARKER
        if key == MARKER:
            node.fill_color = 0x000000
            node.frame_color = 0x000000
            node.dither_pattern = 1
            node.width = 2
        iterator.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", str(text_size))
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "true")
    view.max_hier()
    view.zoom_fit()

    bounds = top.dbbox()
    height_px = int(WIDTH_PX * bounds.height() / bounds.width()) + 1
    view.save_image_with_options(png, WIDTH_PX, height_px, 0, 1, 0, bounds.enlarged(1.0, 1.0), False)
    size = os.path.getsize(png)
    if size > 200_000:
        raise SystemExit(f"layout_png: {png} is {size} bytes, over 200 kB")
    print(f"{png}: {WIDTH_PX} x {height_px} px, {size} bytes")


if __name__ == "__main__":
    main()
