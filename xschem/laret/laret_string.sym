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
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 0 140 0 100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=T0 dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=T1 dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=T2 dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=T3 dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=T4 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=T5 dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=T6 dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=T7 dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=T8 dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {T0} -55 -87.5 0 0 0.2 0.2 {layer=7}
T {T1} -55 -67.5 0 0 0.2 0.2 {layer=7}
T {T2} -55 -47.5 0 0 0.2 0.2 {layer=7}
T {T3} -55 -27.5 0 0 0.2 0.2 {layer=7}
T {T4} -55 -7.5 0 0 0.2 0.2 {layer=7}
T {T5} -55 12.5 0 0 0.2 0.2 {layer=7}
T {T6} -55 32.5 0 0 0.2 0.2 {layer=7}
T {T7} -55 52.5 0 0 0.2 0.2 {layer=7}
T {T8} -55 72.5 0 0 0.2 0.2 {layer=7}
T {VSS} -12 80 0 0 0.2 0.2 {layer=7}
T {@name} 65 -120 0 0 0.2 0.2 {}
T {@symname} -55 -120 0 0 0.2 0.2 {}
