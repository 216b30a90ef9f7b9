# Guard-ring check

import os
import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"guard_rings: no KLayout module in {sys.executable} ({error})", file=sys.stderr)
    sys.exit(1)

LAYER_NAMES = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing",
               "Metal1.label", "Metal1.text", "pSD.drawing", "NWell.drawing")
DEFAULT_LAYERS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "sg13g2_layers.txt")
RING_TYPES = {"NMOS": "ptap", "PMOS": "ntap"}
USAGE = "usage: guard_rings.py [--layers FILE] GDS TOPCELL"


# Print the reason and exit 1, also under KLayout, which exits 0 on sys.exit("text")
def fail(message):
    print(f"guard_rings: {message}", file=sys.stderr)
    sys.exit(1)


def read_layers(path):
    if not os.path.isfile(path):
        fail(f"cannot read layer map {path}: no such file")
    layers = {}
    try:
        with open(path, encoding="ascii") as source:
            lines = source.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read layer map {path}: {error}")
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 3 or words[0] not in LAYER_NAMES \
                or not words[1].isdigit() or not words[2].isdigit():
            fail(f"layer map {path} line {number} is not a known layer with its number "
                 f"and datatype: {line.strip()}")
        if words[0] in layers:
            fail(f"layer map {path} line {number} gives {words[0]} again")
        layers[words[0]] = (int(words[1]), int(words[2]))
    missing = [name for name in LAYER_NAMES if name not in layers]
    if missing:
        fail(f"layer map {path} lacks {', '.join(missing)}")
    return layers


class Cell:
    def __init__(self, layout, cell, layers):
        self.layout = layout
        self.cell = cell
        self.layers = layers

    def region(self, name):
        index = self.layout.find_layer(*self.layers[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def texts(self, name):
        index = self.layout.find_layer(*self.layers[name])
        if index is None:
            return db.Texts()
        return db.Texts(self.cell.begin_shapes_rec(index))

    def layer(self, name):
        number, datatype = self.layers[name]
        return f"{name.split('.')[0]} {number}/{datatype}"

    def box(self, shape):
        box = shape.bbox()
        values = (box.left, box.bottom, box.right, box.top)
        return "(" + " ".join(f"{value * self.layout.dbu:.3f}" for value in values) + ")"

    def point(self, point):
        return f"({point.x * self.layout.dbu:.3f} {point.y * self.layout.dbu:.3f})"


def polygons(region):
    return list(region.each())


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def inside(shape, outline):
    if not isinstance(outline, db.Region):
        outline = db.Region(outline)
    return (db.Region(shape) - outline).is_empty()


# Pick the ring with the smallest hole
def innermost(candidates):
    return min(candidates, key=lambda candidate: candidate[1].area())


# Find the sides of a hole that carry no contact on the ring beside them
def bare_sides(ring, hole, contacts):
    ring_region = db.Region(ring)
    reach = max(ring.bbox().width(), ring.bbox().height())
    bare = []
    for edge in hole.each_edge():
        side = (db.Edges(edge).extended_out(reach) & ring_region).interacting(db.Edges(edge))
        if contacts.inside(side).is_empty():
            bare.append(edge)
    return bare


def main(arguments):
    layers_path = DEFAULT_LAYERS
    if arguments[:1] == ["--layers"]:
        if len(arguments) < 2:
            print(USAGE, file=sys.stderr)
            return 2
        layers_path = arguments[1]
        arguments = arguments[2:]
    if len(arguments) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    path, name = arguments
    layers = read_layers(layers_path)

    # Read the layout
    if not os.path.isfile(path):
        fail(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    top = layout.cell(name)
    if top is None:
        fail(f"{path} has no cell {name}")
    cell = Cell(layout, top, layers)

    # Find the MOS groups, merged Activ that carries a gate
    activ = cell.region("Activ.drawing")
    channels = activ & cell.region("GatPoly.drawing")
    groups = polygons(activ.interacting(channels))
    if not groups:
        fail(f"no MOS group in {name} of {path} (no {cell.layer('Activ.drawing')} "
             f"under {cell.layer('GatPoly.drawing')})")
    groups.sort(key=lambda group: (group.bbox().bottom, group.bbox().left))

    # Split the tap Activ into ptap and ntap
    nwell = cell.region("NWell.drawing")
    psd = cell.region("pSD.drawing")
    metal1 = cell.region("Metal1.drawing")
    contacts = cell.region("Cont.drawing")
    labels = cell.texts("Metal1.text") + cell.texts("Metal1.label")
    taps = activ.not_interacting(channels)
    tap_types = {"ptap": (taps & psd) - nwell, "ntap": (taps - psd) & nwell}

    # Collect every closed ring of tap Activ, counted or not
    closed = [ring for ring in polygons(taps) if ring.holes()]

    # Keep the rings that are closed in Metal1 and contacted along every side
    rings = []
    for kind, tap in tap_types.items():
        for ring in polygons(tap):
            covered = polygons(db.Region(ring) & metal1)
            if ring.holes() and sum(piece.holes() for piece in covered) < ring.holes():
                print(f"{name}: {kind} ring at {cell.box(ring)} is closed in Activ "
                      f"but not in Metal1, so it is not counted")
        for ring in polygons((tap & metal1).merged()):
            ring_contacts = contacts.inside(db.Region(ring))
            for hole in holes(ring):
                bare = bare_sides(ring, hole, ring_contacts)
                for edge in bare:
                    print(f"{name}: {kind} ring at {cell.box(ring)} has no contact along the side "
                          f"from {cell.point(edge.p1)} to {cell.point(edge.p2)}, so it is not counted")
                if not bare:
                    rings.append((kind, ring, hole))

    # Give each group the innermost ring of its type and check that the ring is its own
    missing = 0
    for number, group in enumerate(groups, 1):
        if (db.Region(group) & nwell).is_empty():
            device = "NMOS"
        elif inside(group, nwell):
            device = "PMOS"
        else:
            print(f"{name}: MOS group {number} at {cell.box(group)} straddles the edge of "
                  f"{cell.layer('NWell.drawing')}, so it has no type")
            missing += 1
            continue
        kind = RING_TYPES[device]
        around = [(ring, hole) for ring_kind, ring, hole in rings
                  if ring_kind == kind and inside(group, hole)]
        line = f"{name}: {device} group {number} at {cell.box(group)}"
        if not around:
            print(f"{line} has no {kind} ring of its own")
            missing += 1
            continue
        ring, hole = innermost(around)
        others = [other for other in closed if inside(other, hole)]
        if others:
            print(f"{line} has no {kind} ring of its own, because the nearest, at "
                  f"{cell.box(ring)}, also encloses the ring at {cell.box(others[0])}")
            missing += 1
            continue
        names = sorted({text.string for text in labels.interacting(db.Region(ring)).each()})
        named = f" named {','.join(names)}" if names else ""
        print(f"{line} is in its own {kind} ring at {cell.box(ring)}{named}")

    # Report the verdict
    print(f"{name}: {len(groups) - missing} of {len(groups)} MOS groups have a guard ring of their own")
    if taps.is_empty():
        fail(f"no tap Activ in {name} of {path} (no {cell.layer('Activ.drawing')} without a gate)")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
