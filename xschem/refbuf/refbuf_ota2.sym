v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 80 0 60 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VCMIN dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=VCMS dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=CMFB dir=out}
B 5 -82.5 27.5 -77.5 32.5 {name=IBIAS dir=in}
T {VDD} -10 -57.5 0 0 0.2 0.2 {layer=7}
T {VSS} -10 42.5 0 0 0.2 0.2 {layer=7}
T {VCMIN} -55 -37.5 0 0 0.2 0.2 {layer=7}
T {VCMS} -55 -7.5 0 0 0.2 0.2 {layer=7}
T {CMFB} 55 -7.5 0 1 0.2 0.2 {layer=7}
T {IBIAS} -55 22.5 0 0 0.2 0.2 {layer=7}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {@symname} -55 -80 0 0 0.2 0.2 {}
