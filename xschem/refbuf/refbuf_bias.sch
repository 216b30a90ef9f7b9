v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -600 -360 0 0 {name=p1 lab=VSS}
C {devices/opin.sym} -600 -320 0 0 {name=p2 lab=IEFN1}
C {devices/opin.sym} -600 -280 0 0 {name=p3 lab=IEFN2}
C {devices/opin.sym} -600 -240 0 0 {name=p4 lab=IEFP1}
C {devices/opin.sym} -600 -200 0 0 {name=p5 lab=IEFP2}
C {devices/opin.sym} -600 -160 0 0 {name=p6 lab=IOTA1}
C {devices/opin.sym} -600 -120 0 0 {name=p7 lab=IOTA2}
T {VGS / R core} -40 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MN1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 -100 -40 -100 {lab=ref}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l1 sig_type=std_logic lab=ref}
N 20 -130 60 -130 {lab=drive}
C {devices/lab_pin.sym} 60 -130 0 1 {name=l2 sig_type=std_logic lab=drive}
N 20 -100 40 -100 {lab=VSS}
C {devices/lab_pin.sym} 40 -100 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 20 -70 60 -70 {lab=VSS}
C {devices/lab_pin.sym} 60 -70 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -100 0 0 {name=MN2
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 -100 200 -100 {lab=drive}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l5 sig_type=std_logic lab=drive}
N 260 -130 300 -130 {lab=pgate}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l6 sig_type=std_logic lab=pgate}
N 260 -100 280 -100 {lab=VSS}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 260 -70 300 -70 {lab=ref}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l8 sig_type=std_logic lab=ref}
C {sg13g2_pr/rppd.sym} 480 -100 0 0 {name=RD1
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 480 -130 480 -150 {lab=VSS}
C {devices/lab_pin.sym} 480 -150 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 480 -70 480 -50 {lab=VSS}
C {devices/lab_pin.sym} 480 -50 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 580 -100 0 0 {name=R1
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 580 -130 580 -150 {lab=ref}
C {devices/lab_pin.sym} 580 -150 0 1 {name=l11 sig_type=std_logic lab=ref}
N 580 -70 580 -50 {lab=t1}
C {devices/lab_pin.sym} 580 -50 0 1 {name=l12 sig_type=std_logic lab=t1}
C {sg13g2_pr/rppd.sym} 680 -100 0 0 {name=R2
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 680 -130 680 -150 {lab=t1}
C {devices/lab_pin.sym} 680 -150 0 1 {name=l13 sig_type=std_logic lab=t1}
N 680 -70 680 -50 {lab=t2}
C {devices/lab_pin.sym} 680 -50 0 1 {name=l14 sig_type=std_logic lab=t2}
C {sg13g2_pr/rppd.sym} 780 -100 0 0 {name=R3
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 780 -130 780 -150 {lab=t2}
C {devices/lab_pin.sym} 780 -150 0 1 {name=l15 sig_type=std_logic lab=t2}
N 780 -70 780 -50 {lab=t3}
C {devices/lab_pin.sym} 780 -50 0 1 {name=l16 sig_type=std_logic lab=t3}
C {sg13g2_pr/rppd.sym} 880 -100 0 0 {name=R4
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 880 -130 880 -150 {lab=t3}
C {devices/lab_pin.sym} 880 -150 0 1 {name=l17 sig_type=std_logic lab=t3}
N 880 -70 880 -50 {lab=t4}
C {devices/lab_pin.sym} 880 -50 0 1 {name=l18 sig_type=std_logic lab=t4}
C {sg13g2_pr/rppd.sym} 980 -100 0 0 {name=R5
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 980 -130 980 -150 {lab=t4}
C {devices/lab_pin.sym} 980 -150 0 1 {name=l19 sig_type=std_logic lab=t4}
N 980 -70 980 -50 {lab=t5}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l20 sig_type=std_logic lab=t5}
C {sg13g2_pr/rppd.sym} 1080 -100 0 0 {name=R6
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1080 -130 1080 -150 {lab=t5}
C {devices/lab_pin.sym} 1080 -150 0 1 {name=l21 sig_type=std_logic lab=t5}
N 1080 -70 1080 -50 {lab=VSS}
C {devices/lab_pin.sym} 1080 -50 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1180 -100 0 0 {name=RD2
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1180 -130 1180 -150 {lab=VSS}
C {devices/lab_pin.sym} 1180 -150 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 1180 -70 1180 -50 {lab=VSS}
C {devices/lab_pin.sym} 1180 -50 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {PMOS mirror and outputs} -40 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -460 0 0 {name=MP0
l=2u
w=15u
ng=15
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 -460 -40 -460 {lab=pgate}
C {devices/lab_pin.sym} -40 -460 0 0 {name=l25 sig_type=std_logic lab=pgate}
N 20 -430 60 -430 {lab=p0}
C {devices/lab_pin.sym} 60 -430 0 1 {name=l26 sig_type=std_logic lab=p0}
N 20 -460 40 -460 {lab=VDD}
C {devices/lab_pin.sym} 40 -460 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 20 -490 60 -490 {lab=VDD}
C {devices/lab_pin.sym} 60 -490 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -360 0 0 {name=MP0C
l=1u
w=15u
ng=15
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 -360 -40 -360 {lab=pcas}
C {devices/lab_pin.sym} -40 -360 0 0 {name=l29 sig_type=std_logic lab=pcas}
N 20 -330 60 -330 {lab=pgate}
C {devices/lab_pin.sym} 60 -330 0 1 {name=l30 sig_type=std_logic lab=pgate}
N 20 -360 40 -360 {lab=VDD}
C {devices/lab_pin.sym} 40 -360 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 20 -390 60 -390 {lab=p0}
C {devices/lab_pin.sym} 60 -390 0 1 {name=l32 sig_type=std_logic lab=p0}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -460 0 0 {name=MP1
l=2u
w=15u
ng=15
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 220 -460 200 -460 {lab=pgate}
C {devices/lab_pin.sym} 200 -460 0 0 {name=l33 sig_type=std_logic lab=pgate}
N 260 -430 300 -430 {lab=p1}
C {devices/lab_pin.sym} 300 -430 0 1 {name=l34 sig_type=std_logic lab=p1}
N 260 -460 280 -460 {lab=VDD}
C {devices/lab_pin.sym} 280 -460 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 260 -490 300 -490 {lab=VDD}
C {devices/lab_pin.sym} 300 -490 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -360 0 0 {name=MP1C
l=1u
w=15u
ng=15
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 220 -360 200 -360 {lab=pcas}
C {devices/lab_pin.sym} 200 -360 0 0 {name=l37 sig_type=std_logic lab=pcas}
N 260 -330 300 -330 {lab=drive}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l38 sig_type=std_logic lab=drive}
N 260 -360 280 -360 {lab=VDD}
C {devices/lab_pin.sym} 280 -360 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 260 -390 300 -390 {lab=p1}
C {devices/lab_pin.sym} 300 -390 0 1 {name=l40 sig_type=std_logic lab=p1}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -460 0 0 {name=MP2
l=2u
w=7u
ng=7
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 -460 440 -460 {lab=pgate}
C {devices/lab_pin.sym} 440 -460 0 0 {name=l41 sig_type=std_logic lab=pgate}
N 500 -430 540 -430 {lab=p2}
C {devices/lab_pin.sym} 540 -430 0 1 {name=l42 sig_type=std_logic lab=p2}
N 500 -460 520 -460 {lab=VDD}
C {devices/lab_pin.sym} 520 -460 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 500 -490 540 -490 {lab=VDD}
C {devices/lab_pin.sym} 540 -490 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -360 0 0 {name=MP2C
l=1u
w=7u
ng=7
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 -360 440 -360 {lab=pcas}
C {devices/lab_pin.sym} 440 -360 0 0 {name=l45 sig_type=std_logic lab=pcas}
N 500 -330 540 -330 {lab=IEFP1}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l46 sig_type=std_logic lab=IEFP1}
N 500 -360 520 -360 {lab=VDD}
C {devices/lab_pin.sym} 520 -360 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 500 -390 540 -390 {lab=p2}
C {devices/lab_pin.sym} 540 -390 0 1 {name=l48 sig_type=std_logic lab=p2}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -460 0 0 {name=MP3
l=2u
w=7u
ng=7
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 700 -460 680 -460 {lab=pgate}
C {devices/lab_pin.sym} 680 -460 0 0 {name=l49 sig_type=std_logic lab=pgate}
N 740 -430 780 -430 {lab=p3}
C {devices/lab_pin.sym} 780 -430 0 1 {name=l50 sig_type=std_logic lab=p3}
N 740 -460 760 -460 {lab=VDD}
C {devices/lab_pin.sym} 760 -460 0 1 {name=l51 sig_type=std_logic lab=VDD}
N 740 -490 780 -490 {lab=VDD}
C {devices/lab_pin.sym} 780 -490 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -360 0 0 {name=MP3C
l=1u
w=7u
ng=7
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 700 -360 680 -360 {lab=pcas}
C {devices/lab_pin.sym} 680 -360 0 0 {name=l53 sig_type=std_logic lab=pcas}
N 740 -330 780 -330 {lab=IEFP2}
C {devices/lab_pin.sym} 780 -330 0 1 {name=l54 sig_type=std_logic lab=IEFP2}
N 740 -360 760 -360 {lab=VDD}
C {devices/lab_pin.sym} 760 -360 0 1 {name=l55 sig_type=std_logic lab=VDD}
N 740 -390 780 -390 {lab=p3}
C {devices/lab_pin.sym} 780 -390 0 1 {name=l56 sig_type=std_logic lab=p3}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -460 0 0 {name=MP4
l=2u
w=7u
ng=7
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 940 -460 920 -460 {lab=pgate}
C {devices/lab_pin.sym} 920 -460 0 0 {name=l57 sig_type=std_logic lab=pgate}
N 980 -430 1020 -430 {lab=p4}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l58 sig_type=std_logic lab=p4}
N 980 -460 1000 -460 {lab=VDD}
C {devices/lab_pin.sym} 1000 -460 0 1 {name=l59 sig_type=std_logic lab=VDD}
N 980 -490 1020 -490 {lab=VDD}
C {devices/lab_pin.sym} 1020 -490 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -360 0 0 {name=MP4C
l=1u
w=7u
ng=7
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 940 -360 920 -360 {lab=pcas}
C {devices/lab_pin.sym} 920 -360 0 0 {name=l61 sig_type=std_logic lab=pcas}
N 980 -330 1020 -330 {lab=IOTA2}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l62 sig_type=std_logic lab=IOTA2}
N 980 -360 1000 -360 {lab=VDD}
C {devices/lab_pin.sym} 1000 -360 0 1 {name=l63 sig_type=std_logic lab=VDD}
N 980 -390 1020 -390 {lab=p4}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=l64 sig_type=std_logic lab=p4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -460 0 0 {name=MP5
l=2u
w=7u
ng=7
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1180 -460 1160 -460 {lab=pgate}
C {devices/lab_pin.sym} 1160 -460 0 0 {name=l65 sig_type=std_logic lab=pgate}
N 1220 -430 1260 -430 {lab=p5}
C {devices/lab_pin.sym} 1260 -430 0 1 {name=l66 sig_type=std_logic lab=p5}
N 1220 -460 1240 -460 {lab=VDD}
C {devices/lab_pin.sym} 1240 -460 0 1 {name=l67 sig_type=std_logic lab=VDD}
N 1220 -490 1260 -490 {lab=VDD}
C {devices/lab_pin.sym} 1260 -490 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -360 0 0 {name=MP5C
l=1u
w=7u
ng=7
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1180 -360 1160 -360 {lab=pcas}
C {devices/lab_pin.sym} 1160 -360 0 0 {name=l69 sig_type=std_logic lab=pcas}
N 1220 -330 1260 -330 {lab=ngate}
C {devices/lab_pin.sym} 1260 -330 0 1 {name=l70 sig_type=std_logic lab=ngate}
N 1220 -360 1240 -360 {lab=VDD}
C {devices/lab_pin.sym} 1240 -360 0 1 {name=l71 sig_type=std_logic lab=VDD}
N 1220 -390 1260 -390 {lab=p5}
C {devices/lab_pin.sym} 1260 -390 0 1 {name=l72 sig_type=std_logic lab=p5}
T {NMOS mirror and outputs} -40 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN3C
l=1u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 200 -40 200 {lab=ncas}
C {devices/lab_pin.sym} -40 200 0 0 {name=l73 sig_type=std_logic lab=ncas}
N 20 170 60 170 {lab=ngate}
C {devices/lab_pin.sym} 60 170 0 1 {name=l74 sig_type=std_logic lab=ngate}
N 20 200 40 200 {lab=VSS}
C {devices/lab_pin.sym} 40 200 0 1 {name=l75 sig_type=std_logic lab=VSS}
N 20 230 60 230 {lab=n0}
C {devices/lab_pin.sym} 60 230 0 1 {name=l76 sig_type=std_logic lab=n0}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN3
l=2u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 300 -40 300 {lab=ngate}
C {devices/lab_pin.sym} -40 300 0 0 {name=l77 sig_type=std_logic lab=ngate}
N 20 270 60 270 {lab=n0}
C {devices/lab_pin.sym} 60 270 0 1 {name=l78 sig_type=std_logic lab=n0}
N 20 300 40 300 {lab=VSS}
C {devices/lab_pin.sym} 40 300 0 1 {name=l79 sig_type=std_logic lab=VSS}
N 20 330 60 330 {lab=VSS}
C {devices/lab_pin.sym} 60 330 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MN4C
l=1u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 200 200 200 {lab=ncas}
C {devices/lab_pin.sym} 200 200 0 0 {name=l81 sig_type=std_logic lab=ncas}
N 260 170 300 170 {lab=IEFN1}
C {devices/lab_pin.sym} 300 170 0 1 {name=l82 sig_type=std_logic lab=IEFN1}
N 260 200 280 200 {lab=VSS}
C {devices/lab_pin.sym} 280 200 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 260 230 300 230 {lab=n1}
C {devices/lab_pin.sym} 300 230 0 1 {name=l84 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 300 0 0 {name=MN4
l=2u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 300 200 300 {lab=ngate}
C {devices/lab_pin.sym} 200 300 0 0 {name=l85 sig_type=std_logic lab=ngate}
N 260 270 300 270 {lab=n1}
C {devices/lab_pin.sym} 300 270 0 1 {name=l86 sig_type=std_logic lab=n1}
N 260 300 280 300 {lab=VSS}
C {devices/lab_pin.sym} 280 300 0 1 {name=l87 sig_type=std_logic lab=VSS}
N 260 330 300 330 {lab=VSS}
C {devices/lab_pin.sym} 300 330 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=MN5C
l=1u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 200 440 200 {lab=ncas}
C {devices/lab_pin.sym} 440 200 0 0 {name=l89 sig_type=std_logic lab=ncas}
N 500 170 540 170 {lab=IEFN2}
C {devices/lab_pin.sym} 540 170 0 1 {name=l90 sig_type=std_logic lab=IEFN2}
N 500 200 520 200 {lab=VSS}
C {devices/lab_pin.sym} 520 200 0 1 {name=l91 sig_type=std_logic lab=VSS}
N 500 230 540 230 {lab=n2}
C {devices/lab_pin.sym} 540 230 0 1 {name=l92 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 300 0 0 {name=MN5
l=2u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 300 440 300 {lab=ngate}
C {devices/lab_pin.sym} 440 300 0 0 {name=l93 sig_type=std_logic lab=ngate}
N 500 270 540 270 {lab=n2}
C {devices/lab_pin.sym} 540 270 0 1 {name=l94 sig_type=std_logic lab=n2}
N 500 300 520 300 {lab=VSS}
C {devices/lab_pin.sym} 520 300 0 1 {name=l95 sig_type=std_logic lab=VSS}
N 500 330 540 330 {lab=VSS}
C {devices/lab_pin.sym} 540 330 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=MN6C
l=1u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 700 200 680 200 {lab=ncas}
C {devices/lab_pin.sym} 680 200 0 0 {name=l97 sig_type=std_logic lab=ncas}
N 740 170 780 170 {lab=IOTA1}
C {devices/lab_pin.sym} 780 170 0 1 {name=l98 sig_type=std_logic lab=IOTA1}
N 740 200 760 200 {lab=VSS}
C {devices/lab_pin.sym} 760 200 0 1 {name=l99 sig_type=std_logic lab=VSS}
N 740 230 780 230 {lab=n3}
C {devices/lab_pin.sym} 780 230 0 1 {name=l100 sig_type=std_logic lab=n3}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 300 0 0 {name=MN6
l=2u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 700 300 680 300 {lab=ngate}
C {devices/lab_pin.sym} 680 300 0 0 {name=l101 sig_type=std_logic lab=ngate}
N 740 270 780 270 {lab=n3}
C {devices/lab_pin.sym} 780 270 0 1 {name=l102 sig_type=std_logic lab=n3}
N 740 300 760 300 {lab=VSS}
C {devices/lab_pin.sym} 760 300 0 1 {name=l103 sig_type=std_logic lab=VSS}
N 740 330 780 330 {lab=VSS}
C {devices/lab_pin.sym} 780 330 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {Cascode gates} -40 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 560 0 0 {name=MP6
l=2u
w=7u
ng=7
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 560 -40 560 {lab=pgate}
C {devices/lab_pin.sym} -40 560 0 0 {name=l105 sig_type=std_logic lab=pgate}
N 20 590 60 590 {lab=ncas}
C {devices/lab_pin.sym} 60 590 0 1 {name=l106 sig_type=std_logic lab=ncas}
N 20 560 40 560 {lab=VDD}
C {devices/lab_pin.sym} 40 560 0 1 {name=l107 sig_type=std_logic lab=VDD}
N 20 530 60 530 {lab=VDD}
C {devices/lab_pin.sym} 60 530 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MN7
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 700 -40 700 {lab=ncas}
C {devices/lab_pin.sym} -40 700 0 0 {name=l109 sig_type=std_logic lab=ncas}
N 20 670 60 670 {lab=ncas}
C {devices/lab_pin.sym} 60 670 0 1 {name=l110 sig_type=std_logic lab=ncas}
N 20 700 40 700 {lab=VSS}
C {devices/lab_pin.sym} 40 700 0 1 {name=l111 sig_type=std_logic lab=VSS}
N 20 730 60 730 {lab=VSS}
C {devices/lab_pin.sym} 60 730 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 560 0 0 {name=MP7
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 220 560 200 560 {lab=pcas}
C {devices/lab_pin.sym} 200 560 0 0 {name=l113 sig_type=std_logic lab=pcas}
N 260 590 300 590 {lab=pcas}
C {devices/lab_pin.sym} 300 590 0 1 {name=l114 sig_type=std_logic lab=pcas}
N 260 560 280 560 {lab=VDD}
C {devices/lab_pin.sym} 280 560 0 1 {name=l115 sig_type=std_logic lab=VDD}
N 260 530 300 530 {lab=VDD}
C {devices/lab_pin.sym} 300 530 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 700 0 0 {name=MN8
l=2u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 700 200 700 {lab=ngate}
C {devices/lab_pin.sym} 200 700 0 0 {name=l117 sig_type=std_logic lab=ngate}
N 260 670 300 670 {lab=pcas}
C {devices/lab_pin.sym} 300 670 0 1 {name=l118 sig_type=std_logic lab=pcas}
N 260 700 280 700 {lab=VSS}
C {devices/lab_pin.sym} 280 700 0 1 {name=l119 sig_type=std_logic lab=VSS}
N 260 730 300 730 {lab=VSS}
C {devices/lab_pin.sym} 300 730 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {Start-up} 560 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 560 0 0 {name=MS3
l=60u
w=0.35u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 580 560 560 560 {lab=VSS}
C {devices/lab_pin.sym} 560 560 0 0 {name=l121 sig_type=std_logic lab=VSS}
N 620 590 660 590 {lab=kick}
C {devices/lab_pin.sym} 660 590 0 1 {name=l122 sig_type=std_logic lab=kick}
N 620 560 640 560 {lab=VDD}
C {devices/lab_pin.sym} 640 560 0 1 {name=l123 sig_type=std_logic lab=VDD}
N 620 530 660 530 {lab=VDD}
C {devices/lab_pin.sym} 660 530 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 700 0 0 {name=MS2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 580 700 560 700 {lab=ref}
C {devices/lab_pin.sym} 560 700 0 0 {name=l125 sig_type=std_logic lab=ref}
N 620 670 660 670 {lab=kick}
C {devices/lab_pin.sym} 660 670 0 1 {name=l126 sig_type=std_logic lab=kick}
N 620 700 640 700 {lab=VSS}
C {devices/lab_pin.sym} 640 700 0 1 {name=l127 sig_type=std_logic lab=VSS}
N 620 730 660 730 {lab=VSS}
C {devices/lab_pin.sym} 660 730 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 700 0 0 {name=MS1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 700 800 700 {lab=kick}
C {devices/lab_pin.sym} 800 700 0 0 {name=l129 sig_type=std_logic lab=kick}
N 860 670 900 670 {lab=pgate}
C {devices/lab_pin.sym} 900 670 0 1 {name=l130 sig_type=std_logic lab=pgate}
N 860 700 880 700 {lab=VSS}
C {devices/lab_pin.sym} 880 700 0 1 {name=l131 sig_type=std_logic lab=VSS}
N 860 730 900 730 {lab=VSS}
C {devices/lab_pin.sym} 900 730 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 700 0 0 {name=MS4
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1060 700 1040 700 {lab=kick}
C {devices/lab_pin.sym} 1040 700 0 0 {name=l133 sig_type=std_logic lab=kick}
N 1100 670 1140 670 {lab=pcas}
C {devices/lab_pin.sym} 1140 670 0 1 {name=l134 sig_type=std_logic lab=pcas}
N 1100 700 1120 700 {lab=VSS}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l135 sig_type=std_logic lab=VSS}
N 1100 730 1140 730 {lab=VSS}
C {devices/lab_pin.sym} 1140 730 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {Loop compensation} 1280 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -100 0 0 {name=MC1
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1300 -100 1280 -100 {lab=drive}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l137 sig_type=std_logic lab=drive}
N 1340 -130 1380 -130 {lab=VSS}
C {devices/lab_pin.sym} 1380 -130 0 1 {name=l138 sig_type=std_logic lab=VSS}
N 1340 -100 1360 -100 {lab=VSS}
C {devices/lab_pin.sym} 1360 -100 0 1 {name=l139 sig_type=std_logic lab=VSS}
N 1340 -70 1380 -70 {lab=VSS}
C {devices/lab_pin.sym} 1380 -70 0 1 {name=l140 sig_type=std_logic lab=VSS}
