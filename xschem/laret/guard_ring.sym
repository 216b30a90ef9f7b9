v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="* @name @kind guard ring on @#0:net_name"
lvs_format="* @name @kind guard ring on @#0:net_name"
template="name=R1 kind=ptap"
}
V {}
S {}
E {}
L 4 0 0 0 -20 {}
B 4 -15 -35 15 -20 {}
B 4 -10 -30 10 -25 {}
B 5 -2.5 -2.5 2.5 2.5 {name=TAP dir=inout}
T {@name} 20 -40 0 0 0.2 0.2 {}
T {@kind ring} 20 -25 0 0 0.2 0.2 {layer=13}
