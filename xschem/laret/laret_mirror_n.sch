v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -80 0 0 {name=p1 lab=IIN}
C {devices/opin.sym} -300 -40 0 0 {name=p2 lab=IOUT}
C {devices/ipin.sym} -300 0 0 0 {name=p3 lab=VCASC}
C {devices/iopin.sym} -300 40 0 0 {name=p4 lab=VSS}
C {laret/cascode_mirror_n.sym} 0 0 0 0 {name=x1
w=12u
l=2u
lc=1u
ratio=4}
N -80 -20 -100 -20 {lab=IIN}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l5 sig_type=std_logic lab=IIN}
N -80 20 -100 20 {lab=VCASC}
C {devices/lab_pin.sym} -100 20 0 0 {name=l6 sig_type=std_logic lab=VCASC}
N 80 0 100 0 {lab=IOUT}
C {devices/lab_pin.sym} 100 0 0 1 {name=l7 sig_type=std_logic lab=IOUT}
N 0 80 0 100 {lab=VSS}
C {devices/lab_pin.sym} 0 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
