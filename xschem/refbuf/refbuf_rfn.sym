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
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 80 0 60 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VG dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=IBIAS dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout}
T {VDD} -10 -57.5 0 0 0.2 0.2 {layer=7}
T {VSS} -10 42.5 0 0 0.2 0.2 {layer=7}
T {VG} -55 -27.5 0 0 0.2 0.2 {layer=7}
T {IBIAS} -55 12.5 0 0 0.2 0.2 {layer=7}
T {OUT} 55 -7.5 0 1 0.2 0.2 {layer=7}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {@symname} -55 -80 0 0 0.2 0.2 {}
