"""Picture of the osc_core layout, with device and port names, by KLayout in batch mode.

usage: layout_png.py GDS PNG
The whole core is on the left and comparator 1, enlarged, on the right.
Device names come from the legend that layout/osc_core.tcl writes beside the GDS.
"""
import os
import struct
import sys

import klayout.db as db
import klayout.lay as lay

# IHP SG13G2 layer, fill colour, hatch (0 solid, 1 hollow, 5 sparse)
LAYERS = [
    ((31, 0), 0xe0e0a0, 1),   # NWell
    ((1, 0), 0x30b030, 0),    # Activ
    ((5, 0), 0xd02020, 0),    # GatPoly
    ((8, 0), 0x2040ff, 5),    # Metal1
    ((10, 0), 0xff9020, 5),   # Metal2
    ((30, 0), 0x10b0b0, 5),   # Metal3
    ((50, 0), 0xa020a0, 5),   # Metal4
    ((67, 0), 0x9090ff, 1),   # Metal5
    ((36, 0), 0x70e070, 0),   # MIM
    ((126, 0), 0xffa0a0, 1),  # TopMetal1
    ((134, 0), 0xffd070, 0),  # TopMetal2
]
NAMES = (255, 0)
HEIGHT = 1650
CORE_WIDTH = 1100
INSET_WIDTH = 700


def read_legend(path):
    with open(path) as legend:
        for line in legend:
            x, y, text = line.split(maxsplit=2)
            yield float(x), float(y), text.strip()


def make_view(layout):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    index = view.show_layout(layout, False)
    view.max_hier()
    for (number, datatype), colour, hatch in LAYERS + [(NAMES, 0x000000, 1)]:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = hatch
        view.insert_layer(view.end_layers(), node)
    return view


def render(view, box, width, text_size):
    view.set_config("default-text-size", str(text_size))
    view.zoom_box(box)
    return view.get_pixels(width, HEIGHT)


# Two pictures of equal height side by side, through the raw pixel format
# (width and height as 32-bit words, then 32-bit pixels row by row)
def side_by_side(left, right):
    rows = []
    for picture in (left, right):
        data = picture.to_bytes()
        width = picture.width()
        rows.append([data[8 + 4 * width * y: 8 + 4 * width * (y + 1)] for y in range(HEIGHT)])
    width = left.width() + right.width()
    body = b"".join(a + b for a, b in zip(*rows))
    return lay.PixelBuffer.from_bytes(struct.pack("<II", width, HEIGHT) + body)


def main(gds, png):
    legend = os.path.splitext(gds)[0] + "_legend.txt"
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()

    # port labels of the top cell and the legend on one text layer, and no
    # other text, since every generated device carries its own pin names
    names = layout.layer(*NAMES)
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            top.shapes(names).insert(shape.text)
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            if index != names:
                texts = [shape for shape in cell.shapes(index).each(db.Shapes.STexts)]
                for shape in texts:
                    cell.shapes(index).erase(shape)
    for x, y, text in read_legend(legend):
        top.shapes(names).insert(db.DText(text, db.DTrans(x, y)))

    # comparator 1 is the leftmost instance of the comparator cell
    comparators = [inst.dbbox() for inst in top.each_inst() if inst.cell.name == "comparator"]
    inset = min(comparators, key=lambda box: box.left).enlarged(1.5, 1.5)
    scale = max(inset.width() / INSET_WIDTH, inset.height() / HEIGHT)
    centre = inset.center()
    inset = db.DBox(centre.x - scale * INSET_WIDTH / 2, centre.y - scale * HEIGHT / 2,
                    centre.x + scale * INSET_WIDTH / 2, centre.y + scale * HEIGHT / 2)

    view = make_view(layout)
    core = render(view, top.dbbox().enlarged(2.0, 2.0), CORE_WIDTH, 1.2)
    detail = render(view, inset, INSET_WIDTH, 0.6)
    side_by_side(core, detail).write_png(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
