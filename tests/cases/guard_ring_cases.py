# Guard-ring test layouts

import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)

CONTACT = 0.16
CONTACT_PITCH = 0.36
CONTACT_END = 0.2
IMPLANT = 0.18
WELL = 0.62
DBU = 0.001


def box(cell, layer, x0, y0, x1, y1):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))


# Draw one MOS finger, Activ w high with a gate across it, from x y
def mos(cell, kind, x, y, w=2.0, l=1.0):
    width = l + 0.68
    box(cell, ACTIV, x, y, x + width, y + w)
    box(cell, GATPOLY, x + 0.34, y - 0.18, x + 0.34 + l, y + w + 0.18)
    if kind == "pmos":
        box(cell, PSD, x - IMPLANT, y - IMPLANT, x + width + IMPLANT, y + w + IMPLANT)
        box(cell, NWELL, x - WELL, y - WELL, x + width + WELL, y + w + WELL)


# Place a row of contacts along one side, or one contact at its middle
def contact_row(cell, x0, y0, x1, y1, single):
    along_x = x1 - x0 >= y1 - y0
    start, end = (x0, x1) if along_x else (y0, y1)
    middle = (y0 + y1) / 2 if along_x else (x0 + x1) / 2
    count = int((end - start - 2 * CONTACT_END - CONTACT) / CONTACT_PITCH) + 1
    positions = [start + CONTACT_END + index * CONTACT_PITCH for index in range(count)]
    if single:
        positions = [(start + end - CONTACT) / 2]
    for position in positions:
        if along_x:
            box(cell, CONT, position, middle - CONTACT / 2, position + CONTACT, middle + CONTACT / 2)
        else:
            box(cell, CONT, middle - CONTACT / 2, position, middle + CONTACT / 2, position + CONTACT)


# Draw a ring around a clear box, optionally with an opening in its right side
def ring(cell, kind, clear, width=None, label=None, opening=0, cut=(ACTIV, METAL1),
         contacts="all", well="full"):
    width = width or (0.78 if kind == "ptap" else 1.0)
    llx, lly, urx, ury = clear
    ollx, olly, ourx, oury = llx - width, lly - width, urx + width, ury + width
    middle = (lly + ury) / 2
    sides = {
        "bottom": (ollx, olly, ourx, lly),
        "top": (ollx, ury, ourx, oury),
        "left": (ollx, lly, llx, ury),
        "right": (urx, lly, ourx, ury),
    }
    for name, side in sides.items():
        for layer in (ACTIV, METAL1):
            if name == "right" and opening and layer in cut:
                box(cell, layer, urx, lly, ourx, middle)
                box(cell, layer, urx, middle + opening * DBU, ourx, ury)
            else:
                box(cell, layer, *side)
        if kind == "ptap":
            x0, y0, x1, y1 = side
            box(cell, PSD, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        elif well == "band":
            x0, y0, x1, y1 = side
            box(cell, NWELL, x0 - WELL, y0 - WELL, x1 + WELL, y1 + WELL)
        if contacts != name:
            inset = 0.07
            x0, y0, x1, y1 = side
            if name in ("left", "right"):
                x0, x1 = x0 + inset, x1 - inset
            else:
                y0, y1 = y0 + inset, y1 - inset
            contact_row(cell, x0, y0, x1, y1, contacts == "one")
    if kind == "ntap" and well == "full":
        box(cell, NWELL, ollx - WELL, olly - WELL, ourx + WELL, oury + WELL)
    if label:
        index = cell.layout().layer(*METAL1_TEXT)
        cell.shapes(index).insert(db.DText(label, db.DTrans((llx + urx) / 2, (olly + lly) / 2)))


# Draw the NMOS and PMOS pair, each in its ring unless left out
def two_groups(cell, ptap=True, ntap=True):
    mos(cell, "nmos", 0, 0)
    mos(cell, "pmos", 8, 0)
    if ptap:
        ring(cell, "ptap", (-1, -1, 2.68, 3), label="VSS")
    if ntap:
        ring(cell, "ntap", (7, -1, 10.68, 3), label="VDD")


# Draw two NMOS in an outer ptap ring, each in a ring of its own unless left out
def nested(cell, inner=(True, True)):
    ring(cell, "ptap", (-1, -1, 14, 6), label="VSS")
    for x, drawn in zip((1.5, 8.5), inner):
        mos(cell, "nmos", x, 1)
        if drawn:
            ring(cell, "ptap", (x - 1, 0, x + 2.68, 4))


# Draw one NMOS in two ptap rings, in either order
def double_ring(cell, inner_first):
    mos(cell, "nmos", 0, 0)
    rings = [(-1, -1, 2.68, 3), (-3, -3, 4.68, 5)]
    for clear in (rings if inner_first else rings[::-1]):
        ring(cell, "ptap", clear)


def single(cell, clear=(-1, -1, 2.68, 3), **options):
    mos(cell, "nmos", 0, 0)
    ring(cell, "ptap", clear, **options)


def straddle(cell):
    mos(cell, "nmos", 0, 0)
    box(cell, NWELL, 1.0, -0.5, 2.4, 2.5)
    ring(cell, "ptap", (-1, -1, 2.68, 3))


CASES = {
    "two_groups": two_groups,
    "two_groups_no_ptap": lambda cell: two_groups(cell, ptap=False),
    "two_groups_no_ntap": lambda cell: two_groups(cell, ntap=False),
    "opening_both": lambda cell: single(cell, opening=1),
    "opening_activ": lambda cell: single(cell, opening=1, cut=(ACTIV,)),
    "opening_metal1": lambda cell: single(cell, opening=1, cut=(METAL1,)),
    "bare_side": lambda cell: single(cell, contacts="right"),
    "one_contact_a_side": lambda cell: single(cell, contacts="one"),
    "wrong_type_nmos": lambda cell: (mos(cell, "nmos", 0, 0),
                                     ring(cell, "ntap", (-1, -1, 2.68, 3), well="band")),
    "wrong_type_pmos": lambda cell: (mos(cell, "pmos", 0, 0),
                                     ring(cell, "ptap", (-1, -1, 2.68, 3))),
    "wrong_type_inner": lambda cell: (mos(cell, "nmos", 0, 0),
                                      ring(cell, "ntap", (-1, -1, 2.68, 3), well="band"),
                                      ring(cell, "ptap", (-3, -3, 4.68, 5))),
    "nested": nested,
    "nested_inner_removed": lambda cell: nested(cell, inner=(True, False)),
    "double_ring_inner_first": lambda cell: double_ring(cell, True),
    "double_ring_outer_first": lambda cell: double_ring(cell, False),
    "outer_ring_alone": lambda cell: single(cell, clear=(-3, -3, 4.68, 5)),
    "straddle": straddle,
    "no_taps": lambda cell: mos(cell, "nmos", 0, 0),
    "ring_only": lambda cell: ring(cell, "ptap", (-1, -1, 2.68, 3)),
    "empty": lambda cell: None,
}


# Write every case into a folder, each as the top cell "case"
def write_cases(folder):
    for name, draw in CASES.items():
        layout = db.Layout()
        layout.dbu = DBU
        cell = layout.create_cell("case")
        draw(cell)
        path = f"{folder}/{name}.gds"
        layout.write(path)
        print(f"wrote {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: guard_ring_cases.py FOLDER", file=sys.stderr)
        sys.exit(2)
    write_cases(sys.argv[1])
