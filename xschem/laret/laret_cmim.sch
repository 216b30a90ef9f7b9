v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -120 0 0 {name=p1 lab=TA}
C {devices/iopin.sym} -300 -90 0 0 {name=p2 lab=BA}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=TB}
C {devices/iopin.sym} -300 -30 0 0 {name=p4 lab=BB}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA[1:8]
model=cap_cmim
w=30.0e-6
l=30.0e-6
m=1
spiceprefix=X}
N 0 -30 0 -50 {lab=TA}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 sig_type=std_logic lab=TA}
N 0 30 0 50 {lab=BA}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 sig_type=std_logic lab=BA}
C {sg13g2_pr/cap_cmim.sym} 150 0 0 0 {name=CB[1:8]
model=cap_cmim
w=30.0e-6
l=30.0e-6
m=1
spiceprefix=X}
N 150 -30 150 -50 {lab=TB}
C {devices/lab_pin.sym} 150 -50 0 1 {name=l3 sig_type=std_logic lab=TB}
N 150 30 150 50 {lab=BB}
C {devices/lab_pin.sym} 150 50 0 1 {name=l4 sig_type=std_logic lab=BB}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CD[1:20]
model=cap_cmim
w=30.0e-6
l=30.0e-6
m=1
spiceprefix=X}
N 300 -30 300 -50 {lab=VSS}
C {devices/lab_pin.sym} 300 -50 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 300 30 300 50 {lab=VSS}
C {devices/lab_pin.sym} 300 50 0 1 {name=l6 sig_type=std_logic lab=VSS}
