v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {refbuf/refbuf_efn.sym} 0 0 0 0 {name=xn}
N 0 -80 0 -100 {lab=vdd_n}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l1 sig_type=std_logic lab=vdd_n}
N 0 80 0 90 {lab=GND}
C {devices/gnd.sym} 0 90 0 0 {name=l2 lab=GND}
N -80 -20 -100 -20 {lab=vg_n}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l3 sig_type=std_logic lab=vg_n}
N -80 20 -100 20 {lab=ibias_n}
C {devices/lab_pin.sym} -100 20 0 0 {name=l4 sig_type=std_logic lab=ibias_n}
N 80 0 100 0 {lab=out_n}
C {devices/lab_pin.sym} 100 0 0 1 {name=l5 sig_type=std_logic lab=out_n}
C {devices/vsource.sym} -700 0 0 0 {name=Vsupply_n value=\{vdd\}}
N -700 -30 -700 -50 {lab=vdd_n}
C {devices/lab_pin.sym} -700 -50 0 1 {name=l6 sig_type=std_logic lab=vdd_n}
N -700 30 -700 40 {lab=GND}
C {devices/gnd.sym} -700 40 0 0 {name=l7 lab=GND}
C {devices/isource.sym} -600 0 0 0 {name=Ibias_n value=10u}
N -600 -30 -600 -50 {lab=ibias_n}
C {devices/lab_pin.sym} -600 -50 0 1 {name=l8 sig_type=std_logic lab=ibias_n}
N -600 30 -600 40 {lab=GND}
C {devices/gnd.sym} -600 40 0 0 {name=l9 lab=GND}
C {devices/vsource.sym} -500 0 0 0 {name=Vtarget_n value=1.3}
N -500 -30 -500 -50 {lab=target_n}
C {devices/lab_pin.sym} -500 -50 0 1 {name=l10 sig_type=std_logic lab=target_n}
N -500 30 -500 40 {lab=GND}
C {devices/gnd.sym} -500 40 0 0 {name=l11 lab=GND}
C {devices/vsource.sym} -400 80 0 0 {name=Vstart_n value=2.3}
N -400 50 -400 30 {lab=start_n}
C {devices/lab_pin.sym} -400 30 0 1 {name=l12 sig_type=std_logic lab=start_n}
N -400 110 -400 120 {lab=GND}
C {devices/gnd.sym} -400 120 0 0 {name=l13 lab=GND}
C {devices/vcvs.sym} -400 -40 0 0 {name=Eservo_n value=1000}
N -400 -70 -400 -90 {lab=servo_n}
C {devices/lab_pin.sym} -400 -90 0 1 {name=l14 sig_type=std_logic lab=servo_n}
N -400 -10 -400 10 {lab=start_n}
C {devices/lab_pin.sym} -400 10 0 1 {name=l15 sig_type=std_logic lab=start_n}
N -440 -60 -460 -60 {lab=target_n}
C {devices/lab_pin.sym} -460 -60 0 0 {name=l16 sig_type=std_logic lab=target_n}
N -440 -20 -460 -20 {lab=out_n}
C {devices/lab_pin.sym} -460 -20 0 0 {name=l17 sig_type=std_logic lab=out_n}
C {devices/res.sym} -300 0 0 0 {name=Rhold_n value=1G}
N -300 -30 -300 -50 {lab=servo_n}
C {devices/lab_pin.sym} -300 -50 0 1 {name=l18 sig_type=std_logic lab=servo_n}
N -300 30 -300 50 {lab=hold_n}
C {devices/lab_pin.sym} -300 50 0 1 {name=l19 sig_type=std_logic lab=hold_n}
C {devices/capa.sym} -200 0 0 0 {name=Chold_n value=1u}
N -200 -30 -200 -50 {lab=hold_n}
C {devices/lab_pin.sym} -200 -50 0 1 {name=l20 sig_type=std_logic lab=hold_n}
N -200 30 -200 40 {lab=GND}
C {devices/gnd.sym} -200 40 0 0 {name=l21 lab=GND}
C {devices/vsource.sym} -100 150 0 0 {name=Vstep_n value=0}
N -100 120 -100 100 {lab=vg_n}
C {devices/lab_pin.sym} -100 100 0 1 {name=l22 sig_type=std_logic lab=vg_n}
N -100 180 -100 200 {lab=hold_n}
C {devices/lab_pin.sym} -100 200 0 1 {name=l23 sig_type=std_logic lab=hold_n}
C {devices/vsource.sym} 250 -150 0 0 {name=Vcharge_n value=2.0}
N 250 -180 250 -200 {lab=charge_n}
C {devices/lab_pin.sym} 250 -200 0 1 {name=l24 sig_type=std_logic lab=charge_n}
N 250 -120 250 -110 {lab=GND}
C {devices/gnd.sym} 250 -110 0 0 {name=l25 lab=GND}
C {devices/switch_ngspice.sym} 350 -150 0 0 {name=S1_n model=swload device_model=""}
N 350 -180 350 -200 {lab=charge_n}
C {devices/lab_pin.sym} 350 -200 0 1 {name=l26 sig_type=std_logic lab=charge_n}
N 350 -120 350 -100 {lab=cl_n}
C {devices/lab_pin.sym} 350 -100 0 1 {name=l27 sig_type=std_logic lab=cl_n}
N 310 -150 290 -150 {lab=phi1}
C {devices/lab_pin.sym} 290 -150 0 0 {name=l28 sig_type=std_logic lab=phi1}
N 310 -130 290 -130 {lab=GND}
C {devices/lab_pin.sym} 290 -130 0 0 {name=l29 sig_type=std_logic lab=GND}
C {devices/switch_ngspice.sym} 450 -150 0 0 {name=S2_n model=swload device_model=""}
N 450 -180 450 -200 {lab=cl_n}
C {devices/lab_pin.sym} 450 -200 0 1 {name=l30 sig_type=std_logic lab=cl_n}
N 450 -120 450 -100 {lab=out_n}
C {devices/lab_pin.sym} 450 -100 0 1 {name=l31 sig_type=std_logic lab=out_n}
N 410 -150 390 -150 {lab=phi2}
C {devices/lab_pin.sym} 390 -150 0 0 {name=l32 sig_type=std_logic lab=phi2}
N 410 -130 390 -130 {lab=GND}
C {devices/lab_pin.sym} 390 -130 0 0 {name=l33 sig_type=std_logic lab=GND}
C {devices/capa.sym} 550 -150 0 0 {name=Cl_n value=\{cload\}}
N 550 -180 550 -200 {lab=cl_n}
C {devices/lab_pin.sym} 550 -200 0 1 {name=l34 sig_type=std_logic lab=cl_n}
N 550 -120 550 -110 {lab=GND}
C {devices/gnd.sym} 550 -110 0 0 {name=l35 lab=GND}
C {devices/res.sym} 650 -150 0 0 {name=Rac_n value=1T}
N 650 -180 650 -200 {lab=out_n}
C {devices/lab_pin.sym} 650 -200 0 1 {name=l36 sig_type=std_logic lab=out_n}
N 650 -120 650 -100 {lab=cl_n}
C {devices/lab_pin.sym} 650 -100 0 1 {name=l37 sig_type=std_logic lab=cl_n}
C {devices/vsource.sym} 250 100 0 0 {name=Vpulled_n value=1.2}
N 250 70 250 50 {lab=pulled_n}
C {devices/lab_pin.sym} 250 50 0 1 {name=l38 sig_type=std_logic lab=pulled_n}
N 250 130 250 140 {lab=GND}
C {devices/gnd.sym} 250 140 0 0 {name=l39 lab=GND}
C {devices/switch_ngspice.sym} 350 100 0 0 {name=Spull_n model=swload device_model=""}
N 350 70 350 50 {lab=out_n}
C {devices/lab_pin.sym} 350 50 0 1 {name=l40 sig_type=std_logic lab=out_n}
N 350 130 350 150 {lab=pulled_n}
C {devices/lab_pin.sym} 350 150 0 1 {name=l41 sig_type=std_logic lab=pulled_n}
N 310 100 290 100 {lab=pull}
C {devices/lab_pin.sym} 290 100 0 0 {name=l42 sig_type=std_logic lab=pull}
N 310 120 290 120 {lab=GND}
C {devices/lab_pin.sym} 290 120 0 0 {name=l43 sig_type=std_logic lab=GND}
C {devices/isource.sym} 450 100 0 0 {name=Iac_n value="dc 0 ac 1"}
N 450 70 450 50 {lab=GND}
C {devices/lab_pin.sym} 450 50 0 1 {name=l44 sig_type=std_logic lab=GND}
N 450 130 450 150 {lab=out_n}
C {devices/lab_pin.sym} 450 150 0 1 {name=l45 sig_type=std_logic lab=out_n}
C {refbuf/refbuf_efp.sym} 0 500 0 0 {name=xp}
N 0 420 0 400 {lab=vdd_p}
C {devices/lab_pin.sym} 0 400 0 1 {name=l46 sig_type=std_logic lab=vdd_p}
N 0 580 0 590 {lab=GND}
C {devices/gnd.sym} 0 590 0 0 {name=l47 lab=GND}
N -80 480 -100 480 {lab=vg_p}
C {devices/lab_pin.sym} -100 480 0 0 {name=l48 sig_type=std_logic lab=vg_p}
N -80 520 -100 520 {lab=ibias_p}
C {devices/lab_pin.sym} -100 520 0 0 {name=l49 sig_type=std_logic lab=ibias_p}
N 80 500 100 500 {lab=out_p}
C {devices/lab_pin.sym} 100 500 0 1 {name=l50 sig_type=std_logic lab=out_p}
C {devices/vsource.sym} -700 500 0 0 {name=Vsupply_p value=\{vdd\}}
N -700 470 -700 450 {lab=vdd_p}
C {devices/lab_pin.sym} -700 450 0 1 {name=l51 sig_type=std_logic lab=vdd_p}
N -700 530 -700 540 {lab=GND}
C {devices/gnd.sym} -700 540 0 0 {name=l52 lab=GND}
C {devices/isource.sym} -600 500 0 0 {name=Ibias_p value=10u}
N -600 470 -600 450 {lab=vdd_p}
C {devices/lab_pin.sym} -600 450 0 1 {name=l53 sig_type=std_logic lab=vdd_p}
N -600 530 -600 550 {lab=ibias_p}
C {devices/lab_pin.sym} -600 550 0 1 {name=l54 sig_type=std_logic lab=ibias_p}
C {devices/vsource.sym} -500 500 0 0 {name=Vtarget_p value=2.0}
N -500 470 -500 450 {lab=target_p}
C {devices/lab_pin.sym} -500 450 0 1 {name=l55 sig_type=std_logic lab=target_p}
N -500 530 -500 540 {lab=GND}
C {devices/gnd.sym} -500 540 0 0 {name=l56 lab=GND}
C {devices/vsource.sym} -400 580 0 0 {name=Vstart_p value=1.1}
N -400 550 -400 530 {lab=start_p}
C {devices/lab_pin.sym} -400 530 0 1 {name=l57 sig_type=std_logic lab=start_p}
N -400 610 -400 620 {lab=GND}
C {devices/gnd.sym} -400 620 0 0 {name=l58 lab=GND}
C {devices/vcvs.sym} -400 460 0 0 {name=Eservo_p value=1000}
N -400 430 -400 410 {lab=servo_p}
C {devices/lab_pin.sym} -400 410 0 1 {name=l59 sig_type=std_logic lab=servo_p}
N -400 490 -400 510 {lab=start_p}
C {devices/lab_pin.sym} -400 510 0 1 {name=l60 sig_type=std_logic lab=start_p}
N -440 440 -460 440 {lab=target_p}
C {devices/lab_pin.sym} -460 440 0 0 {name=l61 sig_type=std_logic lab=target_p}
N -440 480 -460 480 {lab=out_p}
C {devices/lab_pin.sym} -460 480 0 0 {name=l62 sig_type=std_logic lab=out_p}
C {devices/res.sym} -300 500 0 0 {name=Rhold_p value=1G}
N -300 470 -300 450 {lab=servo_p}
C {devices/lab_pin.sym} -300 450 0 1 {name=l63 sig_type=std_logic lab=servo_p}
N -300 530 -300 550 {lab=hold_p}
C {devices/lab_pin.sym} -300 550 0 1 {name=l64 sig_type=std_logic lab=hold_p}
C {devices/capa.sym} -200 500 0 0 {name=Chold_p value=1u}
N -200 470 -200 450 {lab=hold_p}
C {devices/lab_pin.sym} -200 450 0 1 {name=l65 sig_type=std_logic lab=hold_p}
N -200 530 -200 540 {lab=GND}
C {devices/gnd.sym} -200 540 0 0 {name=l66 lab=GND}
C {devices/vsource.sym} -100 650 0 0 {name=Vstep_p value=0}
N -100 620 -100 600 {lab=vg_p}
C {devices/lab_pin.sym} -100 600 0 1 {name=l67 sig_type=std_logic lab=vg_p}
N -100 680 -100 700 {lab=hold_p}
C {devices/lab_pin.sym} -100 700 0 1 {name=l68 sig_type=std_logic lab=hold_p}
C {devices/vsource.sym} 250 350 0 0 {name=Vcharge_p value=1.3}
N 250 320 250 300 {lab=charge_p}
C {devices/lab_pin.sym} 250 300 0 1 {name=l69 sig_type=std_logic lab=charge_p}
N 250 380 250 390 {lab=GND}
C {devices/gnd.sym} 250 390 0 0 {name=l70 lab=GND}
C {devices/switch_ngspice.sym} 350 350 0 0 {name=S1_p model=swload device_model=""}
N 350 320 350 300 {lab=charge_p}
C {devices/lab_pin.sym} 350 300 0 1 {name=l71 sig_type=std_logic lab=charge_p}
N 350 380 350 400 {lab=cl_p}
C {devices/lab_pin.sym} 350 400 0 1 {name=l72 sig_type=std_logic lab=cl_p}
N 310 350 290 350 {lab=phi1}
C {devices/lab_pin.sym} 290 350 0 0 {name=l73 sig_type=std_logic lab=phi1}
N 310 370 290 370 {lab=GND}
C {devices/lab_pin.sym} 290 370 0 0 {name=l74 sig_type=std_logic lab=GND}
C {devices/switch_ngspice.sym} 450 350 0 0 {name=S2_p model=swload device_model=""}
N 450 320 450 300 {lab=cl_p}
C {devices/lab_pin.sym} 450 300 0 1 {name=l75 sig_type=std_logic lab=cl_p}
N 450 380 450 400 {lab=out_p}
C {devices/lab_pin.sym} 450 400 0 1 {name=l76 sig_type=std_logic lab=out_p}
N 410 350 390 350 {lab=phi2}
C {devices/lab_pin.sym} 390 350 0 0 {name=l77 sig_type=std_logic lab=phi2}
N 410 370 390 370 {lab=GND}
C {devices/lab_pin.sym} 390 370 0 0 {name=l78 sig_type=std_logic lab=GND}
C {devices/capa.sym} 550 350 0 0 {name=Cl_p value=\{cload\}}
N 550 320 550 300 {lab=cl_p}
C {devices/lab_pin.sym} 550 300 0 1 {name=l79 sig_type=std_logic lab=cl_p}
N 550 380 550 390 {lab=GND}
C {devices/gnd.sym} 550 390 0 0 {name=l80 lab=GND}
C {devices/res.sym} 650 350 0 0 {name=Rac_p value=1T}
N 650 320 650 300 {lab=out_p}
C {devices/lab_pin.sym} 650 300 0 1 {name=l81 sig_type=std_logic lab=out_p}
N 650 380 650 400 {lab=cl_p}
C {devices/lab_pin.sym} 650 400 0 1 {name=l82 sig_type=std_logic lab=cl_p}
C {devices/vsource.sym} 250 600 0 0 {name=Vpulled_p value=2.1}
N 250 570 250 550 {lab=pulled_p}
C {devices/lab_pin.sym} 250 550 0 1 {name=l83 sig_type=std_logic lab=pulled_p}
N 250 630 250 640 {lab=GND}
C {devices/gnd.sym} 250 640 0 0 {name=l84 lab=GND}
C {devices/switch_ngspice.sym} 350 600 0 0 {name=Spull_p model=swload device_model=""}
N 350 570 350 550 {lab=out_p}
C {devices/lab_pin.sym} 350 550 0 1 {name=l85 sig_type=std_logic lab=out_p}
N 350 630 350 650 {lab=pulled_p}
C {devices/lab_pin.sym} 350 650 0 1 {name=l86 sig_type=std_logic lab=pulled_p}
N 310 600 290 600 {lab=pull}
C {devices/lab_pin.sym} 290 600 0 0 {name=l87 sig_type=std_logic lab=pull}
N 310 620 290 620 {lab=GND}
C {devices/lab_pin.sym} 290 620 0 0 {name=l88 sig_type=std_logic lab=GND}
C {devices/isource.sym} 450 600 0 0 {name=Iac_p value="dc 0 ac 1"}
N 450 570 450 550 {lab=GND}
C {devices/lab_pin.sym} 450 550 0 1 {name=l89 sig_type=std_logic lab=GND}
N 450 630 450 650 {lab=out_p}
C {devices/lab_pin.sym} 450 650 0 1 {name=l90 sig_type=std_logic lab=out_p}
C {devices/vsource.sym} -700 900 0 0 {name=Vphi1 value="pulse(0 1 60.05n 50p 50p 8.0333n 16.6667n)"}
N -700 870 -700 850 {lab=phi1}
C {devices/lab_pin.sym} -700 850 0 1 {name=l91 sig_type=std_logic lab=phi1}
N -700 930 -700 940 {lab=GND}
C {devices/gnd.sym} -700 940 0 0 {name=l92 lab=GND}
C {devices/vsource.sym} -500 900 0 0 {name=Vphi2 value="pulse(0 1 68.3833n 50p 50p 8.0333n 16.6667n)"}
N -500 870 -500 850 {lab=phi2}
C {devices/lab_pin.sym} -500 850 0 1 {name=l93 sig_type=std_logic lab=phi2}
N -500 930 -500 940 {lab=GND}
C {devices/gnd.sym} -500 940 0 0 {name=l94 lab=GND}
C {devices/vsource.sym} -300 900 0 0 {name=Vpull value=0}
N -300 870 -300 850 {lab=pull}
C {devices/lab_pin.sym} -300 850 0 1 {name=l95 sig_type=std_logic lab=pull}
N -300 930 -300 940 {lab=GND}
C {devices/gnd.sym} -300 940 0 0 {name=l96 lab=GND}
C {devices/code_shown.sym} -700 1050 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOShv.lib mos_tt
.param vdd=3.3 cload=2p
.model swload sw vt=0.5 vh=0 ron=20 roff=1G
* Rhold is 1 GOhm so that the servo moves a gate by less than 1 uV
* in a run. With 1 MOhm the gates drifted by 15 uV over 370 ns.
"}
C {devices/code_shown.sym} 900 -300 0 0 {name=CONTROL only_toplevel=true
value=".control
set num_threads=1
* Gear steps and reltol 1e-4 are needed for errors of tens of uV.
* Trapezoidal steps ran up to 20 times longer and reltol 1e-3 added 50 uV.
option reltol=1e-4 method=gear
set wr_singlescale
set wr_vecnames

* take the clock timing from the phase sources
let phase1 = @vphi1[pulse]
let phase2 = @vphi2[pulse]
let period = phase1[6]
let clock = phase1[2]
* six warm-up periods reach the loaded steady state to within 1 uV
let warmup = 6
let measured = 4
let grid = 20p
let first = phase2[2] + warmup * period - 1n
let stop = phase2[2] + (warmup + measured - 1) * period + phase2[3] + phase2[5] + 0.5n

* run the switched load after a quiet stretch
tran $&grid $&stop 0 $&grid
let idd_n = -i(vsupply_n)
let idd_p = -i(vsupply_p)
linearize v(phi1) v(phi2) v(out_n) v(out_p) idd_n idd_p

* write the quiet stretch to just past the first clock edge
let from = floor((clock - 55n) / grid + 0.5)
let to = floor((clock + 1n) / grid + 0.5)
let quiet_time = time[$&from,$&to]
let phi1 = v(phi1)[$&from,$&to]
let quiet_n = v(out_n)[$&from,$&to]
let quiet_p = v(out_p)[$&from,$&to]
let supply_n = idd_n[$&from,$&to]
let supply_p = idd_p[$&from,$&to]
setscale quiet_time
wrdata follower_quiet.dat phi1 quiet_n quiet_p supply_n supply_p

* write the measured periods
let from = floor(first / grid + 0.5)
let to = length(time) - 1
let load_time = time[$&from,$&to]
let phi2 = v(phi2)[$&from,$&to]
let load_n = v(out_n)[$&from,$&to]
let load_p = v(out_p)[$&from,$&to]
setscale load_time
wrdata follower_load.dat phi2 load_n load_p

* step the gates with CL held on the outputs
* An idle source is held by a pulse that starts after the run, because alter
* cannot take a pulse off a source. A 2 ns idle pulse sets breakpoints 0.1 ps
* before some clock edges, and the transient then crawls.
alter @vphi1[pulse] = [ 0 0 1 50p 50p 1 2 ]
alter @vphi2[pulse] = [ 1 1 1 50p 50p 1 2 ]
alter @vstep_n[pulse] = [ 0 10m 10n 10p 10p 40n 1 ]
alter @vstep_p[pulse] = [ 0 10m 10n 10p 10p 40n 1 ]
tran $&grid 90n 0 $&grid
let step_n = v(vg_n) - v(hold_n)
let step_p = v(vg_p) - v(hold_p)
linearize step_n step_p v(out_n) v(out_p)
wrdata follower_step.dat step_n step_p out_n out_p

* repeat the steps with CL disconnected
alter @vphi2[pulse] = [ 0 0 1 50p 50p 1 2 ]
tran $&grid 90n 0 $&grid
let step_n = v(vg_n) - v(hold_n)
let step_p = v(vg_p) - v(hold_p)
linearize step_n step_p v(out_n) v(out_p)
wrdata follower_open.dat step_n step_p out_n out_p

* pull each output 100 mV against the follower and release it
alter @vstep_n[pulse] = [ 0 0 1 10p 10p 1 2 ]
alter @vstep_p[pulse] = [ 0 0 1 10p 10p 1 2 ]
alter @vphi2[pulse] = [ 1 1 1 50p 50p 1 2 ]
alter @vpull[pulse] = [ 0 1 10n 50p 50p 20n 1 ]
tran $&grid 90n 0 $&grid
linearize v(pull) v(out_n) v(out_p)
wrdata follower_recover.dat pull out_n out_p

* An sw switch is open in an AC analysis whatever its control,
* so CL is tied to the output through Rac at the on resistance.
alter @vpull[pulse] = [ 0 0 1 50p 50p 1 2 ]
alter rac_n = 20
alter rac_p = 20
ac dec 50 1meg 10g
let z_n = mag(v(out_n))
let z_p = mag(v(out_p))
wrdata follower_z.dat z_n z_p
.endc
"}
