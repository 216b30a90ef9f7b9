v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {laret/laret_string.sym} 0 0 0 0 {name=xs}
N -80 -80 -100 -80 {lab=GND}
C {devices/gnd.sym} -100 -80 1 0 {name=g1 lab=GND}
N -80 -60 -100 -60 {lab=t1}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l1 sig_type=std_logic lab=t1}
N -80 -40 -100 -40 {lab=t2}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l2 sig_type=std_logic lab=t2}
N -80 -20 -100 -20 {lab=t3}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l3 sig_type=std_logic lab=t3}
N -80 0 -100 0 {lab=t4}
C {devices/lab_pin.sym} -100 0 0 0 {name=l4 sig_type=std_logic lab=t4}
N -80 20 -100 20 {lab=t5}
C {devices/lab_pin.sym} -100 20 0 0 {name=l5 sig_type=std_logic lab=t5}
N -80 40 -100 40 {lab=t6}
C {devices/lab_pin.sym} -100 40 0 0 {name=l6 sig_type=std_logic lab=t6}
N -80 60 -100 60 {lab=t7}
C {devices/lab_pin.sym} -100 60 0 0 {name=l7 sig_type=std_logic lab=t7}
N -80 80 -100 80 {lab=t8}
C {devices/lab_pin.sym} -100 80 0 0 {name=l8 sig_type=std_logic lab=t8}
N 0 140 0 160 {lab=GND}
C {devices/gnd.sym} 0 160 0 0 {name=g2 lab=GND}
C {devices/vsource.sym} -300 0 0 0 {name=Vstring value=\{vdd\}}
N -300 -30 -300 -50 {lab=t8}
C {devices/lab_pin.sym} -300 -50 0 1 {name=l9 sig_type=std_logic lab=t8}
N -300 30 -300 40 {lab=GND}
C {devices/gnd.sym} -300 40 0 0 {name=g3 lab=GND}
C {devices/code_shown.sym} -500 300 0 0 {name=MODELS only_toplevel=true
value=".lib cornerRES.lib res_typ
.param vdd=3.3
"}
C {devices/code_shown.sym} 200 -200 0 0 {name=CONTROL only_toplevel=true
value=".control
set num_threads=1

* nominal string at 260 Ohm/sq and 35 Ohm um per head, 27 C
let unit_count = 8
let w_um = 0.5
let l_um = 16
let r_nominal = unit_count * (260 * l_um / (w_um + 0.012) + 2 * 35 / w_um)

* drive the whole string from the supply, T0 at ground
op
let v_end = v(t8)
let v_middle = v(t4)
let i_string = abs(i(vstring))
print v_end
print v_middle
print i_string
print r_nominal
.endc
"}
