v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 80 0 60 0 {}
L 4 0 80 0 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IIN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=IOUT dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {IIN} -55 -7.5 0 0 0.2 0.2 {layer=7}
T {IOUT} 55 -7.5 0 1 0.2 0.2 {layer=7}
T {VSS} -12 20 0 0 0.2 0.2 {layer=7}
T {@name} 65 -60 0 0 0.2 0.2 {}
T {@symname} -55 -60 0 0 0.2 0.2 {}
