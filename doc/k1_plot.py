# generates doc/plots/k1_va.png, the conversion gain against VA with its fitted line, from the k1 sweep's result lines
# matplotlib is not on the project's machines, so KLayout's layout view draws the plot
import math
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent))
import k1_fit  # noqa: E402

WIDTH, HEIGHT = 1000.0, 700.0
AXIS, POINT, LINE = (1, 0), (2, 0), (3, 0)
COLOURS = {AXIS: 0x000000, POINT: 0xc00000, LINE: 0x2060c0}


def ticks(high, count=8):
    """Round ticks from zero to the first at or above high."""
    step = 10 ** math.floor(math.log10(high / count))
    for factor in (1, 2, 5, 10):
        if high / (step * factor) <= count:
            step *= factor
            break
    return [index * step for index in range(math.ceil(high / step - 1e-9) + 1)]


def label(shapes, text, x, y, horizontal=1, vertical=1):
    shape = db.DText(text, db.DTrans(db.DPoint(x, y)))
    shape.halign, shape.valign = horizontal, vertical
    shapes.insert(shape)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: k1_plot.py LOG PNG")
    try:
        found = k1_fit.points(Path(argv[1]).read_text())
        va = [figures["va_mv"] for _, figures in found]
        gain = [figures["gain_ohm"] / 1000 for _, figures in found]
        slope, intercept, _ = k1_fit.fit(va, gain)
    except (OSError, k1_fit.FitError) as error:
        raise SystemExit(f"error: {error}")

    # axes start at zero, so the intercept shows
    xticks = ticks(max(va))
    yticks = ticks(max(gain))
    xtop, ytop = xticks[-1], yticks[-1]

    def place(x, y):
        return db.DPoint(WIDTH * x / xtop, HEIGHT * y / ytop)

    layout = db.Layout()
    cell = layout.create_cell("k1_va")
    axis, point, line = (cell.shapes(layout.layer(*info)) for info in (AXIS, POINT, LINE))

    # frame and ticks
    axis.insert(db.DPath([db.DPoint(0, HEIGHT), db.DPoint(0, 0), db.DPoint(WIDTH, 0)], 2))
    for value in xticks:
        axis.insert(db.DPath([place(value, 0), place(value, 0) + db.DVector(0, 12)], 2))
        label(axis, f"{value:g}", place(value, 0).x, -14, 1, 0)
    for value in yticks:
        axis.insert(db.DPath([place(0, value), place(0, value) + db.DVector(12, 0)], 2))
        label(axis, f"{value:g}", -14, place(0, value).y, 2, 1)
    label(axis, "VA (mV)", WIDTH / 2, -60, 1, 0)
    label(axis, "conversion gain (kOhm)", 0, HEIGHT + 24, 0, 2)
    label(axis, f"line: {slope * 100:.2f} kOhm per 100 mV, {intercept:+.2f} kOhm", WIDTH, HEIGHT + 24, 2, 2)

    # fit and points
    stop = min(xtop, (ytop - intercept) / slope) if slope > 0 else xtop
    start = max(0.0, -intercept / slope) if slope > 0 else 0.0
    line.insert(db.DPath([place(start, slope * start + intercept), place(stop, slope * stop + intercept)], 3))
    for x, y in zip(va, gain):
        centre = place(x, y)
        point.insert(db.DBox(centre.x - 9, centre.y - 9, centre.x + 9, centre.y + 9))

    view = lay.LayoutView()
    view.cellview(view.create_layout(True)).layout().assign(layout)
    view.active_cellview().cell_name = "k1_va"
    for info, colour in COLOURS.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{info[0]}/{info[1]}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true"),
                       ("cell-box-visible", "false"), ("text-font", "0"), ("apply-text-trans", "false")):
        view.set_config(key, value)
    view.max_hier()
    view.zoom_box(db.DBox(-140, -110, WIDTH + 40, HEIGHT + 70))
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(argv[2], 640, 500)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
