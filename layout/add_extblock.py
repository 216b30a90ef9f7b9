# Add EXTBlock over rppd resistors

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Rppd.d asks for 0.18 um of EXTBlock around the whole poly of the resistor,
# heads included, and EXTB.b for 0.31 um between EXTBlock shapes, so narrower
# gaps between neighbouring resistors are filled as Magic does for its own.
ENCLOSURE_UM = 0.18
SPACE_UM = 0.31


def fail(message):
    print(f"add_extblock: {message}", file=sys.stderr)
    sys.exit(1)


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def main(arguments):
    if len(arguments) != 1:
        print("usage: add_extblock.py GDS", file=sys.stderr)
        return 2
    path = arguments[0]

    # Read the layout
    if not os.path.isfile(path):
        fail(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]

    # Find the rppd bodies, unsalicided p+ poly away from active
    bodies = shapes(layout, top, POLYRES) & shapes(layout, top, PSD) & shapes(layout, top, SALBLOCK)
    bodies = bodies.not_interacting(shapes(layout, top, ACTIV))
    if bodies.is_empty():
        fail(f"no rppd body in {path}")
    poly = (shapes(layout, top, GATPOLY) + shapes(layout, top, POLYRES)).merged()
    resistors = poly.interacting(bodies)

    # Enclose each resistor and close narrow gaps
    enclosure = round(ENCLOSURE_UM / layout.dbu)
    half_space = round(SPACE_UM / layout.dbu / 2)
    block = resistors.sized(enclosure).sized(half_space).sized(-half_space)
    block = (block + shapes(layout, top, EXTBLOCK)).merged()

    # Replace the EXTBlock of the top cell and write the file back
    index = layout.layer(*EXTBLOCK)
    top.shapes(index).clear()
    top.shapes(index).insert(block)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    temporary = path + ".tmp"
    try:
        layout.write(temporary, options)
        os.replace(temporary, path)
    except (RuntimeError, OSError) as error:
        if os.path.exists(temporary):
            os.remove(temporary)
        fail(f"cannot write {path}: {error}")
    area = block.area() * layout.dbu ** 2
    print(f"add_extblock: {path}: {bodies.count()} rppd bodies, "
          f"EXTBlock {block.count()} shapes, {area:.3f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
