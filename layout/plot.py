#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot.py  picture of a drawn cell with a scale bar
# ------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.kit import KLAYOUT_TECH, kit_path  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

LAYER_PROPERTIES = KLAYOUT_TECH + "/sg13g2.lyp"
WIDTH = 900
MAX_BYTES = 200_000


def scale_length(width_um):
    """A round length near a fifth of the width (1, 2 or 5 times a power of ten)."""
    target = width_um / 5
    power = 10 ** math.floor(math.log10(target))
    return max(step * power for step in (1, 2, 5) if step * power <= target)


def plot(gds, png, cell=None, pdk_root=None):
    if not os.path.isfile(gds):
        raise MeasureError(f"{gds}: no such layout")
    properties = kit_path(LAYER_PROPERTIES, pdk_root)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise MeasureError(f"{gds}: unreadable ({error})") from None

    layout = view.cellview(index).layout()
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise MeasureError(f"{gds}: no cell {cell}")
        view.select_cell(top.cell_index(), index)
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise MeasureError(f"{gds}: {len(tops)} top cells, name one")
        top = tops[0]
    box = top.dbbox()
    if box.empty():
        raise MeasureError(f"{gds}: cell {top.name} is empty")

    view.load_layer_props(str(properties))
    view.max_hier()

    # scale bar under the drawing
    length = scale_length(box.width())
    y = box.bottom - 0.06 * box.height()
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, y)
    ruler.p2 = db.DPoint(box.left + length, y)
    ruler.fmt = f"{length:g} um   ({top.name}, {box.width():.1f} x {box.height():.1f} um)"
    ruler.style = lay.Annotation.StyleRuler
    ruler.main_position = lay.Annotation.PositionP1
    ruler.main_xalign = lay.Annotation.AlignLeft
    ruler.main_yalign = lay.Annotation.AlignBottom
    view.insert_annotation(ruler)

    margin = 0.05 * max(box.width(), box.height())
    frame = db.DBox(box.left - margin, y - margin, box.right + margin, box.top + margin)
    height = min(max(round(WIDTH * frame.height() / frame.width()), 300), 900)
    view.zoom_box(frame)
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, height)

    size = os.path.getsize(png)
    if size > MAX_BYTES:
        raise MeasureError(f"{png}: {size} bytes, over {MAX_BYTES}")
    return box


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of a drawn cell")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        box = plot(args.gds, args.png, args.cell)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.png}: {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
