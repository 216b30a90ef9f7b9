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
L 4 80 -20 60 -20 {}
L 4 80 20 60 20 {}
L 4 0 80 0 40 {}
B 5 77.5 -22.5 82.5 -17.5 {name=D dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=in}
B 5 77.5 17.5 82.5 22.5 {name=S dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {G} -55 -7.5 0 0 0.2 0.2 {layer=7}
T {D} 55 -27.5 0 1 0.2 0.2 {layer=7}
T {S} 55 12.5 0 1 0.2 0.2 {layer=7}
T {VSS} -12 20 0 0 0.2 0.2 {layer=7}
T {@name} 65 -60 0 0 0.2 0.2 {}
T {@symname} -55 -60 0 0 0.2 0.2 {}
