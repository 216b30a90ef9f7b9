v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {refbuf/refbuf.sym} 0 0 0 0 {name=xdut}
N 0 -80 0 -100 {lab=vdd}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 0 80 0 100 {lab=GND}
C {devices/gnd.sym} 0 100 0 0 {name=l2 lab=GND}
N -80 -20 -100 -20 {lab=vrefin}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l3 sig_type=std_logic lab=vrefin}
N -80 20 -100 20 {lab=vcmin}
C {devices/lab_pin.sym} -100 20 0 0 {name=l4 sig_type=std_logic lab=vcmin}
N 80 -20 100 -20 {lab=refp}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l5 sig_type=std_logic lab=refp}
N 80 20 100 20 {lab=refn}
C {devices/lab_pin.sym} 100 20 0 1 {name=l6 sig_type=std_logic lab=refn}
C {devices/vsource.sym} -700 300 0 0 {name=Vsupply value=\{vdd\}}
N -700 270 -700 250 {lab=vdd}
C {devices/lab_pin.sym} -700 250 0 1 {name=l7 sig_type=std_logic lab=vdd}
N -700 330 -700 350 {lab=GND}
C {devices/gnd.sym} -700 350 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} -600 300 0 0 {name=Vrefin value=0.7}
N -600 270 -600 250 {lab=vrefin_source}
C {devices/lab_pin.sym} -600 250 0 1 {name=l9 sig_type=std_logic lab=vrefin_source}
N -600 330 -600 350 {lab=GND}
C {devices/gnd.sym} -600 350 0 0 {name=l10 lab=GND}
C {devices/res.sym} -500 300 0 0 {name=Rdrive value=\{rdrive\} footprint=1206 device=resistor m=1}
N -500 270 -500 250 {lab=vrefin_source}
C {devices/lab_pin.sym} -500 250 0 1 {name=l11 sig_type=std_logic lab=vrefin_source}
N -500 330 -500 350 {lab=vrefin}
C {devices/lab_pin.sym} -500 350 0 1 {name=l12 sig_type=std_logic lab=vrefin}
C {devices/vsource.sym} -400 300 0 0 {name=Vcmin value=1.65}
N -400 270 -400 250 {lab=vcmin}
C {devices/lab_pin.sym} -400 250 0 1 {name=l13 sig_type=std_logic lab=vcmin}
N -400 330 -400 350 {lab=GND}
C {devices/gnd.sym} -400 350 0 0 {name=l14 lab=GND}
C {devices/code_shown.sym} -700 500 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 rdrive=100
"}
C {devices/code_shown.sym} 400 -300 0 0 {name=CONTROL only_toplevel=true
value=".control
set num_threads=1
set numdgt=10

* read the outputs, both ends of Rdrive, VCMIN and the driver's current
op
let vrefp = v(refp)
let vrefn = v(refn)
let vrefin_pin = v(vrefin)
let vrefin_source = v(vrefin_source)
let vcmin_pin = v(vcmin)
let irefin = i(vrefin)
print vrefp vrefn vrefin_pin vrefin_source vcmin_pin irefin
.endc
"}
