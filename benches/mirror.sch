v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {laret/laret_mirror_n.sym} 0 0 0 0 {name=xn}
N -80 -20 -100 -20 {lab=iin_n}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l1 sig_type=std_logic lab=iin_n}
N -80 20 -100 20 {lab=vcasc_n}
C {devices/lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=vcasc_n}
N 80 0 100 0 {lab=iout_n}
C {devices/lab_pin.sym} 100 0 0 1 {name=l3 sig_type=std_logic lab=iout_n}
N 0 80 0 100 {lab=GND}
C {devices/gnd.sym} 0 100 0 0 {name=g0 lab=GND}
C {laret/laret_mirror_p.sym} 0 300 0 0 {name=xp}
N -80 280 -100 280 {lab=iin_p}
C {devices/lab_pin.sym} -100 280 0 0 {name=l4 sig_type=std_logic lab=iin_p}
N -80 320 -100 320 {lab=vcasc_p}
C {devices/lab_pin.sym} -100 320 0 0 {name=l5 sig_type=std_logic lab=vcasc_p}
N 80 300 100 300 {lab=iout_p}
C {devices/lab_pin.sym} 100 300 0 1 {name=l6 sig_type=std_logic lab=iout_p}
N 0 220 0 200 {lab=VDD}
C {devices/lab_pin.sym} 0 200 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/vsource.sym} -500 0 0 0 {name=Vsupply value=\{vdd\}}
N -500 -30 -500 -50 {lab=VDD}
C {devices/lab_pin.sym} -500 -50 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -500 40 0 0 {name=g9 lab=GND}
N -500 30 -500 40 {lab=GND}
C {devices/isource.sym} -400 0 0 0 {name=Iref_n value=10u}
N -400 -30 -400 -50 {lab=VDD}
C {devices/lab_pin.sym} -400 -50 0 1 {name=l10 sig_type=std_logic lab=VDD}
N -400 30 -400 50 {lab=iin_n}
C {devices/lab_pin.sym} -400 50 0 1 {name=l11 sig_type=std_logic lab=iin_n}
C {devices/vsource.sym} -300 0 0 0 {name=Vcasc_n value=1.3}
N -300 -30 -300 -50 {lab=vcasc_n}
C {devices/lab_pin.sym} -300 -50 0 1 {name=l12 sig_type=std_logic lab=vcasc_n}
C {devices/gnd.sym} -300 40 0 0 {name=g13 lab=GND}
N -300 30 -300 40 {lab=GND}
C {devices/vsource.sym} 250 0 0 0 {name=Vout_n value="1.65 ac 1"}
N 250 -30 250 -50 {lab=iout_n}
C {devices/lab_pin.sym} 250 -50 0 1 {name=l14 sig_type=std_logic lab=iout_n}
C {devices/gnd.sym} 250 40 0 0 {name=g15 lab=GND}
N 250 30 250 40 {lab=GND}
C {devices/isource.sym} -400 300 0 0 {name=Iref_p value=10u}
N -400 270 -400 250 {lab=iin_p}
C {devices/lab_pin.sym} -400 250 0 1 {name=l16 sig_type=std_logic lab=iin_p}
C {devices/gnd.sym} -400 340 0 0 {name=g17 lab=GND}
N -400 330 -400 340 {lab=GND}
C {devices/vsource.sym} -300 300 0 0 {name=Vcasc_p value=-1.3}
N -300 270 -300 250 {lab=vcasc_p}
C {devices/lab_pin.sym} -300 250 0 1 {name=l18 sig_type=std_logic lab=vcasc_p}
N -300 330 -300 350 {lab=VDD}
C {devices/lab_pin.sym} -300 350 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/vsource.sym} 250 300 0 0 {name=Vout_p value="1.65 ac 1"}
N 250 270 250 250 {lab=iout_p}
C {devices/lab_pin.sym} 250 250 0 1 {name=l20 sig_type=std_logic lab=iout_p}
C {devices/gnd.sym} 250 340 0 0 {name=g21 lab=GND}
N 250 330 250 340 {lab=GND}
C {devices/code_shown.sym} -500 500 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOShv.lib mos_tt
.param vdd=3.3
"}
C {devices/code_shown.sym} 400 -200 0 0 {name=CONTROL only_toplevel=true
value=".control
set num_threads=1

* bench settings from the netlist
let vdd_value = @vsupply[dc]
let vstop = vdd_value - 0.5
let vmid = vdd_value / 2
let iref_n = @iref_n[dc]
let iref_p = @iref_p[dc]

* sweep the n mirror output
dc vout_n 0.5 $&vstop 10m
let err_n = 100 * abs(-i(vout_n) / (4 * iref_n) - 1)
wrdata mirror_n.dat err_n

* sweep the p mirror output
dc vout_p 0.5 $&vstop 10m
let err_p = 100 * abs(i(vout_p) / (4 * iref_p) - 1)
wrdata mirror_p.dat err_p

* output resistance at mid supply, 1 Hz
alter vout_n dc = $&vmid
alter vout_p dc = $&vmid
ac lin 1 1 1
let rout_n_mohm = 1e-6 / abs(i(vout_n))
let rout_p_mohm = 1e-6 / abs(i(vout_p))
print rout_n_mohm
print rout_p_mohm
.endc
"}
