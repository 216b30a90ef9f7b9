v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -80 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -300 -40 0 0 {name=p2 lab=G}
C {devices/iopin.sym} -300 0 0 0 {name=p3 lab=S}
C {devices/iopin.sym} -300 40 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 0 -40 0 {lab=G}
C {devices/lab_pin.sym} -40 0 0 0 {name=l5 sig_type=std_logic lab=G}
N 20 -30 60 -30 {lab=S}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l6 sig_type=std_logic lab=S}
N 20 0 40 0 {lab=VDD}
C {devices/lab_pin.sym} 40 0 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 20 30 60 30 {lab=D}
C {devices/lab_pin.sym} 60 30 0 1 {name=l8 sig_type=std_logic lab=D}
C {laret/guard_ring.sym} 200 40 0 0 {name=R1 kind=ntap}
N 200 40 200 60 {lab=VDD}
C {devices/lab_pin.sym} 200 60 0 1 {name=l9 sig_type=std_logic lab=VDD}
