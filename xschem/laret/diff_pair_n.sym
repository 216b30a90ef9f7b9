v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname w=@w l=@l fingers=@fingers"
template="name=x1 w=5u l=1u fingers=4"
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
L 4 80 -20 60 -20 {}
L 4 80 20 60 20 {}
L 4 0 -80 0 -40 {}
L 4 0 80 0 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=GA dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=GB dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=DA dir=out}
B 5 77.5 17.5 82.5 22.5 {name=DB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=S dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {GA} -55 -27.5 0 0 0.2 0.2 {layer=7}
T {GB} -55 12.5 0 0 0.2 0.2 {layer=7}
T {DA} 55 -27.5 0 1 0.2 0.2 {layer=7}
T {DB} 55 12.5 0 1 0.2 0.2 {layer=7}
T {S} -5 -37 0 0 0.2 0.2 {layer=7}
T {VSS} -12 22 0 0 0.2 0.2 {layer=7}
T {@name} 65 -60 0 0 0.2 0.2 {}
T {@symname} -55 -60 0 0 0.2 0.2 {}
T {w=@w} 65 -35 0 0 0.2 0.2 {layer=13}
T {l=@l} 65 -23 0 0 0.2 0.2 {layer=13}
T {fingers=@fingers} 65 -11 0 0 0.2 0.2 {layer=13}
