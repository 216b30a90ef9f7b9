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
L 4 80 -20 60 -20 {}
L 4 80 20 60 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VREFIN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VCMIN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=REFP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=REFN dir=out}
T {VDD} -10 -57.5 0 0 0.2 0.2 {layer=7}
T {VSS} -10 42.5 0 0 0.2 0.2 {layer=7}
T {VREFIN} -55 -27.5 0 0 0.2 0.2 {layer=7}
T {VCMIN} -55 12.5 0 0 0.2 0.2 {layer=7}
T {REFP} 55 -27.5 0 1 0.2 0.2 {layer=7}
T {REFN} 55 12.5 0 1 0.2 0.2 {layer=7}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {@symname} -55 -80 0 0 0.2 0.2 {}
