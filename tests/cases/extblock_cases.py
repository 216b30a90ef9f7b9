# EXTBlock test layouts

import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


def box(layout, cell, layer, x0, y0, x1, y1):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))


# Draw one rppd as Magic writes it, w wide and l long, poly from x y
def resistor(layout, cell, x, y, w=0.5, l=4.0, salblock=True):
    head = 0.43
    box(layout, cell, GATPOLY, x, y, x + w, y + head)
    box(layout, cell, GATPOLY, x, y + head + l, x + w, y + 2 * head + l)
    box(layout, cell, POLYRES, x, y + head, x + w, y + head + l)
    box(layout, cell, PSD, x - 0.18, y - 0.18, x + w + 0.18, y + 2 * head + l + 0.18)
    if salblock:
        box(layout, cell, SALBLOCK, x - 0.2, y + head, x + w + 0.2, y + head + l)


def write(path, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    draw(layout, cell)
    layout.write(path)


# Write every case into a folder
def write_cases(folder):
    cases = {
        "single": lambda layout, cell: resistor(layout, cell, 0, 0),
        # poly 0.66 um apart leaves 0.30 um between the EXTBlock shapes
        "gap_inside": lambda layout, cell: (resistor(layout, cell, 0, 0),
                                            resistor(layout, cell, 1.16, 0)),
        # poly 0.68 um apart leaves 0.32 um
        "gap_outside": lambda layout, cell: (resistor(layout, cell, 0, 0),
                                             resistor(layout, cell, 1.18, 0)),
        "over_activ": lambda layout, cell: (resistor(layout, cell, 0, 0),
                                            box(layout, cell, ACTIV, -0.1, 2, 0.6, 2.5)),
        "no_salblock": lambda layout, cell: resistor(layout, cell, 0, 0, salblock=False),
        "metal_only": lambda layout, cell: box(layout, cell, METAL1, 0, 0, 1, 1),
    }
    for name, draw in cases.items():
        write(f"{folder}/{name}.gds", draw)
        print(f"wrote {folder}/{name}.gds")


# Print the EXTBlock shapes and the bounding box of all poly in um
def report(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cells()[0]

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    def um(box):
        return " ".join(f"{value * layout.dbu:.3f}" for value in
                        (box.left, box.bottom, box.right, box.top))

    block = region(EXTBLOCK)
    print(f"extblock {block.count()}")
    for polygon in block.each():
        kind = "box" if polygon.is_box() else "polygon"
        print(f"shape {kind} {um(polygon.bbox())}")
    poly = region(GATPOLY) + region(POLYRES)
    print(f"poly {um(poly.bbox())}")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("write", "report"):
        print("usage: extblock_cases.py write FOLDER | report GDS", file=sys.stderr)
        sys.exit(2)
    if sys.argv[1] == "write":
        write_cases(sys.argv[2])
    else:
        report(sys.argv[2])
