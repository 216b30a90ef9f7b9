v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=GA}
C {devices/ipin.sym} -300 -80 0 0 {name=p2 lab=GB}
C {devices/opin.sym} -300 -40 0 0 {name=p3 lab=DA}
C {devices/opin.sym} -300 0 0 0 {name=p4 lab=DB}
C {devices/iopin.sym} -300 40 0 0 {name=p5 lab=S}
C {devices/iopin.sym} -300 80 0 0 {name=p6 lab=VSS}
C {laret/diff_pair_n.sym} 0 0 0 0 {name=x1
w=5u
l=1u
fingers=4}
N -80 -20 -100 -20 {lab=GA}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l7 sig_type=std_logic lab=GA}
N -80 20 -100 20 {lab=GB}
C {devices/lab_pin.sym} -100 20 0 0 {name=l8 sig_type=std_logic lab=GB}
N 80 -20 100 -20 {lab=DA}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l9 sig_type=std_logic lab=DA}
N 80 20 100 20 {lab=DB}
C {devices/lab_pin.sym} 100 20 0 1 {name=l10 sig_type=std_logic lab=DB}
N 0 -80 0 -100 {lab=S}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l11 sig_type=std_logic lab=S}
N 0 80 0 100 {lab=VSS}
C {devices/lab_pin.sym} 0 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
