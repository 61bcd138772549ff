# ----------------------------------------------------------------------------
# layout_plot.py    Pictures of the drawn mixer and I/Q pair
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

BLOCKS = {
    "mixer_gm": "transconductor",
    "mixer_quad": "quad",
    "mixer_fold": "fold and loads",
    "mixer_cmfb": "CMFB",
    "mixer_bias": "bias",
}
PATHS = ["I path (xi)", "Q path (xq)"]
# pins of the pair named in its picture, and where the name goes from the pin
PAIR_PINS = {"rfp": ("RF in", 2.0, 4.0), "loip": ("LO I", -30.0, 4.0),
             "loqp": ("LO Q", -30.0, -7.0), "ifip": ("IF I", 2.0, 4.0),
             "ifqp": ("IF Q", 2.0, -5.0)}

# top cell, GDS, picture, size in pixels
MIXER = ("mixer", "build/layout/mixer.gds", "doc/plots/layout.png", (900, 640))
PAIR = ("mixer_iq", "build/layout/mixer_iq.gds", "doc/plots/layout_iq.png", (600, 780))


def block_boxes(layout, top):
    """Each block instance's box in microns, found below the top cell."""
    boxes = {}
    for instance in top.each_inst():
        core = instance.cell
        for block in core.each_inst():
            name = block.cell.name
            if name in BLOCKS:
                box = block.bbox().transformed(instance.trans)
                boxes[BLOCKS[name]] = box.to_dtype(layout.dbu)
    missing = sorted(set(BLOCKS.values()) - set(boxes))
    if missing:
        sys.exit("layout_plot: blocks not found: " + ", ".join(missing))
    return boxes


def path_boxes(layout, top):
    """The two mixer instances of the pair, I above the axis and Q below."""
    found = [instance.bbox().to_dtype(layout.dbu) for instance in top.each_inst()
             if instance.cell.name == "mixer"]
    if len(found) != 2:
        sys.exit(f"layout_plot: mixer_iq holds {len(found)} mixer instances, not 2")
    found.sort(key=lambda box: -box.center().y)
    if found[0].bottom < 0 or found[1].top > 0:
        sys.exit("layout_plot: the mixers of mixer_iq do not lie either side of y = 0")
    return dict(zip(PATHS, found))


def pin_points(layout, top):
    """Where the named pins of the pair are labelled, in microns."""
    points = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string in PAIR_PINS:
                points[shape.text_string] = shape.text_dpos
    missing = sorted(set(PAIR_PINS) - set(points))
    if missing:
        sys.exit("layout_plot: mixer_iq has no label for " + ", ".join(missing))
    return points


def annotate(view, name, box):
    outline = lay.Annotation()
    outline.p1 = box.p1
    outline.p2 = box.p2
    outline.style = lay.Annotation.StyleLine
    outline.outline = lay.Annotation.OutlineBox
    outline.fmt = ""
    outline.fmt_x = ""
    outline.fmt_y = ""
    view.insert_annotation(outline)
    text(view, name, db.DPoint(box.left + 1.0, box.top - 2.0))


def text(view, name, point):
    label = lay.Annotation()
    label.p1 = point
    label.p2 = label.p1
    label.fmt = name
    label.style = lay.Annotation.StyleLine
    label.outline = lay.Annotation.OutlineDiag
    view.insert_annotation(label)


def picture(layers, cell, gds, out, size, boxes_of, pins=False):
    if not os.path.isfile(gds):
        sys.exit(f"layout_plot: {gds} not found, run make layout first")
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"layout_plot: {gds} has no cell {cell}")
    boxes = boxes_of(layout, top)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, False)
    view.load_layer_props(layers)
    view.active_cellview().cell_name = cell
    view.max_hier()
    view.zoom_fit()
    for name, box in boxes.items():
        annotate(view, name, box)
    if pins:
        for pin, point in pin_points(layout, top).items():
            name, dx, dy = PAIR_PINS[pin]
            text(view, name, db.DPoint(point.x + dx, point.y + dy))
    view.cellview(index).cell = layout.cell(cell)
    view.save_image(out, *size)
    print(f"layout_plot: wrote {out}")


def main():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        sys.exit("layout_plot: PDK_ROOT is not set")
    layers = os.path.join(kit, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"layout_plot: {layers} not found")
    picture(layers, *MIXER, block_boxes)
    picture(layers, *PAIR, path_boxes, pins=True)


if __name__ == "__main__":
    main()
