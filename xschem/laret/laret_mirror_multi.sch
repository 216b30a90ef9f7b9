v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dummies} 960 -40 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -80 0 0 {name=p1 lab=IIN}
C {devices/opin.sym} -300 -40 0 0 {name=p2 lab=IOUT1}
C {devices/opin.sym} -300 0 0 0 {name=p3 lab=IOUT2}
C {devices/opin.sym} -300 40 0 0 {name=p4 lab=IOUT3}
C {devices/ipin.sym} -300 80 0 0 {name=p5 lab=VCASC}
C {devices/iopin.sym} -300 120 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=M1
l=1u
w=2u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
N -20 140 -40 140 {lab=IIN}
C {devices/lab_pin.sym} -40 140 0 0 {name=l1 sig_type=std_logic lab=IIN}
N 20 110 60 110 {lab=A}
C {devices/lab_pin.sym} 60 110 0 1 {name=l2 sig_type=std_logic lab=A}
N 20 140 40 140 {lab=VSS}
C {devices/lab_pin.sym} 40 140 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 20 170 60 170 {lab=VSS}
C {devices/lab_pin.sym} 60 170 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=M3
l=1u
w=2u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
N -20 40 -40 40 {lab=VCASC}
C {devices/lab_pin.sym} -40 40 0 0 {name=l5 sig_type=std_logic lab=VCASC}
N 20 10 60 10 {lab=IIN}
C {devices/lab_pin.sym} 60 10 0 1 {name=l6 sig_type=std_logic lab=IIN}
N 20 40 40 40 {lab=VSS}
C {devices/lab_pin.sym} 40 40 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 20 70 60 70 {lab=A}
C {devices/lab_pin.sym} 60 70 0 1 {name=l8 sig_type=std_logic lab=A}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 140 0 0 {name=M2A
l=1u
w=2u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
N 220 140 200 140 {lab=IIN}
C {devices/lab_pin.sym} 200 140 0 0 {name=l9 sig_type=std_logic lab=IIN}
N 260 110 300 110 {lab=B1}
C {devices/lab_pin.sym} 300 110 0 1 {name=l10 sig_type=std_logic lab=B1}
N 260 140 280 140 {lab=VSS}
C {devices/lab_pin.sym} 280 140 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 260 170 300 170 {lab=VSS}
C {devices/lab_pin.sym} 300 170 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 40 0 0 {name=M4A
l=1u
w=2u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
N 220 40 200 40 {lab=VCASC}
C {devices/lab_pin.sym} 200 40 0 0 {name=l13 sig_type=std_logic lab=VCASC}
N 260 10 300 10 {lab=IOUT1}
C {devices/lab_pin.sym} 300 10 0 1 {name=l14 sig_type=std_logic lab=IOUT1}
N 260 40 280 40 {lab=VSS}
C {devices/lab_pin.sym} 280 40 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 260 70 300 70 {lab=B1}
C {devices/lab_pin.sym} 300 70 0 1 {name=l16 sig_type=std_logic lab=B1}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 140 0 0 {name=M2B
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 140 440 140 {lab=IIN}
C {devices/lab_pin.sym} 440 140 0 0 {name=l17 sig_type=std_logic lab=IIN}
N 500 110 540 110 {lab=B2}
C {devices/lab_pin.sym} 540 110 0 1 {name=l18 sig_type=std_logic lab=B2}
N 500 140 520 140 {lab=VSS}
C {devices/lab_pin.sym} 520 140 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 500 170 540 170 {lab=VSS}
C {devices/lab_pin.sym} 540 170 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 40 0 0 {name=M4B
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 40 440 40 {lab=VCASC}
C {devices/lab_pin.sym} 440 40 0 0 {name=l21 sig_type=std_logic lab=VCASC}
N 500 10 540 10 {lab=IOUT2}
C {devices/lab_pin.sym} 540 10 0 1 {name=l22 sig_type=std_logic lab=IOUT2}
N 500 40 520 40 {lab=VSS}
C {devices/lab_pin.sym} 520 40 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 500 70 540 70 {lab=B2}
C {devices/lab_pin.sym} 540 70 0 1 {name=l24 sig_type=std_logic lab=B2}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 140 0 0 {name=M2C
l=1u
w=2u
ng=1
m=3
model=sg13_hv_nmos
spiceprefix=X
}
N 700 140 680 140 {lab=IIN}
C {devices/lab_pin.sym} 680 140 0 0 {name=l25 sig_type=std_logic lab=IIN}
N 740 110 780 110 {lab=B3}
C {devices/lab_pin.sym} 780 110 0 1 {name=l26 sig_type=std_logic lab=B3}
N 740 140 760 140 {lab=VSS}
C {devices/lab_pin.sym} 760 140 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 740 170 780 170 {lab=VSS}
C {devices/lab_pin.sym} 780 170 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 40 0 0 {name=M4C
l=1u
w=2u
ng=1
m=3
model=sg13_hv_nmos
spiceprefix=X
}
N 700 40 680 40 {lab=VCASC}
C {devices/lab_pin.sym} 680 40 0 0 {name=l29 sig_type=std_logic lab=VCASC}
N 740 10 780 10 {lab=IOUT3}
C {devices/lab_pin.sym} 780 10 0 1 {name=l30 sig_type=std_logic lab=IOUT3}
N 740 40 760 40 {lab=VSS}
C {devices/lab_pin.sym} 760 40 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 740 70 780 70 {lab=B3}
C {devices/lab_pin.sym} 780 70 0 1 {name=l32 sig_type=std_logic lab=B3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 40 0 0 {name=MD
l=1u
w=2u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
N 1000 40 980 40 {lab=VSS}
C {devices/lab_pin.sym} 980 40 0 0 {name=l33 sig_type=std_logic lab=VSS}
N 1040 10 1080 10 {lab=VSS}
C {devices/lab_pin.sym} 1080 10 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1040 40 1060 40 {lab=VSS}
C {devices/lab_pin.sym} 1060 40 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 1040 70 1080 70 {lab=VSS}
C {devices/lab_pin.sym} 1080 70 0 1 {name=l36 sig_type=std_logic lab=VSS}
