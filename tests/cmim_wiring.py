# MIM array wiring and plate centroids from a GDS
#
# klayout -zz -r tests/cmim_wiring.py -rd gds=FILE
# Prints one line a net: NET m5 UM2 tm1 UM2 topvia1 COUNT mim UM2 x UM y UM
import os
import sys

import pya


# Print the reason and exit non-zero, because KLayout exits 0 on sys.exit("text")
def fail(message):
    print(f"cmim_wiring: {message}", file=sys.stderr)
    sys.exit(1)


gds = globals().get("gds", "")
if not gds:
    fail("give -rd gds=FILE")
if not os.path.isfile(gds):
    fail(f"missing {gds}")

# Read the layers of the kit's layer map
layout = pya.Layout()
try:
    layout.read(gds)
except RuntimeError as error:
    fail(f"cannot read {gds}: {error}")
top = layout.top_cell()
if top is None:
    fail(f"no cell in {gds}")
l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
layers = {}
for name, number in (("m5", 67), ("topvia1", 125), ("tm1", 126), ("vmim", 129), ("mim", 36)):
    layers[name] = l2n.make_layer(layout.layer(number, 0), name)
for name in ("m5", "tm1", "vmim", "mim"):
    if layers[name].is_empty():
        fail(f"no {name} in {gds}")
m5_text = l2n.make_text_layer(layout.layer(67, 25), "m5_text")
tm1_text = l2n.make_text_layer(layout.layer(126, 25), "tm1_text")

# Join each top plate to its TopMetal1 and each bottom plate to its Metal5
for name in layers:
    l2n.connect(layers[name])
l2n.connect(layers["m5"], layers["topvia1"])
l2n.connect(layers["topvia1"], layers["tm1"])
l2n.connect(layers["tm1"], layers["vmim"])
l2n.connect(layers["vmim"], layers["mim"])
l2n.connect(layers["m5"], m5_text)
l2n.connect(layers["tm1"], tm1_text)
l2n.extract_netlist()

# Measure each port net of the array
circuit = l2n.netlist().circuit_by_name(top.name)
unit = layout.dbu
for name in ("TA", "TB", "BA", "BB"):
    net = circuit.net_by_name(name)
    if net is None:
        fail(f"no net {name} in {gds}")
    m5 = l2n.shapes_of_net(net, layers["m5"], True).merged()
    tm1 = l2n.shapes_of_net(net, layers["tm1"], True).merged()
    vias = l2n.shapes_of_net(net, layers["topvia1"], True).merged()
    plates = l2n.shapes_of_net(net, layers["mim"], True).merged()
    area = 0.0
    x = 0.0
    y = 0.0
    for polygon in plates.each():
        box = polygon.bbox()
        part = polygon.area() * unit * unit
        area += part
        x += part * box.center().x * unit
        y += part * box.center().y * unit
    if area > 0:
        x /= area
        y /= area
    print(f"{name} m5 {m5.area() * unit * unit:.6f} tm1 {tm1.area() * unit * unit:.6f} "
          f"topvia1 {vias.count()} mim {area:.6f} x {x:.4f} y {y:.4f}")
