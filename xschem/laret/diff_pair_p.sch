v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dummies} 600 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -160 0 0 {name=p1 lab=GA}
C {devices/ipin.sym} -300 -120 0 0 {name=p2 lab=GB}
C {devices/opin.sym} -300 -80 0 0 {name=p3 lab=DA}
C {devices/opin.sym} -300 -40 0 0 {name=p4 lab=DB}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=S}
C {devices/iopin.sym} -300 40 0 0 {name=p6 lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MA
l=\{l\}
w=\{w\}
ng=1
m=\{fingers\}
model=sg13_hv_pmos
spiceprefix=X
}
N -20 -120 -40 -120 {lab=GA}
C {devices/lab_pin.sym} -40 -120 0 0 {name=l5 sig_type=std_logic lab=GA}
N 20 -90 60 -90 {lab=DA}
C {devices/lab_pin.sym} 60 -90 0 1 {name=l6 sig_type=std_logic lab=DA}
N 20 -120 40 -120 {lab=B}
C {devices/lab_pin.sym} 40 -120 0 1 {name=l7 sig_type=std_logic lab=B}
N 20 -150 60 -150 {lab=S}
C {devices/lab_pin.sym} 60 -150 0 1 {name=l8 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -120 0 0 {name=MB
l=\{l\}
w=\{w\}
ng=1
m=\{fingers\}
model=sg13_hv_pmos
spiceprefix=X
}
N 280 -120 260 -120 {lab=GB}
C {devices/lab_pin.sym} 260 -120 0 0 {name=l9 sig_type=std_logic lab=GB}
N 320 -90 360 -90 {lab=DB}
C {devices/lab_pin.sym} 360 -90 0 1 {name=l10 sig_type=std_logic lab=DB}
N 320 -120 340 -120 {lab=B}
C {devices/lab_pin.sym} 340 -120 0 1 {name=l11 sig_type=std_logic lab=B}
N 320 -150 360 -150 {lab=S}
C {devices/lab_pin.sym} 360 -150 0 1 {name=l12 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -120 0 0 {name=MD1
l=\{l\}
w=\{w\}
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
N 640 -120 620 -120 {lab=B}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l13 sig_type=std_logic lab=B}
N 680 -90 720 -90 {lab=B}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l14 sig_type=std_logic lab=B}
N 680 -120 700 -120 {lab=B}
C {devices/lab_pin.sym} 700 -120 0 1 {name=l15 sig_type=std_logic lab=B}
N 680 -150 720 -150 {lab=B}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l16 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 40 0 0 {name=MD2
l=\{l\}
w=\{w\}
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
N 640 40 620 40 {lab=B}
C {devices/lab_pin.sym} 620 40 0 0 {name=l17 sig_type=std_logic lab=B}
N 680 70 720 70 {lab=B}
C {devices/lab_pin.sym} 720 70 0 1 {name=l18 sig_type=std_logic lab=B}
N 680 40 700 40 {lab=B}
C {devices/lab_pin.sym} 700 40 0 1 {name=l19 sig_type=std_logic lab=B}
N 680 10 720 10 {lab=B}
C {devices/lab_pin.sym} 720 10 0 1 {name=l20 sig_type=std_logic lab=B}
