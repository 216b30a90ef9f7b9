# Deliberate test bug: removes the guard ring from build/gds/laret_mirror_n.gds.
# The fault mirror_n_ring_removed in signoff/laret.toml runs it in a copy of
# the project, and the guard-ring check must then name the groups without a ring.

import sys

import klayout.db as db

PATH = "build/gds/laret_mirror_n.gds"
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
PSD = (14, 0)
TEXTS = ((8, 1), (8, 25))


def region(layout, cell, layer):
    return db.Region(cell.shapes(layout.layer(*layer))).merged()


def replace(layout, cell, layer, shapes):
    index = layout.layer(*layer)
    cell.shapes(index).clear()
    cell.shapes(index).insert(shapes)


# Read the mirror and flatten it
layout = db.Layout()
try:
    layout.read(PATH)
except RuntimeError as error:
    print(f"remove_mirror_n_ring: cannot read {PATH}: {error}", file=sys.stderr)
    sys.exit(1)
top = layout.cell("laret_mirror_n")
if top is None:
    print(f"remove_mirror_n_ring: no cell laret_mirror_n in {PATH}", file=sys.stderr)
    sys.exit(1)
top.flatten(True)

# Find the ring, the Activ that carries no gate
activ = region(layout, top, ACTIV)
ring = activ.not_interacting(activ & region(layout, top, GATPOLY))
if ring.is_empty():
    print(f"remove_mirror_n_ring: no ring in {PATH}", file=sys.stderr)
    sys.exit(1)

# Delete its Activ, pSD, contacts, Metal1, pin and label
replace(layout, top, ACTIV, activ - ring)
replace(layout, top, PSD, region(layout, top, PSD).not_interacting(ring))
replace(layout, top, CONT, region(layout, top, CONT).not_inside(ring))
replace(layout, top, METAL1, region(layout, top, METAL1) - ring)
replace(layout, top, METAL1_PIN, region(layout, top, METAL1_PIN).not_inside(ring))
for layer in TEXTS:
    shapes = top.shapes(layout.layer(*layer))
    kept = db.Texts(shapes).not_interacting(ring)
    shapes.clear()
    shapes.insert(kept)

layout.write(PATH)
print(f"remove_mirror_n_ring: removed the ring from {PATH}")
