v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {refbuf/refbuf_ota1.sym} 0 0 0 0 {name=x1}
N 0 -80 0 -100 {lab=vdd}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 0 80 0 90 {lab=GND}
C {devices/gnd.sym} 0 90 0 0 {name=l2 lab=GND}
N -80 -40 -100 -40 {lab=inp}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l3 sig_type=std_logic lab=inp}
N -80 -20 -100 -20 {lab=inm}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l4 sig_type=std_logic lab=inm}
N -80 20 -100 20 {lab=cmfb}
C {devices/lab_pin.sym} -100 20 0 0 {name=l5 sig_type=std_logic lab=cmfb}
N -80 40 -100 40 {lab=ibias}
C {devices/lab_pin.sym} -100 40 0 0 {name=l6 sig_type=std_logic lab=ibias}
N 80 -20 100 -20 {lab=gn}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l7 sig_type=std_logic lab=gn}
N 80 20 100 20 {lab=gp}
C {devices/lab_pin.sym} 100 20 0 1 {name=l8 sig_type=std_logic lab=gp}
C {devices/vsource.sym} -900 0 0 0 {name=Vsupply value=\{vdd\}}
N -900 -30 -900 -50 {lab=vdd}
C {devices/lab_pin.sym} -900 -50 0 1 {name=l9 sig_type=std_logic lab=vdd}
N -900 30 -900 40 {lab=GND}
C {devices/gnd.sym} -900 40 0 0 {name=l10 lab=GND}
C {devices/isource.sym} -800 0 0 0 {name=Ibias value=10u}
N -800 -30 -800 -50 {lab=ibias}
C {devices/lab_pin.sym} -800 -50 0 1 {name=l11 sig_type=std_logic lab=ibias}
N -800 30 -800 40 {lab=GND}
C {devices/gnd.sym} -800 40 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} -700 0 0 0 {name=Vcm value=1.0}
N -700 -30 -700 -50 {lab=cm}
C {devices/lab_pin.sym} -700 -50 0 1 {name=l13 sig_type=std_logic lab=cm}
N -700 30 -700 40 {lab=GND}
C {devices/gnd.sym} -700 40 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} -600 0 0 0 {name=Vdiff value="dc 0 ac 1"}
N -600 -30 -600 -50 {lab=d}
C {devices/lab_pin.sym} -600 -50 0 1 {name=l15 sig_type=std_logic lab=d}
N -600 30 -600 50 {lab=hold_d}
C {devices/lab_pin.sym} -600 50 0 1 {name=l16 sig_type=std_logic lab=hold_d}
C {devices/vcvs.sym} -450 0 0 0 {name=Ea value=0.5}
N -450 -30 -450 -50 {lab=inp}
C {devices/lab_pin.sym} -450 -50 0 1 {name=l17 sig_type=std_logic lab=inp}
N -450 30 -450 50 {lab=cm}
C {devices/lab_pin.sym} -450 50 0 1 {name=l18 sig_type=std_logic lab=cm}
N -490 -20 -510 -20 {lab=d}
C {devices/lab_pin.sym} -510 -20 0 0 {name=l19 sig_type=std_logic lab=d}
N -490 20 -510 20 {lab=GND}
C {devices/gnd.sym} -510 20 0 0 {name=l20 lab=GND}
C {devices/vcvs.sym} -300 0 0 0 {name=Eb value=-0.5}
N -300 -30 -300 -50 {lab=inm}
C {devices/lab_pin.sym} -300 -50 0 1 {name=l21 sig_type=std_logic lab=inm}
N -300 30 -300 50 {lab=cm}
C {devices/lab_pin.sym} -300 50 0 1 {name=l22 sig_type=std_logic lab=cm}
N -340 -20 -360 -20 {lab=d}
C {devices/lab_pin.sym} -360 -20 0 0 {name=l23 sig_type=std_logic lab=d}
N -340 20 -360 20 {lab=GND}
C {devices/gnd.sym} -360 20 0 0 {name=l24 lab=GND}
C {devices/vsource.sym} -900 250 0 0 {name=Vservo value=1}
N -900 220 -900 200 {lab=servo}
C {devices/lab_pin.sym} -900 200 0 1 {name=l25 sig_type=std_logic lab=servo}
N -900 280 -900 290 {lab=GND}
C {devices/gnd.sym} -900 290 0 0 {name=l26 lab=GND}
C {devices/vsource.sym} -800 250 0 0 {name=Vstart_c value=0.9}
N -800 220 -800 200 {lab=start_c}
C {devices/lab_pin.sym} -800 200 0 1 {name=l27 sig_type=std_logic lab=start_c}
N -800 280 -800 290 {lab=GND}
C {devices/gnd.sym} -800 290 0 0 {name=l28 lab=GND}
C {devices/vsource.sym} -700 250 0 0 {name=Vheld_d value=0}
N -700 220 -700 200 {lab=held_d}
C {devices/lab_pin.sym} -700 200 0 1 {name=l29 sig_type=std_logic lab=held_d}
N -700 280 -700 290 {lab=GND}
C {devices/gnd.sym} -700 290 0 0 {name=l30 lab=GND}
C {devices/vsource.sym} -600 250 0 0 {name=Vheld_c value=0}
N -600 220 -600 200 {lab=held_c}
C {devices/lab_pin.sym} -600 200 0 1 {name=l31 sig_type=std_logic lab=held_c}
N -600 280 -600 290 {lab=GND}
C {devices/gnd.sym} -600 290 0 0 {name=l32 lab=GND}
C {devices/bsource.sym} -900 500 0 0 {name=Bservo_d VAR=V FUNC="v(servo) * 0.1 * tanh(1e9 * (i(vforce_n) - i(vforce_p))) + (1 - v(servo)) * v(held_d)" m=1}
N -900 470 -900 450 {lab=hold_d}
C {devices/lab_pin.sym} -900 450 0 1 {name=l33 sig_type=std_logic lab=hold_d}
N -900 530 -900 540 {lab=GND}
C {devices/gnd.sym} -900 540 0 0 {name=l34 lab=GND}
C {devices/bsource.sym} -600 500 0 0 {name=Bservo_c VAR=V FUNC="v(servo) * (v(start_c) + 0.6 * tanh(2e8 * (i(vforce_n) + i(vforce_p)))) + (1 - v(servo)) * v(held_c)" m=1}
N -600 470 -600 450 {lab=cmfb}
C {devices/lab_pin.sym} -600 450 0 1 {name=l35 sig_type=std_logic lab=cmfb}
N -600 530 -600 540 {lab=GND}
C {devices/gnd.sym} -600 540 0 0 {name=l36 lab=GND}
C {devices/res.sym} 250 -150 0 0 {name=Rf_n value=10k m=1}
N 250 -180 250 -200 {lab=gn}
C {devices/lab_pin.sym} 250 -200 0 1 {name=l37 sig_type=std_logic lab=gn}
N 250 -120 250 -100 {lab=vgn}
C {devices/lab_pin.sym} 250 -100 0 1 {name=l38 sig_type=std_logic lab=vgn}
C {devices/capa.sym} 350 -150 0 0 {name=Cf_n value=50p m=1}
N 350 -180 350 -200 {lab=vgn}
C {devices/lab_pin.sym} 350 -200 0 1 {name=l39 sig_type=std_logic lab=vgn}
N 350 -120 350 -110 {lab=GND}
C {devices/gnd.sym} 350 -110 0 0 {name=l40 lab=GND}
C {devices/res.sym} 250 150 0 0 {name=Rf_p value=10k m=1}
N 250 120 250 100 {lab=gp}
C {devices/lab_pin.sym} 250 100 0 1 {name=l41 sig_type=std_logic lab=gp}
N 250 180 250 200 {lab=vgp}
C {devices/lab_pin.sym} 250 200 0 1 {name=l42 sig_type=std_logic lab=vgp}
C {devices/capa.sym} 350 150 0 0 {name=Cf_p value=50p m=1}
N 350 120 350 100 {lab=vgp}
C {devices/lab_pin.sym} 350 100 0 1 {name=l43 sig_type=std_logic lab=vgp}
N 350 180 350 190 {lab=GND}
C {devices/gnd.sym} 350 190 0 0 {name=l44 lab=GND}
C {devices/vsource.sym} 500 -150 0 0 {name=Vforce_n value=2.35}
N 500 -180 500 -200 {lab=force_n}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l45 sig_type=std_logic lab=force_n}
N 500 -120 500 -110 {lab=GND}
C {devices/gnd.sym} 500 -110 0 0 {name=l46 lab=GND}
C {devices/ind.sym} 600 -150 0 0 {name=Lforce_n value=1e15 m=1}
N 600 -180 600 -200 {lab=force_n}
C {devices/lab_pin.sym} 600 -200 0 1 {name=l47 sig_type=std_logic lab=force_n}
N 600 -120 600 -100 {lab=gn}
C {devices/lab_pin.sym} 600 -100 0 1 {name=l48 sig_type=std_logic lab=gn}
C {devices/vsource.sym} 500 150 0 0 {name=Vforce_p value=1.2}
N 500 120 500 100 {lab=force_p}
C {devices/lab_pin.sym} 500 100 0 1 {name=l49 sig_type=std_logic lab=force_p}
N 500 180 500 190 {lab=GND}
C {devices/gnd.sym} 500 190 0 0 {name=l50 lab=GND}
C {devices/ind.sym} 600 150 0 0 {name=Lforce_p value=1e15 m=1}
N 600 120 600 100 {lab=force_p}
C {devices/lab_pin.sym} 600 100 0 1 {name=l51 sig_type=std_logic lab=force_p}
N 600 180 600 200 {lab=gp}
C {devices/lab_pin.sym} 600 200 0 1 {name=l52 sig_type=std_logic lab=gp}
C {devices/code_shown.sym} -900 700 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOShv.lib mos_tt
.param vdd=3.3
* Lforce holds each output in DC and leaves it free in AC, where 1e15 H
* is 6 TOhm at 1 mHz against an output resistance of tens of MOhm.
"}
C {devices/code_shown.sym} 800 -200 0 0 {name=CONTROL only_toplevel=true
value=".control
set num_threads=1
set wr_singlescale
set wr_vecnames
let top = @vsupply[dc] - 0.05
let gn_target = @vforce_n[dc]
let gp_target = @vforce_p[dc]
print gn_target gp_target

* The servo nulls the currents of the sources that hold both outputs.
* Servoing the free outputs instead failed to converge at ss_3v0_cold.
op
let held_d = v(hold_d)
let held_c = v(cmfb)
let supply_ua = -1e6 * i(vsupply)
print held_d held_c supply_ua

* hold the inputs and CMFB where the servo left them
alter vheld_d dc = held_d
alter vheld_c dc = held_c
alter vservo dc = 0

* output currents around zero differential input
dc vdiff -1m 1m 0.5m
let current_n = i(vforce_n)
let current_p = i(vforce_p)
wrdata ota1_gm.dat current_n current_p

* sweep each output in 5 mV steps with the other held
dc vforce_n 0.2 $&top 5m
let current_n = i(vforce_n)
wrdata ota1_swing_n.dat current_n
alter vforce_n dc = gn_target
dc vforce_p 0.2 $&top 5m
let current_p = i(vforce_p)
wrdata ota1_swing_p.dat current_p
alter vforce_p dc = gp_target

* open-loop response with each output into RF and CF
ac dec 20 1m 1g
let gain = mag(v(gp, gn))
let filtered = mag(v(vgp, vgn))
wrdata ota1_ac.dat gain filtered
.endc
"}
