v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {laret/laret_pair_p.sym} 0 0 0 0 {name=xp}
N -80 -20 -100 -20 {lab=ga}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l1 sig_type=std_logic lab=ga}
N -80 20 -100 20 {lab=gb}
C {devices/lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=gb}
N 80 -20 100 -20 {lab=da}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l3 sig_type=std_logic lab=da}
N 80 20 100 20 {lab=db}
C {devices/lab_pin.sym} 100 20 0 1 {name=l4 sig_type=std_logic lab=db}
N 0 -80 0 -100 {lab=s}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l5 sig_type=std_logic lab=s}
N 0 80 0 100 {lab=s}
C {devices/lab_pin.sym} 0 100 0 1 {name=l6 sig_type=std_logic lab=s}
C {devices/vsource.sym} -500 0 0 0 {name=Vsupply value=\{vdd\}}
N -500 -30 -500 -50 {lab=VDD}
C {devices/lab_pin.sym} -500 -50 0 1 {name=l7 sig_type=std_logic lab=VDD}
N -500 30 -500 40 {lab=GND}
C {devices/gnd.sym} -500 40 0 0 {name=g8 lab=GND}
C {devices/isource.sym} -400 0 0 0 {name=Itail value=60u}
N -400 -30 -400 -50 {lab=VDD}
C {devices/lab_pin.sym} -400 -50 0 1 {name=l9 sig_type=std_logic lab=VDD}
N -400 30 -400 50 {lab=s}
C {devices/lab_pin.sym} -400 50 0 1 {name=l10 sig_type=std_logic lab=s}
C {devices/vsource.sym} -500 200 0 0 {name=Vcm value=1.0}
N -500 170 -500 150 {lab=cm}
C {devices/lab_pin.sym} -500 150 0 1 {name=l11 sig_type=std_logic lab=cm}
N -500 230 -500 240 {lab=GND}
C {devices/gnd.sym} -500 240 0 0 {name=g12 lab=GND}
C {devices/vsource.sym} -400 200 0 0 {name=Vdiff value=0}
N -400 170 -400 150 {lab=vd}
C {devices/lab_pin.sym} -400 150 0 1 {name=l13 sig_type=std_logic lab=vd}
N -400 230 -400 240 {lab=GND}
C {devices/gnd.sym} -400 240 0 0 {name=g14 lab=GND}
C {devices/vcvs.sym} -250 200 0 0 {name=Ea value=0.5}
N -250 170 -250 150 {lab=ga}
C {devices/lab_pin.sym} -250 150 0 1 {name=l15 sig_type=std_logic lab=ga}
N -250 230 -250 250 {lab=cm}
C {devices/lab_pin.sym} -250 250 0 1 {name=l16 sig_type=std_logic lab=cm}
N -290 180 -310 180 {lab=vd}
C {devices/lab_pin.sym} -310 180 0 0 {name=l17 sig_type=std_logic lab=vd}
N -290 220 -310 220 {lab=GND}
C {devices/gnd.sym} -310 220 0 0 {name=g18 lab=GND}
C {devices/vcvs.sym} -100 200 0 0 {name=Eb value=-0.5}
N -100 170 -100 150 {lab=gb}
C {devices/lab_pin.sym} -100 150 0 1 {name=l19 sig_type=std_logic lab=gb}
N -100 230 -100 250 {lab=cm}
C {devices/lab_pin.sym} -100 250 0 1 {name=l20 sig_type=std_logic lab=cm}
N -140 180 -160 180 {lab=vd}
C {devices/lab_pin.sym} -160 180 0 0 {name=l21 sig_type=std_logic lab=vd}
N -140 220 -160 220 {lab=GND}
C {devices/gnd.sym} -160 220 0 0 {name=g22 lab=GND}
C {devices/res.sym} 200 100 0 0 {name=Ra value=16.7k m=1}
N 200 70 200 50 {lab=da}
C {devices/lab_pin.sym} 200 50 0 1 {name=l23 sig_type=std_logic lab=da}
N 200 130 200 140 {lab=GND}
C {devices/gnd.sym} 200 140 0 0 {name=g24 lab=GND}
C {devices/res.sym} 300 100 0 0 {name=Rb value=16.7k m=1}
N 300 70 300 50 {lab=db}
C {devices/lab_pin.sym} 300 50 0 1 {name=l25 sig_type=std_logic lab=db}
N 300 130 300 140 {lab=GND}
C {devices/gnd.sym} 300 140 0 0 {name=g26 lab=GND}
C {devices/code_shown.sym} -500 400 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOShv.lib mos_tt
.param vdd=3.3
"}
C {devices/code_shown.sym} 400 -200 0 0 {name=CONTROL only_toplevel=true
value=".control
set num_threads=1

* sweep the differential input, clear of 0 V so no point sits on the crossing
dc vdiff -20.05m 20.05m 0.1m

* input where both drains meet
meas dc vcross when v(da)=v(db)
let offset_mv = 1000 * abs(vcross)
print offset_mv
.endc
"}
