v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dummies} 600 -40 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -80 0 0 {name=p1 lab=IIN}
C {devices/opin.sym} -300 -40 0 0 {name=p2 lab=IOUT}
C {devices/iopin.sym} -300 0 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=M1
l=0.45u
w=10u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
N -20 40 -40 40 {lab=IIN}
C {devices/lab_pin.sym} -40 40 0 0 {name=l1 sig_type=std_logic lab=IIN}
N 20 10 60 10 {lab=IIN}
C {devices/lab_pin.sym} 60 10 0 1 {name=l2 sig_type=std_logic lab=IIN}
N 20 40 40 40 {lab=VSS}
C {devices/lab_pin.sym} 40 40 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 20 70 60 70 {lab=VSS}
C {devices/lab_pin.sym} 60 70 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 40 0 0 {name=M2
l=0.45u
w=11u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 280 40 260 40 {lab=IIN}
C {devices/lab_pin.sym} 260 40 0 0 {name=l5 sig_type=std_logic lab=IIN}
N 320 10 360 10 {lab=IOUT}
C {devices/lab_pin.sym} 360 10 0 1 {name=l6 sig_type=std_logic lab=IOUT}
N 320 40 340 40 {lab=VSS}
C {devices/lab_pin.sym} 340 40 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 320 70 360 70 {lab=VSS}
C {devices/lab_pin.sym} 360 70 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 40 0 0 {name=M3
l=0.45u
w=10u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
N 640 40 620 40 {lab=VSS}
C {devices/lab_pin.sym} 620 40 0 0 {name=l9 sig_type=std_logic lab=VSS}
N 680 10 720 10 {lab=VSS}
C {devices/lab_pin.sym} 720 10 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 680 40 700 40 {lab=VSS}
C {devices/lab_pin.sym} 700 40 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 680 70 720 70 {lab=VSS}
C {devices/lab_pin.sym} 720 70 0 1 {name=l12 sig_type=std_logic lab=VSS}
