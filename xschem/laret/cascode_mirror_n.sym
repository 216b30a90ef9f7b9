v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname w=@w l=@l lc=@lc ratio=@ratio"
template="name=x1 w=6u l=1u lc=1u ratio=4"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 80 0 60 0 {}
L 4 0 80 0 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IIN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=IOUT dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=VCASC dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {IIN} -55 -27.5 0 0 0.2 0.2 {layer=7}
T {VCASC} -55 12.5 0 0 0.2 0.2 {layer=7}
T {IOUT} 55 -7.5 0 1 0.2 0.2 {layer=7}
T {VSS} -12 20 0 0 0.2 0.2 {layer=7}
T {@name} 65 -60 0 0 0.2 0.2 {}
T {@symname} -55 -60 0 0 0.2 0.2 {}
T {w=@w} 65 -35 0 0 0.2 0.2 {layer=13}
T {l=@l} 65 -23 0 0 0.2 0.2 {layer=13}
T {lc=@lc} 65 -11 0 0 0.2 0.2 {layer=13}
T {ratio=@ratio} 65 1 0 0 0.2 0.2 {layer=13}
