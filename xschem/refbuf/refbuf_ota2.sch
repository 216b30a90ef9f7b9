v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -600 -360 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -600 -320 0 0 {name=p2 lab=VCMIN}
C {devices/ipin.sym} -600 -280 0 0 {name=p3 lab=VCMS}
C {devices/opin.sym} -600 -240 0 0 {name=p4 lab=CMFB}
C {devices/ipin.sym} -600 -200 0 0 {name=p5 lab=IBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=1u
w=30u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 0 -40 0 {lab=VCMIN}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=VCMIN}
N 20 -30 60 -30 {lab=d1}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l2 sig_type=std_logic lab=d1}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 20 30 60 30 {lab=s}
C {devices/lab_pin.sym} 60 30 0 1 {name=l4 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=M2
l=1u
w=30u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 0 200 0 {lab=VCMS}
C {devices/lab_pin.sym} 200 0 0 0 {name=l5 sig_type=std_logic lab=VCMS}
N 260 -30 300 -30 {lab=d2}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l6 sig_type=std_logic lab=d2}
N 260 0 280 0 {lab=VSS}
C {devices/lab_pin.sym} 280 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 260 30 300 30 {lab=s}
C {devices/lab_pin.sym} 300 30 0 1 {name=l8 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MT
l=1u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 0 440 0 {lab=IBIAS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
N 500 -30 540 -30 {lab=s}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l10 sig_type=std_logic lab=s}
N 500 0 520 0 {lab=VSS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 500 30 540 30 {lab=VSS}
C {devices/lab_pin.sym} 540 30 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MB
l=1u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 700 0 680 0 {lab=IBIAS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l13 sig_type=std_logic lab=IBIAS}
N 740 -30 780 -30 {lab=IBIAS}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l14 sig_type=std_logic lab=IBIAS}
N 740 0 760 0 {lab=VSS}
C {devices/lab_pin.sym} 760 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 740 30 780 30 {lab=VSS}
C {devices/lab_pin.sym} 780 30 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MS
l=1u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 940 0 920 0 {lab=IBIAS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l17 sig_type=std_logic lab=IBIAS}
N 980 -30 1020 -30 {lab=CMFB}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l18 sig_type=std_logic lab=CMFB}
N 980 0 1000 0 {lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 980 30 1020 30 {lab=VSS}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MD
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 200 -40 200 {lab=CMFB}
C {devices/lab_pin.sym} -40 200 0 0 {name=l21 sig_type=std_logic lab=CMFB}
N 20 170 60 170 {lab=CMFB}
C {devices/lab_pin.sym} 60 170 0 1 {name=l22 sig_type=std_logic lab=CMFB}
N 20 200 40 200 {lab=VSS}
C {devices/lab_pin.sym} 40 200 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 20 230 60 230 {lab=VSS}
C {devices/lab_pin.sym} 60 230 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 200 0 0 {name=MP0
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 220 200 200 200 {lab=d1}
C {devices/lab_pin.sym} 200 200 0 0 {name=l25 sig_type=std_logic lab=d1}
N 260 170 300 170 {lab=VDD}
C {devices/lab_pin.sym} 300 170 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 260 200 280 200 {lab=VDD}
C {devices/lab_pin.sym} 280 200 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 260 230 300 230 {lab=d1}
C {devices/lab_pin.sym} 300 230 0 1 {name=l28 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 200 0 0 {name=MP1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 200 440 200 {lab=d2}
C {devices/lab_pin.sym} 440 200 0 0 {name=l29 sig_type=std_logic lab=d2}
N 500 170 540 170 {lab=VDD}
C {devices/lab_pin.sym} 540 170 0 1 {name=l30 sig_type=std_logic lab=VDD}
N 500 200 520 200 {lab=VDD}
C {devices/lab_pin.sym} 520 200 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 500 230 540 230 {lab=d2}
C {devices/lab_pin.sym} 540 230 0 1 {name=l32 sig_type=std_logic lab=d2}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=MP2
l=1u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 700 200 680 200 {lab=d2}
C {devices/lab_pin.sym} 680 200 0 0 {name=l33 sig_type=std_logic lab=d2}
N 740 170 780 170 {lab=VDD}
C {devices/lab_pin.sym} 780 170 0 1 {name=l34 sig_type=std_logic lab=VDD}
N 740 200 760 200 {lab=VDD}
C {devices/lab_pin.sym} 760 200 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 740 230 780 230 {lab=CMFB}
C {devices/lab_pin.sym} 780 230 0 1 {name=l36 sig_type=std_logic lab=CMFB}
