v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {laret/laret_cmim.sym} 0 0 0 0 {name=xc}
N -80 -20 -100 -20 {lab=ta}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l1 sig_type=std_logic lab=ta}
N -80 20 -100 20 {lab=ba}
C {devices/lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=ba}
N 80 -20 100 -20 {lab=tb}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l3 sig_type=std_logic lab=tb}
N 80 20 100 20 {lab=bb}
C {devices/lab_pin.sym} 100 20 0 1 {name=l4 sig_type=std_logic lab=bb}
N 0 100 0 120 {lab=GND}
C {devices/gnd.sym} 0 120 0 0 {name=g1 lab=GND}
C {devices/vsource.sym} -400 0 0 0 {name=Vta value="\{vdd\} ac 1"}
N -400 -30 -400 -50 {lab=ta}
C {devices/lab_pin.sym} -400 -50 0 1 {name=l5 sig_type=std_logic lab=ta}
N -400 30 -400 40 {lab=GND}
C {devices/gnd.sym} -400 40 0 0 {name=g2 lab=GND}
C {devices/vsource.sym} -300 0 0 0 {name=Vba value=0}
N -300 -30 -300 -50 {lab=ba}
C {devices/lab_pin.sym} -300 -50 0 1 {name=l6 sig_type=std_logic lab=ba}
N -300 30 -300 40 {lab=GND}
C {devices/gnd.sym} -300 40 0 0 {name=g3 lab=GND}
C {devices/vsource.sym} 300 0 0 0 {name=Vtb value="\{vdd\} ac 1"}
N 300 -30 300 -50 {lab=tb}
C {devices/lab_pin.sym} 300 -50 0 1 {name=l7 sig_type=std_logic lab=tb}
N 300 30 300 40 {lab=GND}
C {devices/gnd.sym} 300 40 0 0 {name=g4 lab=GND}
C {devices/vsource.sym} 400 0 0 0 {name=Vbb value=0}
N 400 -30 400 -50 {lab=bb}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l8 sig_type=std_logic lab=bb}
N 400 30 400 40 {lab=GND}
C {devices/gnd.sym} 400 40 0 0 {name=g5 lab=GND}
C {devices/code_shown.sym} -500 300 0 0 {name=MODELS only_toplevel=true
value=".lib cornerCAP.lib cap_typ
.param vdd=3.3
"}
C {devices/code_shown.sym} 200 -300 0 0 {name=CONTROL only_toplevel=true
value=".control
set num_threads=1

* nominal array: sixteen 30 um x 30 um plates at 1.5 fF/um2
let c_nominal = 16 * 1.5e-15 * 30 * 30
print c_nominal

* whole array: both top plates at VDD with 1 V AC at 1 MHz, bottom plates at 0 V
ac lin 1 1e6 1e6
let c_array = abs(imag(i(vta) + i(vtb))) / (2 * pi * 1e6)
print c_array

* half A alone: TB held at AC ground
alter @vtb[acmag] = 0
ac lin 1 1e6 1e6
let c_half_a = abs(imag(i(vta))) / (2 * pi * 1e6)
print c_half_a

* half B alone: TA held at AC ground
alter @vta[acmag] = 0
alter @vtb[acmag] = 1
ac lin 1 1e6 1e6
let c_half_b = abs(imag(i(vtb))) / (2 * pi * 1e6)
print c_half_b
.endc
"}
