v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {refbuf/refbuf_ota2.sym} 0 0 0 0 {name=xdut}
N 0 -80 0 -100 {lab=vdd}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 0 80 0 90 {lab=GND}
C {devices/gnd.sym} 0 90 0 0 {name=l2 lab=GND}
N -80 -30 -100 -30 {lab=vcmin}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l3 sig_type=std_logic lab=vcmin}
N -80 0 -100 0 {lab=vcms}
C {devices/lab_pin.sym} -100 0 0 0 {name=l4 sig_type=std_logic lab=vcms}
N -80 30 -100 30 {lab=ibias}
C {devices/lab_pin.sym} -100 30 0 0 {name=l5 sig_type=std_logic lab=ibias}
N 80 0 100 0 {lab=cmfb}
C {devices/lab_pin.sym} 100 0 0 1 {name=l6 sig_type=std_logic lab=cmfb}
C {devices/vsource.sym} -700 300 0 0 {name=Vsupply value=\{vdd\}}
N -700 270 -700 250 {lab=vdd}
C {devices/lab_pin.sym} -700 250 0 1 {name=l7 sig_type=std_logic lab=vdd}
N -700 330 -700 350 {lab=GND}
C {devices/gnd.sym} -700 350 0 0 {name=l8 lab=GND}
C {devices/isource.sym} -600 300 0 0 {name=Ibias value=10u}
N -600 270 -600 250 {lab=vdd}
C {devices/lab_pin.sym} -600 250 0 1 {name=l9 sig_type=std_logic lab=vdd}
N -600 330 -600 350 {lab=ibias}
C {devices/lab_pin.sym} -600 350 0 1 {name=l10 sig_type=std_logic lab=ibias}
C {devices/vsource.sym} -500 300 0 0 {name=Vcmin value="dc 1.65 ac 1"}
N -500 270 -500 250 {lab=vcmin}
C {devices/lab_pin.sym} -500 250 0 1 {name=l11 sig_type=std_logic lab=vcmin}
N -500 330 -500 350 {lab=GND}
C {devices/gnd.sym} -500 350 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} -400 300 0 0 {name=Vcms value=1.65}
N -400 270 -400 250 {lab=vcms}
C {devices/lab_pin.sym} -400 250 0 1 {name=l13 sig_type=std_logic lab=vcms}
N -400 330 -400 350 {lab=GND}
C {devices/gnd.sym} -400 350 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} -300 300 0 0 {name=Vsink value=0.6}
N -300 270 -300 250 {lab=sink}
C {devices/lab_pin.sym} -300 250 0 1 {name=l15 sig_type=std_logic lab=sink}
N -300 330 -300 350 {lab=GND}
C {devices/gnd.sym} -300 350 0 0 {name=l16 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=Mload1
l=1u
w=12u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 280 0 260 0 {lab=cmfb}
C {devices/lab_pin.sym} 260 0 0 0 {name=l17 sig_type=std_logic lab=cmfb}
N 320 -30 360 -30 {lab=sink}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l18 sig_type=std_logic lab=sink}
N 320 0 340 0 {lab=GND}
C {devices/gnd.sym} 340 0 0 0 {name=l19 lab=GND}
N 320 30 360 30 {lab=GND}
C {devices/gnd.sym} 360 30 0 0 {name=l20 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 0 0 0 {name=Mload2
l=1u
w=12u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 520 0 500 0 {lab=cmfb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l21 sig_type=std_logic lab=cmfb}
N 560 -30 600 -30 {lab=sink}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l22 sig_type=std_logic lab=sink}
N 560 0 580 0 {lab=GND}
C {devices/gnd.sym} 580 0 0 0 {name=l23 lab=GND}
N 560 30 600 30 {lab=GND}
C {devices/gnd.sym} 600 30 0 0 {name=l24 lab=GND}
C {devices/code_shown.sym} -700 500 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOShv.lib mos_tt
.param vdd=3.3
"}
C {devices/code_shown.sym} 900 -300 0 0 {name=CONTROL only_toplevel=true
value=".control
set num_threads=1
set wr_singlescale
set wr_vecnames
let units = 12

* balance, VCMS at VCMIN and the sink drains at 0.6 V
op
let bal_vcmin = v(vcmin)
let bal_cmfb = v(cmfb)
let bal_idd = -i(vsupply)
let bal_unit = -i(vsink) / units
print bal_vcmin bal_cmfb bal_idd bal_unit

* hold the sink drains at CMFB, so that each sink unit copies a diode finger
let held = v(cmfb)
alter vsink dc = $&held
op
let bal_finger = -i(vsink) / units
print bal_finger
alter vsink dc = 0.6

* gain from VCMIN to CMFB
ac dec 20 1k 10g
let re = real(v(cmfb))
let im = imag(v(cmfb))
wrdata ota2_ac.dat re im

* sweep VCMS over the start-up range
dc vcms 1.55 2.5 0.01
let cmfb = v(cmfb)
wrdata ota2_sweep.dat cmfb
.endc
"}
