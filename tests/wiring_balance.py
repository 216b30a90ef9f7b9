# Wiring and device centroids of the two halves of a pair or a MIM array
#
# klayout -zz -r tests/wiring_balance.py -rd kind=pair|cmim -rd gds=FILE
# Prints one line a net: NET WIRE UM2 WIRE UM2 VIA COUNT DEVICE UM2 x UM y UM
import os
import sys

import pya

# Layers (GDS number, datatype 0), the layers that must be drawn, connections,
# nets and the measured names of each kind
KINDS = {
    "pair": {
        "layers": (("activ", 1), ("poly", 5), ("cont", 6), ("m1", 8), ("via1", 19), ("m2", 10)),
        "texts": (("m1", 8), ("m2", 10)),
        "chain": ("poly", "cont", "m1", "via1", "m2"),
        "required": ("activ", "poly", "cont", "m1", "via1", "m2"),
        "nets": ("GA", "GB", "DA", "DB", "S"),
        "measure": ("m1", "m2", "via1", "gate"),
    },
    "cmim": {
        "layers": (("m5", 67), ("topvia1", 125), ("tm1", 126), ("vmim", 129), ("mim", 36)),
        "texts": (("m5", 67), ("tm1", 126)),
        "chain": ("m5", "topvia1", "tm1", "vmim", "mim"),
        "required": ("m5", "tm1", "vmim", "mim"),
        "nets": ("TA", "TB", "BA", "BB"),
        "measure": ("m5", "tm1", "topvia1", "mim"),
    },
}


# Print the reason and exit non-zero, because KLayout exits 0 on sys.exit("text")
def fail(message):
    print(f"wiring_balance: {message}", file=sys.stderr)
    sys.exit(1)


kind = globals().get("kind", "")
gds = globals().get("gds", "")
if kind not in KINDS or not gds:
    fail("give -rd kind=pair|cmim -rd gds=FILE")
if not os.path.isfile(gds):
    fail(f"missing {gds}")
spec = KINDS[kind]

# Read the layout and its layers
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
for name, number in spec["layers"]:
    layers[name] = l2n.make_layer(layout.layer(number, 0), name)
    if name in spec["required"] and layers[name].is_empty():
        fail(f"no {name} ({number}/0) in {gds}")
if kind == "pair":
    layers["gate"] = layers["poly"] & layers["activ"]
    l2n.register(layers["gate"], "gate")

# Connect each layer to the next one in the chain and to its labels
for name in spec["chain"]:
    l2n.connect(layers[name])
for lower, upper in zip(spec["chain"], spec["chain"][1:]):
    l2n.connect(layers[lower], layers[upper])
if kind == "pair":
    l2n.connect(layers["gate"])
    l2n.connect(layers["gate"], layers["poly"])
for name, number in spec["texts"]:
    l2n.connect(layers[name], l2n.make_text_layer(layout.layer(number, 25), f"{name}_text"))
l2n.extract_netlist()

# Measure each port net
circuit = l2n.netlist().circuit_by_name(top.name)
unit = layout.dbu
wire, other, via, device = spec["measure"]
for name in spec["nets"]:
    net = circuit.net_by_name(name)
    if net is None:
        fail(f"no net {name} in {gds}")
    shapes = {key: l2n.shapes_of_net(net, layers[key], True).merged() for key in spec["measure"]}
    area = 0.0
    x = 0.0
    y = 0.0
    for polygon in shapes[device].each():
        box = polygon.bbox()
        part = polygon.area() * unit * unit
        area += part
        x += part * box.center().x * unit
        y += part * box.center().y * unit
    if area > 0:
        x /= area
        y /= area
    print(f"{name} {wire} {shapes[wire].area() * unit * unit:.6f} "
          f"{other} {shapes[other].area() * unit * unit:.6f} "
          f"{via} {shapes[via].count()} {device} {area:.6f} x {x:.4f} y {y:.4f}")
