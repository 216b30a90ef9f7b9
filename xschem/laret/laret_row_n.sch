v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -80 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -300 -40 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -300 0 0 0 {name=p3 lab=C}
C {devices/iopin.sym} -300 40 0 0 {name=p4 lab=D}
C {devices/iopin.sym} -300 80 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MA
l=1u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 40 -40 40 {lab=A}
C {devices/lab_pin.sym} -40 40 0 0 {name=l1 sig_type=std_logic lab=A}
N 20 10 60 10 {lab=B}
C {devices/lab_pin.sym} 60 10 0 1 {name=l2 sig_type=std_logic lab=B}
N 20 40 40 40 {lab=VSS}
C {devices/lab_pin.sym} 40 40 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 20 70 60 70 {lab=VSS}
C {devices/lab_pin.sym} 60 70 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 40 0 0 {name=MB
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 40 200 40 {lab=C}
C {devices/lab_pin.sym} 200 40 0 0 {name=l5 sig_type=std_logic lab=C}
N 260 10 300 10 {lab=C}
C {devices/lab_pin.sym} 300 10 0 1 {name=l6 sig_type=std_logic lab=C}
N 260 40 280 40 {lab=VSS}
C {devices/lab_pin.sym} 280 40 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 260 70 300 70 {lab=VSS}
C {devices/lab_pin.sym} 300 70 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 40 0 0 {name=MC
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 40 440 40 {lab=B}
C {devices/lab_pin.sym} 440 40 0 0 {name=l9 sig_type=std_logic lab=B}
N 500 10 540 10 {lab=D}
C {devices/lab_pin.sym} 540 10 0 1 {name=l10 sig_type=std_logic lab=D}
N 500 40 520 40 {lab=VSS}
C {devices/lab_pin.sym} 520 40 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 500 70 540 70 {lab=A}
C {devices/lab_pin.sym} 540 70 0 1 {name=l12 sig_type=std_logic lab=A}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 40 0 0 {name=MD
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 700 40 680 40 {lab=VSS}
C {devices/lab_pin.sym} 680 40 0 0 {name=l13 sig_type=std_logic lab=VSS}
N 740 10 780 10 {lab=VSS}
C {devices/lab_pin.sym} 780 10 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 740 40 760 40 {lab=VSS}
C {devices/lab_pin.sym} 760 40 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 740 70 780 70 {lab=D}
C {devices/lab_pin.sym} 780 70 0 1 {name=l16 sig_type=std_logic lab=D}
