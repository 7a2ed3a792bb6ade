import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
from matplotlib.collections import PolyCollection

import klayout.db as db

from plots import style

# Drawn from the bottom up. Cuts are left out, because at this scale they only darken the picture.
LAYERS = (
    ("nwell", (64, 20), "#d8cfa0", 0.5),
    ("diff", (65, 20), "#3d9b3d", 0.7),
    ("tap", (65, 44), "#7fc97f", 0.7),
    ("poly", (66, 20), "#d03030", 0.7),
    ("li1", (67, 20), "#8e5fbf", 0.45),
    ("met1", (68, 20), "#4f7fd0", 0.4),
    ("met2", (69, 20), "#d080d0", 0.4),
    ("met3", (70, 20), "#60b0b0", 0.35),
    ("capm", (89, 44), "#e0a030", 0.5),
    ("met4", (71, 20), "#806040", 0.3),
    ("met5", (72, 20), "#404040", 0.3),
)


class LayoutError(RuntimeError):
    pass


def read(path):
    """Merged polygons of each drawn layer of the only top cell, in um, by layer name."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError("%s is missing (make layout)" % path)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError("%s is not a readable GDS: %s" % (path, str(error).splitlines()[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError("%s has %d top cells, not one" % (path, len(tops)))

    shapes = {}
    for name, (number, datatype), _, _ in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(tops[0].begin_shapes_rec(index)).merged()
        polygons = [[(point.x * layout.dbu, point.y * layout.dbu)
                     for point in outline.resolved_holes().each_point_hull()] for outline in region.each()]
        if polygons:
            shapes[name] = polygons
    if not shapes:
        raise LayoutError("%s holds none of the drawn layers" % path)
    return tops[0].name, shapes


def extent(shapes):
    xs = [x for polygons in shapes.values() for polygon in polygons for x, _ in polygon]
    ys = [y for polygons in shapes.values() for polygon in polygons for _, y in polygon]
    return min(xs), min(ys), max(xs), max(ys)


def scale_length(width):
    """Round length (1, 2 or 5 times a power of ten) close to a fifth of a width."""
    if not width > 0:
        raise LayoutError("the layout has no width")
    target = width / 5
    power = 10 ** math.floor(math.log10(target))
    return max((step * power for step in (1, 2, 5) if step * power <= target), default=power)


def draw(gds, output):
    name, shapes = read(gds)
    left, bottom, right, top = extent(shapes)
    width, height = right - left, top - bottom

    figure, axes = pyplot.subplots(figsize=(5.6, 5.6 * height / width))
    for layer, _, colour, alpha in LAYERS:
        if layer in shapes:
            axes.add_collection(PolyCollection(shapes[layer], facecolors=colour, edgecolors="none", alpha=alpha,
                                               label=layer, antialiased=False))
    margin = 0.02 * width
    axes.set_xlim(left - margin, right + margin)
    axes.set_ylim(bottom - 0.12 * height, top + margin)
    axes.set_aspect("equal")
    axes.axis("off")

    # SCALE BAR
    length = scale_length(width)
    y = bottom - 0.06 * height
    axes.plot([left, left + length], [y, y], color="black", linewidth=2.5, solid_capstyle="butt")
    axes.text(left + length / 2, y - 0.015 * height, "%g um" % length, ha="center", va="top", fontsize=8)
    axes.text(right, y, "%s, %.0f x %.0f um" % (name, width, height), ha="right", va="center", fontsize=8)

    axes.legend(handles=[matplotlib.patches.Patch(color=colour, alpha=min(1.0, alpha + 0.2), label=layer)
                         for layer, _, colour, alpha in LAYERS if layer in shapes],
                loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    style.save(figure, output, colours=96)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m plots.layout GDS OUTPUT_PNG\n"
              "doc/img/generator_layout.png is made by make plots and committed with this script", file=sys.stderr)
        return 2
    try:
        draw(argv[1], argv[2])
    except LayoutError as error:
        print("plots.layout: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
