# ----------------------------------------------------------------------------
# layout_plot.py    Picture of the drawn mixer with its blocks named
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/mixer.gds"
OUT = "doc/plots/layout.png"
BLOCKS = {
    "mixer_gm": "transconductor",
    "mixer_quad": "quad",
    "mixer_fold": "fold and loads",
    "mixer_cmfb": "CMFB",
    "mixer_bias": "bias",
}


def block_boxes(layout, top):
    """Each block instance's box in microns, found below the top cell."""
    boxes = {}
    for instance in top.each_inst():
        core = instance.cell
        for block in core.each_inst():
            name = block.cell.name
            if name in BLOCKS:
                box = block.bbox().transformed(instance.trans)
                boxes[name] = box.to_dtype(layout.dbu)
    return boxes


def main():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        sys.exit("layout_plot: PDK_ROOT is not set")
    layers = os.path.join(kit, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    for path in (GDS, layers):
        if not os.path.isfile(path):
            sys.exit(f"layout_plot: {path} not found, run make layout first")

    layout = db.Layout()
    layout.read(GDS)
    top = layout.cell("mixer")
    if top is None:
        sys.exit(f"layout_plot: {GDS} has no cell mixer")
    boxes = block_boxes(layout, top)
    missing = sorted(set(BLOCKS) - set(boxes))
    if missing:
        sys.exit("layout_plot: blocks not found: " + ", ".join(missing))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(GDS, False)
    view.load_layer_props(layers)
    view.active_cellview().cell_name = "mixer"
    view.max_hier()
    view.zoom_fit()

    # block outlines and names as annotations
    for name, box in boxes.items():
        outline = lay.Annotation()
        outline.p1 = box.p1
        outline.p2 = box.p2
        outline.style = lay.Annotation.StyleLine
        outline.outline = lay.Annotation.OutlineBox
        outline.fmt = ""
        outline.fmt_x = ""
        outline.fmt_y = ""
        view.insert_annotation(outline)
        label = lay.Annotation()
        label.p1 = db.DPoint(box.left + 1.0, box.top - 2.0)
        label.p2 = label.p1
        label.fmt = BLOCKS[name]
        label.style = lay.Annotation.StyleLine
        label.outline = lay.Annotation.OutlineDiag
        view.insert_annotation(label)

    view.cellview(index).cell = layout.cell("mixer")
    view.save_image(OUT, 900, 640)
    print(f"layout_plot: wrote {OUT}")


if __name__ == "__main__":
    main()
