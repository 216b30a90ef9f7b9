v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {refbuf/refbuf_efn.sym} 0 0 0 0 {name=xefn}
N 0 -80 0 -100 {lab=vdd_efn}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l1 sig_type=std_logic lab=vdd_efn}
N 0 80 0 90 {lab=GND}
C {devices/gnd.sym} 0 90 0 0 {name=l2 lab=GND}
N -80 -20 -100 -20 {lab=vg_efn}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l3 sig_type=std_logic lab=vg_efn}
N -80 20 -100 20 {lab=ibias_efn}
C {devices/lab_pin.sym} -100 20 0 0 {name=l4 sig_type=std_logic lab=ibias_efn}
N 80 0 100 0 {lab=out_efn}
C {devices/lab_pin.sym} 100 0 0 1 {name=l5 sig_type=std_logic lab=out_efn}
C {devices/vsource.sym} -700 0 0 0 {name=Vsupply_efn value=\{vdd\}}
N -700 -30 -700 -50 {lab=vdd_efn}
C {devices/lab_pin.sym} -700 -50 0 1 {name=l6 sig_type=std_logic lab=vdd_efn}
N -700 30 -700 40 {lab=GND}
C {devices/gnd.sym} -700 40 0 0 {name=l7 lab=GND}
C {devices/isource.sym} -600 0 0 0 {name=Ibias_efn value=10u}
N -600 -30 -600 -50 {lab=ibias_efn}
C {devices/lab_pin.sym} -600 -50 0 1 {name=l8 sig_type=std_logic lab=ibias_efn}
N -600 30 -600 40 {lab=GND}
C {devices/gnd.sym} -600 40 0 0 {name=l9 lab=GND}
C {devices/vsource.sym} -500 0 0 0 {name=Vtarget_efn value=1.3}
N -500 -30 -500 -50 {lab=target_efn}
C {devices/lab_pin.sym} -500 -50 0 1 {name=l10 sig_type=std_logic lab=target_efn}
N -500 30 -500 40 {lab=GND}
C {devices/gnd.sym} -500 40 0 0 {name=l11 lab=GND}
C {devices/vsource.sym} -400 80 0 0 {name=Vstart_efn value=2.3}
N -400 50 -400 30 {lab=start_efn}
C {devices/lab_pin.sym} -400 30 0 1 {name=l12 sig_type=std_logic lab=start_efn}
N -400 110 -400 120 {lab=GND}
C {devices/gnd.sym} -400 120 0 0 {name=l13 lab=GND}
C {devices/vcvs.sym} -400 -40 0 0 {name=Eservo_efn value=1000}
N -400 -70 -400 -90 {lab=servo_efn}
C {devices/lab_pin.sym} -400 -90 0 1 {name=l14 sig_type=std_logic lab=servo_efn}
N -400 -10 -400 10 {lab=start_efn}
C {devices/lab_pin.sym} -400 10 0 1 {name=l15 sig_type=std_logic lab=start_efn}
N -440 -60 -460 -60 {lab=target_efn}
C {devices/lab_pin.sym} -460 -60 0 0 {name=l16 sig_type=std_logic lab=target_efn}
N -440 -20 -460 -20 {lab=out_efn}
C {devices/lab_pin.sym} -460 -20 0 0 {name=l17 sig_type=std_logic lab=out_efn}
C {devices/res.sym} -300 0 0 0 {name=Rhold_efn value=1G}
N -300 -30 -300 -50 {lab=servo_efn}
C {devices/lab_pin.sym} -300 -50 0 1 {name=l18 sig_type=std_logic lab=servo_efn}
N -300 30 -300 50 {lab=vg_efn}
C {devices/lab_pin.sym} -300 50 0 1 {name=l19 sig_type=std_logic lab=vg_efn}
C {devices/capa.sym} -200 0 0 0 {name=Chold_efn value=1u}
N -200 -30 -200 -50 {lab=vg_efn}
C {devices/lab_pin.sym} -200 -50 0 1 {name=l20 sig_type=std_logic lab=vg_efn}
N -200 30 -200 40 {lab=GND}
C {devices/gnd.sym} -200 40 0 0 {name=l21 lab=GND}
C {devices/vsource.sym} 250 0 0 0 {name=Vcharge_efn value=2.0}
N 250 -30 250 -50 {lab=charge_efn}
C {devices/lab_pin.sym} 250 -50 0 1 {name=l22 sig_type=std_logic lab=charge_efn}
N 250 30 250 40 {lab=GND}
C {devices/gnd.sym} 250 40 0 0 {name=l23 lab=GND}
C {devices/switch_ngspice.sym} 350 0 0 0 {name=S1_efn model=swload device_model=""}
N 350 -30 350 -50 {lab=charge_efn}
C {devices/lab_pin.sym} 350 -50 0 1 {name=l24 sig_type=std_logic lab=charge_efn}
N 350 30 350 50 {lab=cl_efn}
C {devices/lab_pin.sym} 350 50 0 1 {name=l25 sig_type=std_logic lab=cl_efn}
N 310 0 290 0 {lab=phi1}
C {devices/lab_pin.sym} 290 0 0 0 {name=l26 sig_type=std_logic lab=phi1}
N 310 20 290 20 {lab=GND}
C {devices/lab_pin.sym} 290 20 0 0 {name=l27 sig_type=std_logic lab=GND}
C {devices/switch_ngspice.sym} 450 0 0 0 {name=S2_efn model=swload device_model=""}
N 450 -30 450 -50 {lab=cl_efn}
C {devices/lab_pin.sym} 450 -50 0 1 {name=l28 sig_type=std_logic lab=cl_efn}
N 450 30 450 50 {lab=out_efn}
C {devices/lab_pin.sym} 450 50 0 1 {name=l29 sig_type=std_logic lab=out_efn}
N 410 0 390 0 {lab=phi2}
C {devices/lab_pin.sym} 390 0 0 0 {name=l30 sig_type=std_logic lab=phi2}
N 410 20 390 20 {lab=GND}
C {devices/lab_pin.sym} 390 20 0 0 {name=l31 sig_type=std_logic lab=GND}
C {devices/capa.sym} 550 0 0 0 {name=Cl_efn value=\{cload\}}
N 550 -30 550 -50 {lab=cl_efn}
C {devices/lab_pin.sym} 550 -50 0 1 {name=l32 sig_type=std_logic lab=cl_efn}
N 550 30 550 40 {lab=GND}
C {devices/gnd.sym} 550 40 0 0 {name=l33 lab=GND}
C {refbuf/refbuf_efp.sym} 0 500 0 0 {name=xefp}
N 0 420 0 400 {lab=vdd_efp}
C {devices/lab_pin.sym} 0 400 0 1 {name=l34 sig_type=std_logic lab=vdd_efp}
N 0 580 0 590 {lab=GND}
C {devices/gnd.sym} 0 590 0 0 {name=l35 lab=GND}
N -80 480 -100 480 {lab=vg_efp}
C {devices/lab_pin.sym} -100 480 0 0 {name=l36 sig_type=std_logic lab=vg_efp}
N -80 520 -100 520 {lab=ibias_efp}
C {devices/lab_pin.sym} -100 520 0 0 {name=l37 sig_type=std_logic lab=ibias_efp}
N 80 500 100 500 {lab=out_efp}
C {devices/lab_pin.sym} 100 500 0 1 {name=l38 sig_type=std_logic lab=out_efp}
C {devices/vsource.sym} -700 500 0 0 {name=Vsupply_efp value=\{vdd\}}
N -700 470 -700 450 {lab=vdd_efp}
C {devices/lab_pin.sym} -700 450 0 1 {name=l39 sig_type=std_logic lab=vdd_efp}
N -700 530 -700 540 {lab=GND}
C {devices/gnd.sym} -700 540 0 0 {name=l40 lab=GND}
C {devices/isource.sym} -600 500 0 0 {name=Ibias_efp value=10u}
N -600 470 -600 450 {lab=vdd_efp}
C {devices/lab_pin.sym} -600 450 0 1 {name=l41 sig_type=std_logic lab=vdd_efp}
N -600 530 -600 550 {lab=ibias_efp}
C {devices/lab_pin.sym} -600 550 0 1 {name=l42 sig_type=std_logic lab=ibias_efp}
C {devices/vsource.sym} -500 500 0 0 {name=Vtarget_efp value=2.0}
N -500 470 -500 450 {lab=target_efp}
C {devices/lab_pin.sym} -500 450 0 1 {name=l43 sig_type=std_logic lab=target_efp}
N -500 530 -500 540 {lab=GND}
C {devices/gnd.sym} -500 540 0 0 {name=l44 lab=GND}
C {devices/vsource.sym} -400 580 0 0 {name=Vstart_efp value=1.1}
N -400 550 -400 530 {lab=start_efp}
C {devices/lab_pin.sym} -400 530 0 1 {name=l45 sig_type=std_logic lab=start_efp}
N -400 610 -400 620 {lab=GND}
C {devices/gnd.sym} -400 620 0 0 {name=l46 lab=GND}
C {devices/vcvs.sym} -400 460 0 0 {name=Eservo_efp value=1000}
N -400 430 -400 410 {lab=servo_efp}
C {devices/lab_pin.sym} -400 410 0 1 {name=l47 sig_type=std_logic lab=servo_efp}
N -400 490 -400 510 {lab=start_efp}
C {devices/lab_pin.sym} -400 510 0 1 {name=l48 sig_type=std_logic lab=start_efp}
N -440 440 -460 440 {lab=target_efp}
C {devices/lab_pin.sym} -460 440 0 0 {name=l49 sig_type=std_logic lab=target_efp}
N -440 480 -460 480 {lab=out_efp}
C {devices/lab_pin.sym} -460 480 0 0 {name=l50 sig_type=std_logic lab=out_efp}
C {devices/res.sym} -300 500 0 0 {name=Rhold_efp value=1G}
N -300 470 -300 450 {lab=servo_efp}
C {devices/lab_pin.sym} -300 450 0 1 {name=l51 sig_type=std_logic lab=servo_efp}
N -300 530 -300 550 {lab=vg_efp}
C {devices/lab_pin.sym} -300 550 0 1 {name=l52 sig_type=std_logic lab=vg_efp}
C {devices/capa.sym} -200 500 0 0 {name=Chold_efp value=1u}
N -200 470 -200 450 {lab=vg_efp}
C {devices/lab_pin.sym} -200 450 0 1 {name=l53 sig_type=std_logic lab=vg_efp}
N -200 530 -200 540 {lab=GND}
C {devices/gnd.sym} -200 540 0 0 {name=l54 lab=GND}
C {devices/vsource.sym} 250 500 0 0 {name=Vcharge_efp value=1.3}
N 250 470 250 450 {lab=charge_efp}
C {devices/lab_pin.sym} 250 450 0 1 {name=l55 sig_type=std_logic lab=charge_efp}
N 250 530 250 540 {lab=GND}
C {devices/gnd.sym} 250 540 0 0 {name=l56 lab=GND}
C {devices/switch_ngspice.sym} 350 500 0 0 {name=S1_efp model=swload device_model=""}
N 350 470 350 450 {lab=charge_efp}
C {devices/lab_pin.sym} 350 450 0 1 {name=l57 sig_type=std_logic lab=charge_efp}
N 350 530 350 550 {lab=cl_efp}
C {devices/lab_pin.sym} 350 550 0 1 {name=l58 sig_type=std_logic lab=cl_efp}
N 310 500 290 500 {lab=phi1}
C {devices/lab_pin.sym} 290 500 0 0 {name=l59 sig_type=std_logic lab=phi1}
N 310 520 290 520 {lab=GND}
C {devices/lab_pin.sym} 290 520 0 0 {name=l60 sig_type=std_logic lab=GND}
C {devices/switch_ngspice.sym} 450 500 0 0 {name=S2_efp model=swload device_model=""}
N 450 470 450 450 {lab=cl_efp}
C {devices/lab_pin.sym} 450 450 0 1 {name=l61 sig_type=std_logic lab=cl_efp}
N 450 530 450 550 {lab=out_efp}
C {devices/lab_pin.sym} 450 550 0 1 {name=l62 sig_type=std_logic lab=out_efp}
N 410 500 390 500 {lab=phi2}
C {devices/lab_pin.sym} 390 500 0 0 {name=l63 sig_type=std_logic lab=phi2}
N 410 520 390 520 {lab=GND}
C {devices/lab_pin.sym} 390 520 0 0 {name=l64 sig_type=std_logic lab=GND}
C {devices/capa.sym} 550 500 0 0 {name=Cl_efp value=\{cload\}}
N 550 470 550 450 {lab=cl_efp}
C {devices/lab_pin.sym} 550 450 0 1 {name=l65 sig_type=std_logic lab=cl_efp}
N 550 530 550 540 {lab=GND}
C {devices/gnd.sym} 550 540 0 0 {name=l66 lab=GND}
C {refbuf/refbuf_sfn.sym} 0 1000 0 0 {name=xsfn}
N 0 920 0 900 {lab=vdd_sfn}
C {devices/lab_pin.sym} 0 900 0 1 {name=l67 sig_type=std_logic lab=vdd_sfn}
N 0 1080 0 1090 {lab=GND}
C {devices/gnd.sym} 0 1090 0 0 {name=l68 lab=GND}
N -80 980 -100 980 {lab=vg_sfn}
C {devices/lab_pin.sym} -100 980 0 0 {name=l69 sig_type=std_logic lab=vg_sfn}
N -80 1020 -100 1020 {lab=ibias_sfn}
C {devices/lab_pin.sym} -100 1020 0 0 {name=l70 sig_type=std_logic lab=ibias_sfn}
N 80 1000 100 1000 {lab=out_sfn}
C {devices/lab_pin.sym} 100 1000 0 1 {name=l71 sig_type=std_logic lab=out_sfn}
C {devices/vsource.sym} -700 1000 0 0 {name=Vsupply_sfn value=\{vdd\}}
N -700 970 -700 950 {lab=vdd_sfn}
C {devices/lab_pin.sym} -700 950 0 1 {name=l72 sig_type=std_logic lab=vdd_sfn}
N -700 1030 -700 1040 {lab=GND}
C {devices/gnd.sym} -700 1040 0 0 {name=l73 lab=GND}
C {devices/isource.sym} -600 1000 0 0 {name=Ibias_sfn value=10u}
N -600 970 -600 950 {lab=ibias_sfn}
C {devices/lab_pin.sym} -600 950 0 1 {name=l74 sig_type=std_logic lab=ibias_sfn}
N -600 1030 -600 1040 {lab=GND}
C {devices/gnd.sym} -600 1040 0 0 {name=l75 lab=GND}
C {devices/vsource.sym} -500 1000 0 0 {name=Vtarget_sfn value=1.3}
N -500 970 -500 950 {lab=target_sfn}
C {devices/lab_pin.sym} -500 950 0 1 {name=l76 sig_type=std_logic lab=target_sfn}
N -500 1030 -500 1040 {lab=GND}
C {devices/gnd.sym} -500 1040 0 0 {name=l77 lab=GND}
C {devices/vsource.sym} -400 1080 0 0 {name=Vstart_sfn value=2.3}
N -400 1050 -400 1030 {lab=start_sfn}
C {devices/lab_pin.sym} -400 1030 0 1 {name=l78 sig_type=std_logic lab=start_sfn}
N -400 1110 -400 1120 {lab=GND}
C {devices/gnd.sym} -400 1120 0 0 {name=l79 lab=GND}
C {devices/vcvs.sym} -400 960 0 0 {name=Eservo_sfn value=1000}
N -400 930 -400 910 {lab=servo_sfn}
C {devices/lab_pin.sym} -400 910 0 1 {name=l80 sig_type=std_logic lab=servo_sfn}
N -400 990 -400 1010 {lab=start_sfn}
C {devices/lab_pin.sym} -400 1010 0 1 {name=l81 sig_type=std_logic lab=start_sfn}
N -440 940 -460 940 {lab=target_sfn}
C {devices/lab_pin.sym} -460 940 0 0 {name=l82 sig_type=std_logic lab=target_sfn}
N -440 980 -460 980 {lab=out_sfn}
C {devices/lab_pin.sym} -460 980 0 0 {name=l83 sig_type=std_logic lab=out_sfn}
C {devices/res.sym} -300 1000 0 0 {name=Rhold_sfn value=1G}
N -300 970 -300 950 {lab=servo_sfn}
C {devices/lab_pin.sym} -300 950 0 1 {name=l84 sig_type=std_logic lab=servo_sfn}
N -300 1030 -300 1050 {lab=vg_sfn}
C {devices/lab_pin.sym} -300 1050 0 1 {name=l85 sig_type=std_logic lab=vg_sfn}
C {devices/capa.sym} -200 1000 0 0 {name=Chold_sfn value=1u}
N -200 970 -200 950 {lab=vg_sfn}
C {devices/lab_pin.sym} -200 950 0 1 {name=l86 sig_type=std_logic lab=vg_sfn}
N -200 1030 -200 1040 {lab=GND}
C {devices/gnd.sym} -200 1040 0 0 {name=l87 lab=GND}
C {devices/vsource.sym} 250 1000 0 0 {name=Vcharge_sfn value=2.0}
N 250 970 250 950 {lab=charge_sfn}
C {devices/lab_pin.sym} 250 950 0 1 {name=l88 sig_type=std_logic lab=charge_sfn}
N 250 1030 250 1040 {lab=GND}
C {devices/gnd.sym} 250 1040 0 0 {name=l89 lab=GND}
C {devices/switch_ngspice.sym} 350 1000 0 0 {name=S1_sfn model=swload device_model=""}
N 350 970 350 950 {lab=charge_sfn}
C {devices/lab_pin.sym} 350 950 0 1 {name=l90 sig_type=std_logic lab=charge_sfn}
N 350 1030 350 1050 {lab=cl_sfn}
C {devices/lab_pin.sym} 350 1050 0 1 {name=l91 sig_type=std_logic lab=cl_sfn}
N 310 1000 290 1000 {lab=phi1}
C {devices/lab_pin.sym} 290 1000 0 0 {name=l92 sig_type=std_logic lab=phi1}
N 310 1020 290 1020 {lab=GND}
C {devices/lab_pin.sym} 290 1020 0 0 {name=l93 sig_type=std_logic lab=GND}
C {devices/switch_ngspice.sym} 450 1000 0 0 {name=S2_sfn model=swload device_model=""}
N 450 970 450 950 {lab=cl_sfn}
C {devices/lab_pin.sym} 450 950 0 1 {name=l94 sig_type=std_logic lab=cl_sfn}
N 450 1030 450 1050 {lab=out_sfn}
C {devices/lab_pin.sym} 450 1050 0 1 {name=l95 sig_type=std_logic lab=out_sfn}
N 410 1000 390 1000 {lab=phi2}
C {devices/lab_pin.sym} 390 1000 0 0 {name=l96 sig_type=std_logic lab=phi2}
N 410 1020 390 1020 {lab=GND}
C {devices/lab_pin.sym} 390 1020 0 0 {name=l97 sig_type=std_logic lab=GND}
C {devices/capa.sym} 550 1000 0 0 {name=Cl_sfn value=\{cload\}}
N 550 970 550 950 {lab=cl_sfn}
C {devices/lab_pin.sym} 550 950 0 1 {name=l98 sig_type=std_logic lab=cl_sfn}
N 550 1030 550 1040 {lab=GND}
C {devices/gnd.sym} 550 1040 0 0 {name=l99 lab=GND}
C {refbuf/refbuf_sfp.sym} 0 1500 0 0 {name=xsfp}
N 0 1420 0 1400 {lab=vdd_sfp}
C {devices/lab_pin.sym} 0 1400 0 1 {name=l100 sig_type=std_logic lab=vdd_sfp}
N 0 1580 0 1590 {lab=GND}
C {devices/gnd.sym} 0 1590 0 0 {name=l101 lab=GND}
N -80 1480 -100 1480 {lab=vg_sfp}
C {devices/lab_pin.sym} -100 1480 0 0 {name=l102 sig_type=std_logic lab=vg_sfp}
N -80 1520 -100 1520 {lab=ibias_sfp}
C {devices/lab_pin.sym} -100 1520 0 0 {name=l103 sig_type=std_logic lab=ibias_sfp}
N 80 1500 100 1500 {lab=out_sfp}
C {devices/lab_pin.sym} 100 1500 0 1 {name=l104 sig_type=std_logic lab=out_sfp}
C {devices/vsource.sym} -700 1500 0 0 {name=Vsupply_sfp value=\{vdd\}}
N -700 1470 -700 1450 {lab=vdd_sfp}
C {devices/lab_pin.sym} -700 1450 0 1 {name=l105 sig_type=std_logic lab=vdd_sfp}
N -700 1530 -700 1540 {lab=GND}
C {devices/gnd.sym} -700 1540 0 0 {name=l106 lab=GND}
C {devices/isource.sym} -600 1500 0 0 {name=Ibias_sfp value=10u}
N -600 1470 -600 1450 {lab=vdd_sfp}
C {devices/lab_pin.sym} -600 1450 0 1 {name=l107 sig_type=std_logic lab=vdd_sfp}
N -600 1530 -600 1550 {lab=ibias_sfp}
C {devices/lab_pin.sym} -600 1550 0 1 {name=l108 sig_type=std_logic lab=ibias_sfp}
C {devices/vsource.sym} -500 1500 0 0 {name=Vtarget_sfp value=2.0}
N -500 1470 -500 1450 {lab=target_sfp}
C {devices/lab_pin.sym} -500 1450 0 1 {name=l109 sig_type=std_logic lab=target_sfp}
N -500 1530 -500 1540 {lab=GND}
C {devices/gnd.sym} -500 1540 0 0 {name=l110 lab=GND}
C {devices/vsource.sym} -400 1580 0 0 {name=Vstart_sfp value=1.1}
N -400 1550 -400 1530 {lab=start_sfp}
C {devices/lab_pin.sym} -400 1530 0 1 {name=l111 sig_type=std_logic lab=start_sfp}
N -400 1610 -400 1620 {lab=GND}
C {devices/gnd.sym} -400 1620 0 0 {name=l112 lab=GND}
C {devices/vcvs.sym} -400 1460 0 0 {name=Eservo_sfp value=1000}
N -400 1430 -400 1410 {lab=servo_sfp}
C {devices/lab_pin.sym} -400 1410 0 1 {name=l113 sig_type=std_logic lab=servo_sfp}
N -400 1490 -400 1510 {lab=start_sfp}
C {devices/lab_pin.sym} -400 1510 0 1 {name=l114 sig_type=std_logic lab=start_sfp}
N -440 1440 -460 1440 {lab=target_sfp}
C {devices/lab_pin.sym} -460 1440 0 0 {name=l115 sig_type=std_logic lab=target_sfp}
N -440 1480 -460 1480 {lab=out_sfp}
C {devices/lab_pin.sym} -460 1480 0 0 {name=l116 sig_type=std_logic lab=out_sfp}
C {devices/res.sym} -300 1500 0 0 {name=Rhold_sfp value=1G}
N -300 1470 -300 1450 {lab=servo_sfp}
C {devices/lab_pin.sym} -300 1450 0 1 {name=l117 sig_type=std_logic lab=servo_sfp}
N -300 1530 -300 1550 {lab=vg_sfp}
C {devices/lab_pin.sym} -300 1550 0 1 {name=l118 sig_type=std_logic lab=vg_sfp}
C {devices/capa.sym} -200 1500 0 0 {name=Chold_sfp value=1u}
N -200 1470 -200 1450 {lab=vg_sfp}
C {devices/lab_pin.sym} -200 1450 0 1 {name=l119 sig_type=std_logic lab=vg_sfp}
N -200 1530 -200 1540 {lab=GND}
C {devices/gnd.sym} -200 1540 0 0 {name=l120 lab=GND}
C {devices/vsource.sym} 250 1500 0 0 {name=Vcharge_sfp value=1.3}
N 250 1470 250 1450 {lab=charge_sfp}
C {devices/lab_pin.sym} 250 1450 0 1 {name=l121 sig_type=std_logic lab=charge_sfp}
N 250 1530 250 1540 {lab=GND}
C {devices/gnd.sym} 250 1540 0 0 {name=l122 lab=GND}
C {devices/switch_ngspice.sym} 350 1500 0 0 {name=S1_sfp model=swload device_model=""}
N 350 1470 350 1450 {lab=charge_sfp}
C {devices/lab_pin.sym} 350 1450 0 1 {name=l123 sig_type=std_logic lab=charge_sfp}
N 350 1530 350 1550 {lab=cl_sfp}
C {devices/lab_pin.sym} 350 1550 0 1 {name=l124 sig_type=std_logic lab=cl_sfp}
N 310 1500 290 1500 {lab=phi1}
C {devices/lab_pin.sym} 290 1500 0 0 {name=l125 sig_type=std_logic lab=phi1}
N 310 1520 290 1520 {lab=GND}
C {devices/lab_pin.sym} 290 1520 0 0 {name=l126 sig_type=std_logic lab=GND}
C {devices/switch_ngspice.sym} 450 1500 0 0 {name=S2_sfp model=swload device_model=""}
N 450 1470 450 1450 {lab=cl_sfp}
C {devices/lab_pin.sym} 450 1450 0 1 {name=l127 sig_type=std_logic lab=cl_sfp}
N 450 1530 450 1550 {lab=out_sfp}
C {devices/lab_pin.sym} 450 1550 0 1 {name=l128 sig_type=std_logic lab=out_sfp}
N 410 1500 390 1500 {lab=phi2}
C {devices/lab_pin.sym} 390 1500 0 0 {name=l129 sig_type=std_logic lab=phi2}
N 410 1520 390 1520 {lab=GND}
C {devices/lab_pin.sym} 390 1520 0 0 {name=l130 sig_type=std_logic lab=GND}
C {devices/capa.sym} 550 1500 0 0 {name=Cl_sfp value=\{cload\}}
N 550 1470 550 1450 {lab=cl_sfp}
C {devices/lab_pin.sym} 550 1450 0 1 {name=l131 sig_type=std_logic lab=cl_sfp}
N 550 1530 550 1540 {lab=GND}
C {devices/gnd.sym} 550 1540 0 0 {name=l132 lab=GND}
C {devices/vsource.sym} -700 2000 0 0 {name=Vphi1 value="pulse(0 1 60.05n 50p 50p 8.0333n 16.6667n)"}
N -700 1970 -700 1950 {lab=phi1}
C {devices/lab_pin.sym} -700 1950 0 1 {name=l133 sig_type=std_logic lab=phi1}
N -700 2030 -700 2040 {lab=GND}
C {devices/gnd.sym} -700 2040 0 0 {name=l134 lab=GND}
C {devices/vsource.sym} -500 2000 0 0 {name=Vphi2 value="pulse(0 1 68.3833n 50p 50p 8.0333n 16.6667n)"}
N -500 1970 -500 1950 {lab=phi2}
C {devices/lab_pin.sym} -500 1950 0 1 {name=l135 sig_type=std_logic lab=phi2}
N -500 2030 -500 2040 {lab=GND}
C {devices/gnd.sym} -500 2040 0 0 {name=l136 lab=GND}
C {devices/code_shown.sym} -700 2150 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOShv.lib mos_tt
.param vdd=3.3 cload=2p
.model swload sw vt=0.5 vh=0 ron=20 roff=1G
* Rhold is 1 GOhm, so that the servo moves a gate by less than 1 uV in a run.
"}
C {devices/code_shown.sym} 900 -300 0 0 {name=CONTROL only_toplevel=true
value=".control
set num_threads=1
* Gear steps and reltol 1e-4 are needed for errors of a few uV.
option reltol=1e-4 method=gear
set wr_singlescale
set wr_vecnames

* take the clock timing from the phase sources
let phase1 = @vphi1[pulse]
let phase2 = @vphi2[pulse]
let period = phase1[6]
let clock = phase1[2]
let warmup = 6
let measured = 4
let grid = 20p
let first = phase2[2] + warmup * period - 1n
let stop = phase2[2] + (warmup + measured - 1) * period + phase2[3] + phase2[5] + 0.5n

* run the switched load after a quiet stretch
* Keep idle pulse sources out of this deck. The 2 ns pulses of the follower bench put breakpoints
* 0.1 ps before some clock edges, which stalled the simple followers at ss_3v6_hot.
tran $&grid $&stop 0 $&grid
let idd_efn = -i(vsupply_efn)
let idd_efp = -i(vsupply_efp)
let idd_sfn = -i(vsupply_sfn)
let idd_sfp = -i(vsupply_sfp)
linearize v(phi1) v(phi2) v(out_efn) v(out_efp) v(out_sfn) v(out_sfp) idd_efn idd_efp idd_sfn idd_sfp

* write the quiet stretch to just past the first clock edge
let from = floor((clock - 55n) / grid + 0.5)
let to = floor((clock + 1n) / grid + 0.5)
let quiet_time = time[$&from,$&to]
let phi1 = v(phi1)[$&from,$&to]
let quiet_efn = v(out_efn)[$&from,$&to]
let quiet_efp = v(out_efp)[$&from,$&to]
let quiet_sfn = v(out_sfn)[$&from,$&to]
let quiet_sfp = v(out_sfp)[$&from,$&to]
let supply_efn = idd_efn[$&from,$&to]
let supply_efp = idd_efp[$&from,$&to]
let supply_sfn = idd_sfn[$&from,$&to]
let supply_sfp = idd_sfp[$&from,$&to]
setscale quiet_time
wrdata compare_quiet.dat phi1 quiet_efn quiet_efp quiet_sfn quiet_sfp supply_efn supply_efp supply_sfn supply_sfp

* write the measured periods
let from = floor(first / grid + 0.5)
let to = length(time) - 1
let load_time = time[$&from,$&to]
let phi2 = v(phi2)[$&from,$&to]
let load_efn = v(out_efn)[$&from,$&to]
let load_efp = v(out_efp)[$&from,$&to]
let load_sfn = v(out_sfn)[$&from,$&to]
let load_sfp = v(out_sfp)[$&from,$&to]
setscale load_time
wrdata compare_load.dat phi2 load_efn load_efp load_sfn load_sfp
.endc
"}
