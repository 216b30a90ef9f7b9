v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {refbuf/refbuf_bias.sym} 0 0 0 0 {name=xdut}
N 0 -120 0 -140 {lab=vdd}
C {devices/lab_pin.sym} 0 -140 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 0 120 0 130 {lab=GND}
C {devices/gnd.sym} 0 130 0 0 {name=l2 lab=GND}
N 80 -75 100 -75 {lab=iefn1}
C {devices/lab_pin.sym} 100 -75 0 1 {name=l3 sig_type=std_logic lab=iefn1}
N 80 -45 100 -45 {lab=iefn2}
C {devices/lab_pin.sym} 100 -45 0 1 {name=l4 sig_type=std_logic lab=iefn2}
N 80 -15 100 -15 {lab=iefp1}
C {devices/lab_pin.sym} 100 -15 0 1 {name=l5 sig_type=std_logic lab=iefp1}
N 80 15 100 15 {lab=iefp2}
C {devices/lab_pin.sym} 100 15 0 1 {name=l6 sig_type=std_logic lab=iefp2}
N 80 45 100 45 {lab=iota1}
C {devices/lab_pin.sym} 100 45 0 1 {name=l7 sig_type=std_logic lab=iota1}
N 80 75 100 75 {lab=iota2}
C {devices/lab_pin.sym} 100 75 0 1 {name=l8 sig_type=std_logic lab=iota2}
C {devices/vsource.sym} -700 300 0 0 {name=Vsupply value="dc \{vdd + held * (3.0 - vdd)\} pwl(0 \{held * 3.0\} \{ramp\} \{vdd + held * (3.0 - vdd)\})"}
N -700 270 -700 250 {lab=vdd}
C {devices/lab_pin.sym} -700 250 0 1 {name=l9 sig_type=std_logic lab=vdd}
N -700 330 -700 350 {lab=GND}
C {devices/gnd.sym} -700 350 0 0 {name=l10 lab=GND}
C {devices/vsource.sym} -600 300 0 0 {name=Vloads value="dc \{vdd + held * (3.0 - vdd)\} pwl(0 \{held * 3.0\} \{ramp\} \{vdd + held * (3.0 - vdd)\})"}
N -600 270 -600 250 {lab=vloads}
C {devices/lab_pin.sym} -600 250 0 1 {name=l11 sig_type=std_logic lab=vloads}
N -600 330 -600 350 {lab=GND}
C {devices/gnd.sym} -600 350 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} -500 300 0 0 {name=Vefn1 value=0}
N -500 270 -500 250 {lab=efn1}
C {devices/lab_pin.sym} -500 250 0 1 {name=l13 sig_type=std_logic lab=efn1}
N -500 330 -500 350 {lab=iefn1}
C {devices/lab_pin.sym} -500 350 0 1 {name=l14 sig_type=std_logic lab=iefn1}
C {devices/vsource.sym} -400 300 0 0 {name=Vefn2 value=0}
N -400 270 -400 250 {lab=efn2}
C {devices/lab_pin.sym} -400 250 0 1 {name=l15 sig_type=std_logic lab=efn2}
N -400 330 -400 350 {lab=iefn2}
C {devices/lab_pin.sym} -400 350 0 1 {name=l16 sig_type=std_logic lab=iefn2}
C {devices/vsource.sym} -300 300 0 0 {name=Vefp1 value=0}
N -300 270 -300 250 {lab=iefp1}
C {devices/lab_pin.sym} -300 250 0 1 {name=l17 sig_type=std_logic lab=iefp1}
N -300 330 -300 350 {lab=efp1}
C {devices/lab_pin.sym} -300 350 0 1 {name=l18 sig_type=std_logic lab=efp1}
C {devices/vsource.sym} -200 300 0 0 {name=Vefp2 value=0}
N -200 270 -200 250 {lab=iefp2}
C {devices/lab_pin.sym} -200 250 0 1 {name=l19 sig_type=std_logic lab=iefp2}
N -200 330 -200 350 {lab=efp2}
C {devices/lab_pin.sym} -200 350 0 1 {name=l20 sig_type=std_logic lab=efp2}
C {devices/vsource.sym} -100 300 0 0 {name=Vota1 value=0}
N -100 270 -100 250 {lab=ota1}
C {devices/lab_pin.sym} -100 250 0 1 {name=l21 sig_type=std_logic lab=ota1}
N -100 330 -100 350 {lab=iota1}
C {devices/lab_pin.sym} -100 350 0 1 {name=l22 sig_type=std_logic lab=iota1}
C {devices/vsource.sym} 0 300 0 0 {name=Vota2 value=0}
N 0 270 0 250 {lab=iota2}
C {devices/lab_pin.sym} 0 250 0 1 {name=l23 sig_type=std_logic lab=iota2}
N 0 330 0 350 {lab=ota2}
C {devices/lab_pin.sym} 0 350 0 1 {name=l24 sig_type=std_logic lab=ota2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=Mefn1
l=0.7u
w=0.35u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 600 -40 600 {lab=efn1}
C {devices/lab_pin.sym} -40 600 0 0 {name=l25 sig_type=std_logic lab=efn1}
N 20 630 60 630 {lab=efn1}
C {devices/lab_pin.sym} 60 630 0 1 {name=l26 sig_type=std_logic lab=efn1}
N 20 600 40 600 {lab=vloads}
C {devices/lab_pin.sym} 40 600 0 1 {name=l27 sig_type=std_logic lab=vloads}
N 20 570 60 570 {lab=vloads}
C {devices/lab_pin.sym} 60 570 0 1 {name=l28 sig_type=std_logic lab=vloads}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 600 0 0 {name=Mefn2
l=0.7u
w=0.35u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 220 600 200 600 {lab=efn2}
C {devices/lab_pin.sym} 200 600 0 0 {name=l29 sig_type=std_logic lab=efn2}
N 260 630 300 630 {lab=efn2}
C {devices/lab_pin.sym} 300 630 0 1 {name=l30 sig_type=std_logic lab=efn2}
N 260 600 280 600 {lab=vloads}
C {devices/lab_pin.sym} 280 600 0 1 {name=l31 sig_type=std_logic lab=vloads}
N 260 570 300 570 {lab=vloads}
C {devices/lab_pin.sym} 300 570 0 1 {name=l32 sig_type=std_logic lab=vloads}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 600 0 0 {name=Mota1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 600 440 600 {lab=ota1}
C {devices/lab_pin.sym} 440 600 0 0 {name=l33 sig_type=std_logic lab=ota1}
N 500 630 540 630 {lab=ota1}
C {devices/lab_pin.sym} 540 630 0 1 {name=l34 sig_type=std_logic lab=ota1}
N 500 600 520 600 {lab=vloads}
C {devices/lab_pin.sym} 520 600 0 1 {name=l35 sig_type=std_logic lab=vloads}
N 500 570 540 570 {lab=vloads}
C {devices/lab_pin.sym} 540 570 0 1 {name=l36 sig_type=std_logic lab=vloads}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=Mefp1
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 800 -40 800 {lab=efp1}
C {devices/lab_pin.sym} -40 800 0 0 {name=l37 sig_type=std_logic lab=efp1}
N 20 770 60 770 {lab=efp1}
C {devices/lab_pin.sym} 60 770 0 1 {name=l38 sig_type=std_logic lab=efp1}
N 20 800 40 800 {lab=GND}
C {devices/gnd.sym} 40 800 0 0 {name=l39 lab=GND}
N 20 830 60 830 {lab=stack1}
C {devices/lab_pin.sym} 60 830 0 1 {name=l40 sig_type=std_logic lab=stack1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=Mefp1b
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 900 -40 900 {lab=stack1}
C {devices/lab_pin.sym} -40 900 0 0 {name=l41 sig_type=std_logic lab=stack1}
N 20 870 60 870 {lab=stack1}
C {devices/lab_pin.sym} 60 870 0 1 {name=l42 sig_type=std_logic lab=stack1}
N 20 900 40 900 {lab=GND}
C {devices/gnd.sym} 40 900 0 0 {name=l43 lab=GND}
N 20 930 60 930 {lab=GND}
C {devices/gnd.sym} 60 930 0 0 {name=l44 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 800 0 0 {name=Mefp2
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 800 200 800 {lab=efp2}
C {devices/lab_pin.sym} 200 800 0 0 {name=l45 sig_type=std_logic lab=efp2}
N 260 770 300 770 {lab=efp2}
C {devices/lab_pin.sym} 300 770 0 1 {name=l46 sig_type=std_logic lab=efp2}
N 260 800 280 800 {lab=GND}
C {devices/gnd.sym} 280 800 0 0 {name=l47 lab=GND}
N 260 830 300 830 {lab=stack2}
C {devices/lab_pin.sym} 300 830 0 1 {name=l48 sig_type=std_logic lab=stack2}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 900 0 0 {name=Mefp2b
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 900 200 900 {lab=stack2}
C {devices/lab_pin.sym} 200 900 0 0 {name=l49 sig_type=std_logic lab=stack2}
N 260 870 300 870 {lab=stack2}
C {devices/lab_pin.sym} 300 870 0 1 {name=l50 sig_type=std_logic lab=stack2}
N 260 900 280 900 {lab=GND}
C {devices/gnd.sym} 280 900 0 0 {name=l51 lab=GND}
N 260 930 300 930 {lab=GND}
C {devices/gnd.sym} 300 930 0 0 {name=l52 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 800 0 0 {name=Mota2
l=1u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 800 440 800 {lab=ota2}
C {devices/lab_pin.sym} 440 800 0 0 {name=l53 sig_type=std_logic lab=ota2}
N 500 770 540 770 {lab=ota2}
C {devices/lab_pin.sym} 540 770 0 1 {name=l54 sig_type=std_logic lab=ota2}
N 500 800 520 800 {lab=GND}
C {devices/gnd.sym} 520 800 0 0 {name=l55 lab=GND}
N 500 830 540 830 {lab=GND}
C {devices/gnd.sym} 540 830 0 0 {name=l56 lab=GND}
C {devices/code_shown.sym} -700 500 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=3.3
.param held=0 ramp=2u
"}
C {devices/code_shown.sym} 900 -300 0 0 {name=CONTROL only_toplevel=true
value=".control
set num_threads=1

* operating point with every user's input device as load
op
let iefn1 = i(vefn1)
let iefn2 = i(vefn2)
let iefp1 = i(vefp1)
let iefp2 = i(vefp2)
let iota1 = i(vota1)
let iota2 = i(vota2)
let idd = -i(vsupply)
print iefn1 iefn2 iefp1 iefp2 iota1 iota2 idd
let vefn1 = v(efn1)
let vefp1 = v(efp1)
let vota1 = v(ota1)
let vota2 = v(ota2)
let vref = v(xdut.ref)
print vefn1 vefp1 vota1 vota2 vref

* start-up from a 2 us VDD ramp, read at 20 us
tran 5n 20u
meas tran ramp2_efn1 find i(vefn1) at=20u
meas tran ramp2_efn2 find i(vefn2) at=20u
meas tran ramp2_efp1 find i(vefp1) at=20u
meas tran ramp2_efp2 find i(vefp2) at=20u
meas tran ramp2_ota1 find i(vota1) at=20u
meas tran ramp2_ota2 find i(vota2) at=20u
meas tran ramp2_ref find v(xdut.ref) at=20u

* start-up from a 100 us VDD ramp, read at 150 us
alterparam ramp = 100u
reset
tran 20n 150u
meas tran ramp100_efn1 find i(vefn1) at=150u
meas tran ramp100_efn2 find i(vefn2) at=150u
meas tran ramp100_efp1 find i(vefp1) at=150u
meas tran ramp100_efp2 find i(vefp2) at=150u
meas tran ramp100_ota1 find i(vota1) at=150u
meas tran ramp100_ota2 find i(vota2) at=150u
meas tran ramp100_ref find v(xdut.ref) at=150u

* start-up with every node at 0 V and VDD held at 3.0 V, against the
* operating point at 3.0 V, read at 20 us
alterparam held = 1
reset
op
let held_op_efn1 = i(vefn1)
let held_op_efn2 = i(vefn2)
let held_op_efp1 = i(vefp1)
let held_op_efp2 = i(vefp2)
let held_op_ota1 = i(vota1)
let held_op_ota2 = i(vota2)
let held_op_ref = v(xdut.ref)
print held_op_efn1 held_op_efn2 held_op_efp1 held_op_efp2 held_op_ota1 held_op_ota2 held_op_ref
tran 5n 20u uic
meas tran held_efn1 find i(vefn1) at=20u
meas tran held_efn2 find i(vefn2) at=20u
meas tran held_efp1 find i(vefp1) at=20u
meas tran held_efp2 find i(vefp2) at=20u
meas tran held_ota1 find i(vota1) at=20u
meas tran held_ota2 find i(vota2) at=20u
meas tran held_ref find v(xdut.ref) at=20u
.endc
"}
