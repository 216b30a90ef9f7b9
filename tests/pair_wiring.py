# Pair wiring and gate centroids from a GDS
#
# klayout -zz -r tests/pair_wiring.py -rd gds=FILE
# Prints one line a net: NET m1 UM2 m2 UM2 via1 COUNT gate UM2 x UM y UM
import os
import sys

import pya


# Print the reason and exit non-zero, because KLayout exits 0 on sys.exit("text")
def fail(message):
    print(f"pair_wiring: {message}", file=sys.stderr)
    sys.exit(1)


gds = globals().get("gds", "")
if not gds:
    fail("give -rd gds=FILE")
if not os.path.isfile(gds):
    fail(f"missing {gds}")

# Read the layers of the kit's layer map
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
if top is None:
    fail(f"no cell in {gds}")
l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
layers = {}
for name, number in (("activ", 1), ("poly", 5), ("cont", 6), ("m1", 8), ("via1", 19), ("m2", 10)):
    layers[name] = l2n.make_layer(layout.layer(number, 0), name)
    if layers[name].is_empty():
        fail(f"no {name} ({number}/0) in {gds}")
m1_text = l2n.make_text_layer(layout.layer(8, 25), "m1_text")
m2_text = l2n.make_text_layer(layout.layer(10, 25), "m2_text")
gate = layers["poly"] & layers["activ"]
l2n.register(gate, "gate")

# Connect the gates to the metal
for name in ("poly", "cont", "m1", "via1", "m2"):
    l2n.connect(layers[name])
l2n.connect(gate)
l2n.connect(gate, layers["poly"])
l2n.connect(layers["poly"], layers["cont"])
l2n.connect(layers["cont"], layers["m1"])
l2n.connect(layers["m1"], layers["via1"])
l2n.connect(layers["via1"], layers["m2"])
l2n.connect(layers["m1"], m1_text)
l2n.connect(layers["m2"], m2_text)
l2n.extract_netlist()

# Measure each port net of the pair
circuit = l2n.netlist().circuit_by_name(top.name)
unit = layout.dbu
for name in ("GA", "GB", "DA", "DB", "S"):
    net = circuit.net_by_name(name)
    if net is None:
        fail(f"no net {name} in {gds}")
    m1 = l2n.shapes_of_net(net, layers["m1"], True).merged()
    m2 = l2n.shapes_of_net(net, layers["m2"], True).merged()
    vias = l2n.shapes_of_net(net, layers["via1"], True).merged()
    gates = l2n.shapes_of_net(net, gate, True).merged()
    area = 0.0
    x = 0.0
    y = 0.0
    for polygon in gates.each():
        box = polygon.bbox()
        part = polygon.area() * unit * unit
        area += part
        x += part * box.center().x * unit
        y += part * box.center().y * unit
    if area > 0:
        x /= area
        y /= area
    print(f"{name} m1 {m1.area() * unit * unit:.6f} m2 {m2.area() * unit * unit:.6f} "
          f"via1 {vias.count()} gate {area:.6f} x {x:.4f} y {y:.4f}")
