v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -600 -360 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -600 -320 0 0 {name=p2 lab=VG}
C {devices/ipin.sym} -600 -280 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -600 -240 0 0 {name=p4 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=0.45u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 0 -40 0 {lab=VG}
C {devices/lab_pin.sym} -40 0 0 0 {name=l6 sig_type=std_logic lab=VG}
N 20 -30 60 -30 {lab=d1}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l7 sig_type=std_logic lab=d1}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 20 30 60 30 {lab=OUT}
C {devices/lab_pin.sym} 60 30 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=M3
l=0.4u
w=4u
ng=2
m=2
model=sg13_hv_pmos
spiceprefix=X
}
N 220 0 200 0 {lab=d1}
C {devices/lab_pin.sym} 200 0 0 0 {name=l10 sig_type=std_logic lab=d1}
N 260 -30 300 -30 {lab=VDD}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 260 0 280 0 {lab=VDD}
C {devices/lab_pin.sym} 280 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 260 30 300 30 {lab=d1}
C {devices/lab_pin.sym} 300 30 0 1 {name=l13 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=M4
l=0.4u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 0 440 0 {lab=d1}
C {devices/lab_pin.sym} 440 0 0 0 {name=l14 sig_type=std_logic lab=d1}
N 500 -30 540 -30 {lab=VDD}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 500 0 520 0 {lab=VDD}
C {devices/lab_pin.sym} 520 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 500 30 540 30 {lab=x5}
C {devices/lab_pin.sym} 540 30 0 1 {name=l17 sig_type=std_logic lab=x5}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M5
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 700 0 680 0 {lab=x5}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 sig_type=std_logic lab=x5}
N 740 -30 780 -30 {lab=x5}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l19 sig_type=std_logic lab=x5}
N 740 0 760 0 {lab=VSS}
C {devices/lab_pin.sym} 760 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 740 30 780 30 {lab=VSS}
C {devices/lab_pin.sym} 780 30 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M6
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 200 -40 200 {lab=x5}
C {devices/lab_pin.sym} -40 200 0 0 {name=l22 sig_type=std_logic lab=x5}
N 20 170 60 170 {lab=x7}
C {devices/lab_pin.sym} 60 170 0 1 {name=l23 sig_type=std_logic lab=x7}
N 20 200 40 200 {lab=VSS}
C {devices/lab_pin.sym} 40 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 20 230 60 230 {lab=VSS}
C {devices/lab_pin.sym} 60 230 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=M7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 200 200 200 {lab=x7}
C {devices/lab_pin.sym} 200 200 0 0 {name=l26 sig_type=std_logic lab=x7}
N 260 170 300 170 {lab=x7}
C {devices/lab_pin.sym} 300 170 0 1 {name=l27 sig_type=std_logic lab=x7}
N 260 200 280 200 {lab=VSS}
C {devices/lab_pin.sym} 280 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 260 230 300 230 {lab=VSS}
C {devices/lab_pin.sym} 300 230 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=M2
l=0.45u
w=5u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 200 440 200 {lab=x7}
C {devices/lab_pin.sym} 440 200 0 0 {name=l30 sig_type=std_logic lab=x7}
N 500 170 540 170 {lab=OUT}
C {devices/lab_pin.sym} 540 170 0 1 {name=l31 sig_type=std_logic lab=OUT}
N 500 200 520 200 {lab=VSS}
C {devices/lab_pin.sym} 520 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 500 230 540 230 {lab=VSS}
C {devices/lab_pin.sym} 540 230 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=MB0
l=0.7u
w=0.35u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 700 200 680 200 {lab=IBIAS}
C {devices/lab_pin.sym} 680 200 0 0 {name=l34 sig_type=std_logic lab=IBIAS}
N 740 170 780 170 {lab=VDD}
C {devices/lab_pin.sym} 780 170 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 740 200 760 200 {lab=VDD}
C {devices/lab_pin.sym} 760 200 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 740 230 780 230 {lab=IBIAS}
C {devices/lab_pin.sym} 780 230 0 1 {name=l37 sig_type=std_logic lab=IBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MR
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 400 -40 400 {lab=VDD}
C {devices/lab_pin.sym} -40 400 0 0 {name=l38 sig_type=std_logic lab=VDD}
N 20 370 60 370 {lab=b1}
C {devices/lab_pin.sym} 60 370 0 1 {name=l39 sig_type=std_logic lab=b1}
N 20 400 40 400 {lab=VSS}
C {devices/lab_pin.sym} 40 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 20 430 60 430 {lab=IBIAS}
C {devices/lab_pin.sym} 60 430 0 1 {name=l41 sig_type=std_logic lab=IBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 400 0 0 {name=MC
l=10u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 220 400 200 400 {lab=b1}
C {devices/lab_pin.sym} 200 400 0 0 {name=l42 sig_type=std_logic lab=b1}
N 260 370 300 370 {lab=VDD}
C {devices/lab_pin.sym} 300 370 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 260 400 280 400 {lab=VDD}
C {devices/lab_pin.sym} 280 400 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 260 430 300 430 {lab=VDD}
C {devices/lab_pin.sym} 300 430 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 400 0 0 {name=MB1
l=0.7u
w=2.45u
ng=7
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 400 440 400 {lab=b1}
C {devices/lab_pin.sym} 440 400 0 0 {name=l46 sig_type=std_logic lab=b1}
N 500 370 540 370 {lab=VDD}
C {devices/lab_pin.sym} 540 370 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 500 400 520 400 {lab=VDD}
C {devices/lab_pin.sym} 520 400 0 1 {name=l48 sig_type=std_logic lab=VDD}
N 500 430 540 430 {lab=x7}
C {devices/lab_pin.sym} 540 430 0 1 {name=l49 sig_type=std_logic lab=x7}
