v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=T0}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=T1}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=T2}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=T3}
C {devices/iopin.sym} -300 -80 0 0 {name=p5 lab=T4}
C {devices/iopin.sym} -300 -50 0 0 {name=p6 lab=T5}
C {devices/iopin.sym} -300 -20 0 0 {name=p7 lab=T6}
C {devices/iopin.sym} -300 10 0 0 {name=p8 lab=T7}
C {devices/iopin.sym} -300 40 0 0 {name=p9 lab=T8}
C {devices/iopin.sym} -300 70 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/rppd.sym} -100 0 0 0 {name=RD1
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N -100 -30 -100 -50 {lab=VSS}
C {devices/lab_pin.sym} -100 -50 0 1 {name=l1 sig_type=std_logic lab=VSS}
N -100 30 -100 50 {lab=VSS}
C {devices/lab_pin.sym} -100 50 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 -30 0 -50 {lab=T0}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l3 sig_type=std_logic lab=T0}
N 0 30 0 50 {lab=T1}
C {devices/lab_pin.sym} 0 50 0 1 {name=l4 sig_type=std_logic lab=T1}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R2
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 100 -30 100 -50 {lab=T1}
C {devices/lab_pin.sym} 100 -50 0 1 {name=l5 sig_type=std_logic lab=T1}
N 100 30 100 50 {lab=T2}
C {devices/lab_pin.sym} 100 50 0 1 {name=l6 sig_type=std_logic lab=T2}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R3
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 200 -30 200 -50 {lab=T2}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l7 sig_type=std_logic lab=T2}
N 200 30 200 50 {lab=T3}
C {devices/lab_pin.sym} 200 50 0 1 {name=l8 sig_type=std_logic lab=T3}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R4
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 300 -30 300 -50 {lab=T3}
C {devices/lab_pin.sym} 300 -50 0 1 {name=l9 sig_type=std_logic lab=T3}
N 300 30 300 50 {lab=T4}
C {devices/lab_pin.sym} 300 50 0 1 {name=l10 sig_type=std_logic lab=T4}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R5
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 400 -30 400 -50 {lab=T4}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l11 sig_type=std_logic lab=T4}
N 400 30 400 50 {lab=T5}
C {devices/lab_pin.sym} 400 50 0 1 {name=l12 sig_type=std_logic lab=T5}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R6
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 500 -30 500 -50 {lab=T5}
C {devices/lab_pin.sym} 500 -50 0 1 {name=l13 sig_type=std_logic lab=T5}
N 500 30 500 50 {lab=T6}
C {devices/lab_pin.sym} 500 50 0 1 {name=l14 sig_type=std_logic lab=T6}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R7
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 600 -30 600 -50 {lab=T6}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l15 sig_type=std_logic lab=T6}
N 600 30 600 50 {lab=T7}
C {devices/lab_pin.sym} 600 50 0 1 {name=l16 sig_type=std_logic lab=T7}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R8
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 700 -30 700 -50 {lab=T7}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l17 sig_type=std_logic lab=T7}
N 700 30 700 50 {lab=T8}
C {devices/lab_pin.sym} 700 50 0 1 {name=l18 sig_type=std_logic lab=T8}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RD2
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 800 -30 800 -50 {lab=VSS}
C {devices/lab_pin.sym} 800 -50 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 800 30 800 50 {lab=VSS}
C {devices/lab_pin.sym} 800 50 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {laret/guard_ring.sym} 900 40 0 0 {name=G1 kind=ptap}
N 900 40 900 60 {lab=VSS}
C {devices/lab_pin.sym} 900 60 0 1 {name=l21 sig_type=std_logic lab=VSS}
