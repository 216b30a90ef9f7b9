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
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 80 -40 60 -40 {}
L 4 80 0 60 0 {}
L 4 80 40 60 40 {}
L 4 0 100 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IIN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VCASC dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=IOUT1 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=IOUT2 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=IOUT3 dir=out}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {IIN} -55 -27.5 0 0 0.2 0.2 {layer=7}
T {VCASC} -55 12.5 0 0 0.2 0.2 {layer=7}
T {IOUT1} 55 -47.5 0 1 0.2 0.2 {layer=7}
T {IOUT2} 55 -7.5 0 1 0.2 0.2 {layer=7}
T {IOUT3} 55 32.5 0 1 0.2 0.2 {layer=7}
T {VSS} -12 40 0 0 0.2 0.2 {layer=7}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {@symname} -55 -80 0 0 0.2 0.2 {}
