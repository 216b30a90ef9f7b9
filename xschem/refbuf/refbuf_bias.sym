v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 120 0 100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 60 -75 80 -75 {}
B 5 77.5 -77.5 82.5 -72.5 {name=IEFN1 dir=out}
T {IEFN1} 55 -82.5 0 1 0.2 0.2 {layer=7}
L 4 60 -45 80 -45 {}
B 5 77.5 -47.5 82.5 -42.5 {name=IEFN2 dir=out}
T {IEFN2} 55 -52.5 0 1 0.2 0.2 {layer=7}
L 4 60 -15 80 -15 {}
B 5 77.5 -17.5 82.5 -12.5 {name=IEFP1 dir=out}
T {IEFP1} 55 -22.5 0 1 0.2 0.2 {layer=7}
L 4 60 15 80 15 {}
B 5 77.5 12.5 82.5 17.5 {name=IEFP2 dir=out}
T {IEFP2} 55 7.5 0 1 0.2 0.2 {layer=7}
L 4 60 45 80 45 {}
B 5 77.5 42.5 82.5 47.5 {name=IOTA1 dir=out}
T {IOTA1} 55 37.5 0 1 0.2 0.2 {layer=7}
L 4 60 75 80 75 {}
B 5 77.5 72.5 82.5 77.5 {name=IOTA2 dir=out}
T {IOTA2} 55 67.5 0 1 0.2 0.2 {layer=7}
T {VDD} -10 -97.5 0 0 0.2 0.2 {layer=7}
T {VSS} -10 82.5 0 0 0.2 0.2 {layer=7}
T {@name} 65 -120 0 0 0.2 0.2 {}
T {@symname} -55 -120 0 0 0.2 0.2 {}
