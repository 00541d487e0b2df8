#!/usr/bin/env python3
"""Picture of the drawn core for the documentation, from the GDS that layout/core.py writes.

    python3 scripts/plot_layout.py build/gds/core.gds doc/core_layout.png

KLayout draws the layers without their texts, and matplotlib adds axes in um, a scale bar, the
port names read from the GDS, spread out so that none overlaps, and the three parts of the floorplan.
"""
import io
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

# the top cell's two instances and the routing channel between them, as layout/core.py places them
PART_NAMES = {"ota": "ota", "feedback": "feedback: Cf, capacitor array, switch row, RANGE latch"}
TEXT_LAYERS = {(68, 5), (69, 5), (70, 5)}


class PlotError(Exception):
    pass


def ports(gds):
    """Port labels in the top cell: (name, x, y) in um."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in TEXT_LAYERS:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.append((text.string, text.x * layout.dbu, text.y * layout.dbu))
            shapes.next()
    if not found:
        raise PlotError(f"{gds}: no port labels in the top cell")
    return found, top.dbbox()


def parts(gds):
    """x extents of the ota and feedback instances and of the channel between them, in um."""
    layout = db.Layout()
    layout.read(gds)
    extents = {instance.cell.name: instance.dbbox() for instance in layout.top_cell().each_inst()}
    missing = [name for name in PART_NAMES if name not in extents]
    if missing:
        raise PlotError(f"{gds}: no {', '.join(missing)} instance in the top cell")
    ota, feedback = extents["ota"], extents["feedback"]
    return [(PART_NAMES["ota"], ota.left, ota.right), ("channel", ota.right, feedback.left),
            (PART_NAMES["feedback"], feedback.left, feedback.right)]


def render(gds, png, width):
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(properties):
        raise PlotError(f"{properties}: no layer properties")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(width * box.height() / box.width()) + 1
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


def spread(values, gap):
    """Label positions in the order of `values`, at least `gap` apart and as near their own as can be."""
    order = sorted(range(len(values)), key=lambda index: values[index])
    placed = [values[index] for index in order]
    for index in range(1, len(placed)):
        placed[index] = max(placed[index], placed[index - 1] + gap)
    shift = (sum(placed) - sum(values[index] for index in order)) / len(placed)
    placed = [value - shift for value in placed]
    for index in range(1, len(placed)):
        placed[index] = max(placed[index], placed[index - 1] + gap)
    result = [0.0] * len(values)
    for slot, index in enumerate(order):
        result[index] = placed[slot]
    return result


def plot(gds, png, width=1800):
    if not os.path.isfile(gds):
        raise PlotError(f"{gds}: no such file (run make layout first)")
    labels, box = ports(gds)
    floorplan = parts(gds)
    with tempfile.TemporaryDirectory() as folder:
        picture = os.path.join(folder, "layers.png")
        render(gds, picture, width)
        image = mpimg.imread(picture)

    figure, axes = plt.subplots(figsize=(12, 4.2), dpi=100)
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="antialiased")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_xlim(box.left - 45, box.right + 30)
    axes.set_ylim(box.bottom - 22, box.top + 8)
    axes.set_xticks(range(0, int(box.right) + 1, 50))
    axes.set_yticks(range(0, int(box.top) + 1, 25))

    # ports on the right edge fan out to the right, the rest to the left of the picture
    right = [label for label in labels if label[1] > box.right - 5]
    left = [label for label in labels if label[1] <= box.right - 5]
    for group, x_text, alignment in ((right, box.right + 6, "left"), (left, box.left - 6, "right")):
        heights = spread([y for _, _, y in group], 3.4)
        for (name, x, y), y_text in zip(group, heights):
            axes.annotate(name, (x, y), (x_text, y_text), fontsize=7, ha=alignment, va="center",
                          arrowprops={"arrowstyle": "-", "lw": 0.4, "color": "0.35"})

    # floorplan
    for name, start, stop in floorplan:
        axes.annotate("", (start, box.bottom - 8), (stop, box.bottom - 8),
                      arrowprops={"arrowstyle": "<->", "lw": 0.6})
        axes.text((start + stop) / 2, box.bottom - 12, name, fontsize=7, ha="center", va="top")

    # scale bar
    axes.plot([box.right - 50, box.right], [box.top + 3, box.top + 3], color="black", lw=2)
    axes.text(box.right - 25, box.top + 4, "50 um", fontsize=7, ha="center", va="bottom")
    axes.set_title(f"core, {box.width():.1f} x {box.height():.1f} um", fontsize=9)
    figure.tight_layout()

    # a palette of 64 colours keeps the hatched layers' picture small enough to commit
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(png, optimize=True)
    print(f"wrote {png}")


def main(argv):
    if len(argv) != 2:
        print("usage: plot_layout.py GDS PNG", file=sys.stderr)
        return 2
    try:
        plot(*argv)
    except PlotError as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
