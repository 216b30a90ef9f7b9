v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dummies} 600 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -160 0 0 {name=p1 lab=IIN}
C {devices/opin.sym} -300 -120 0 0 {name=p2 lab=IOUT}
C {devices/ipin.sym} -300 -80 0 0 {name=p3 lab=VCASC}
C {devices/iopin.sym} -300 -40 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=M3
l=\{lc\}
w=\{w\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 -120 -40 -120 {lab=VCASC}
C {devices/lab_pin.sym} -40 -120 0 0 {name=l5 sig_type=std_logic lab=VCASC}
N 20 -150 60 -150 {lab=A}
C {devices/lab_pin.sym} 60 -150 0 1 {name=l6 sig_type=std_logic lab=A}
N 20 -120 40 -120 {lab=VDD}
C {devices/lab_pin.sym} 40 -120 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 20 -90 60 -90 {lab=IIN}
C {devices/lab_pin.sym} 60 -90 0 1 {name=l8 sig_type=std_logic lab=IIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -120 0 0 {name=M4
l=\{lc\}
w=\{w\}
ng=1
m=\{ratio\}
model=sg13_hv_pmos
spiceprefix=X
}
N 280 -120 260 -120 {lab=VCASC}
C {devices/lab_pin.sym} 260 -120 0 0 {name=l9 sig_type=std_logic lab=VCASC}
N 320 -150 360 -150 {lab=B}
C {devices/lab_pin.sym} 360 -150 0 1 {name=l10 sig_type=std_logic lab=B}
N 320 -120 340 -120 {lab=VDD}
C {devices/lab_pin.sym} 340 -120 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 320 -90 360 -90 {lab=IOUT}
C {devices/lab_pin.sym} 360 -90 0 1 {name=l12 sig_type=std_logic lab=IOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 40 0 0 {name=M1
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 40 -40 40 {lab=IIN}
C {devices/lab_pin.sym} -40 40 0 0 {name=l13 sig_type=std_logic lab=IIN}
N 20 10 60 10 {lab=VDD}
C {devices/lab_pin.sym} 60 10 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 20 40 40 40 {lab=VDD}
C {devices/lab_pin.sym} 40 40 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 20 70 60 70 {lab=A}
C {devices/lab_pin.sym} 60 70 0 1 {name=l16 sig_type=std_logic lab=A}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 40 0 0 {name=M2
l=\{l\}
w=\{w\}
ng=1
m=\{ratio\}
model=sg13_hv_pmos
spiceprefix=X
}
N 280 40 260 40 {lab=IIN}
C {devices/lab_pin.sym} 260 40 0 0 {name=l17 sig_type=std_logic lab=IIN}
N 320 10 360 10 {lab=VDD}
C {devices/lab_pin.sym} 360 10 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 320 40 340 40 {lab=VDD}
C {devices/lab_pin.sym} 340 40 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 320 70 360 70 {lab=B}
C {devices/lab_pin.sym} 360 70 0 1 {name=l20 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -120 0 0 {name=M5
l=\{lc\}
w=\{w\}
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
N 640 -120 620 -120 {lab=VDD}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l21 sig_type=std_logic lab=VDD}
N 680 -150 720 -150 {lab=VDD}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 680 -120 700 -120 {lab=VDD}
C {devices/lab_pin.sym} 700 -120 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 680 -90 720 -90 {lab=VDD}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 40 0 0 {name=M6
l=\{l\}
w=\{w\}
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
N 640 40 620 40 {lab=VDD}
C {devices/lab_pin.sym} 620 40 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 680 10 720 10 {lab=VDD}
C {devices/lab_pin.sym} 720 10 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 680 40 700 40 {lab=VDD}
C {devices/lab_pin.sym} 700 40 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 680 70 720 70 {lab=VDD}
C {devices/lab_pin.sym} 720 70 0 1 {name=l28 sig_type=std_logic lab=VDD}
