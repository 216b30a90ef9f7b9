v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -600 -360 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -600 -320 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} -600 -280 0 0 {name=p3 lab=INM}
C {devices/opin.sym} -600 -240 0 0 {name=p4 lab=GN}
C {devices/opin.sym} -600 -200 0 0 {name=p5 lab=GP}
C {devices/ipin.sym} -600 -160 0 0 {name=p6 lab=CMFB}
C {devices/ipin.sym} -600 -120 0 0 {name=p7 lab=IBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MA
l=0.5u
w=20u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
N -20 0 -40 0 {lab=INP}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=INP}
N 20 -30 60 -30 {lab=tail}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l2 sig_type=std_logic lab=tail}
N 20 0 40 0 {lab=tail}
C {devices/lab_pin.sym} 40 0 0 1 {name=l3 sig_type=std_logic lab=tail}
N 20 30 60 30 {lab=fn}
C {devices/lab_pin.sym} 60 30 0 1 {name=l4 sig_type=std_logic lab=fn}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MB
l=0.5u
w=20u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
N 220 0 200 0 {lab=INM}
C {devices/lab_pin.sym} 200 0 0 0 {name=l5 sig_type=std_logic lab=INM}
N 260 -30 300 -30 {lab=tail}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l6 sig_type=std_logic lab=tail}
N 260 0 280 0 {lab=tail}
C {devices/lab_pin.sym} 280 0 0 1 {name=l7 sig_type=std_logic lab=tail}
N 260 30 300 30 {lab=fp}
C {devices/lab_pin.sym} 300 30 0 1 {name=l8 sig_type=std_logic lab=fp}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MB0
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 0 440 0 {lab=IBIAS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
N 500 -30 540 -30 {lab=VDD}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 500 0 520 0 {lab=VDD}
C {devices/lab_pin.sym} 520 0 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 500 30 540 30 {lab=IBIAS}
C {devices/lab_pin.sym} 540 30 0 1 {name=l12 sig_type=std_logic lab=IBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MT
l=2u
w=4u
ng=1
m=6
model=sg13_hv_pmos
spiceprefix=X
}
N 700 0 680 0 {lab=IBIAS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l13 sig_type=std_logic lab=IBIAS}
N 740 -30 780 -30 {lab=VDD}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 740 0 760 0 {lab=VDD}
C {devices/lab_pin.sym} 760 0 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 740 30 780 30 {lab=tail}
C {devices/lab_pin.sym} 780 30 0 1 {name=l16 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MB1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 940 0 920 0 {lab=IBIAS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l17 sig_type=std_logic lab=IBIAS}
N 980 -30 1020 -30 {lab=VDD}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 980 0 1000 0 {lab=VDD}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 980 30 1020 30 {lab=vcn}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l20 sig_type=std_logic lab=vcn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MB2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1180 0 1160 0 {lab=vcp}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l21 sig_type=std_logic lab=vcp}
N 1220 -30 1260 -30 {lab=VDD}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 1220 0 1240 0 {lab=VDD}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 1220 30 1260 30 {lab=vcp}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l24 sig_type=std_logic lab=vcp}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MSN
l=1u
w=2u
ng=1
m=6
model=sg13_hv_nmos
spiceprefix=X
}
N -20 200 -40 200 {lab=CMFB}
C {devices/lab_pin.sym} -40 200 0 0 {name=l25 sig_type=std_logic lab=CMFB}
N 20 170 60 170 {lab=fn}
C {devices/lab_pin.sym} 60 170 0 1 {name=l26 sig_type=std_logic lab=fn}
N 20 200 40 200 {lab=VSS}
C {devices/lab_pin.sym} 40 200 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 20 230 60 230 {lab=VSS}
C {devices/lab_pin.sym} 60 230 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MSP
l=1u
w=2u
ng=1
m=6
model=sg13_hv_nmos
spiceprefix=X
}
N 220 200 200 200 {lab=CMFB}
C {devices/lab_pin.sym} 200 200 0 0 {name=l29 sig_type=std_logic lab=CMFB}
N 260 170 300 170 {lab=fp}
C {devices/lab_pin.sym} 300 170 0 1 {name=l30 sig_type=std_logic lab=fp}
N 260 200 280 200 {lab=VSS}
C {devices/lab_pin.sym} 280 200 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 260 230 300 230 {lab=VSS}
C {devices/lab_pin.sym} 300 230 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=MCN
l=1u
w=3u
ng=1
m=6
model=sg13_hv_nmos
spiceprefix=X
}
N 460 200 440 200 {lab=vcn}
C {devices/lab_pin.sym} 440 200 0 0 {name=l33 sig_type=std_logic lab=vcn}
N 500 170 540 170 {lab=GN}
C {devices/lab_pin.sym} 540 170 0 1 {name=l34 sig_type=std_logic lab=GN}
N 500 200 520 200 {lab=VSS}
C {devices/lab_pin.sym} 520 200 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 500 230 540 230 {lab=fn}
C {devices/lab_pin.sym} 540 230 0 1 {name=l36 sig_type=std_logic lab=fn}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=MCP
l=1u
w=3u
ng=1
m=6
model=sg13_hv_nmos
spiceprefix=X
}
N 700 200 680 200 {lab=vcn}
C {devices/lab_pin.sym} 680 200 0 0 {name=l37 sig_type=std_logic lab=vcn}
N 740 170 780 170 {lab=GP}
C {devices/lab_pin.sym} 780 170 0 1 {name=l38 sig_type=std_logic lab=GP}
N 740 200 760 200 {lab=VSS}
C {devices/lab_pin.sym} 760 200 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 740 230 780 230 {lab=fp}
C {devices/lab_pin.sym} 780 230 0 1 {name=l40 sig_type=std_logic lab=fp}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=MN0
l=4u
w=0.5u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
N 940 200 920 200 {lab=vcn}
C {devices/lab_pin.sym} 920 200 0 0 {name=l41 sig_type=std_logic lab=vcn}
N 980 170 1020 170 {lab=vcn}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l42 sig_type=std_logic lab=vcn}
N 980 200 1000 200 {lab=VSS}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 980 230 1020 230 {lab=VSS}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MN1
l=4u
w=0.5u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
N 1180 200 1160 200 {lab=vcn}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l45 sig_type=std_logic lab=vcn}
N 1220 170 1260 170 {lab=pb}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l46 sig_type=std_logic lab=pb}
N 1220 200 1240 200 {lab=VSS}
C {devices/lab_pin.sym} 1240 200 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 1220 230 1260 230 {lab=VSS}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 200 0 0 {name=MN2
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1420 200 1400 200 {lab=vcn}
C {devices/lab_pin.sym} 1400 200 0 0 {name=l49 sig_type=std_logic lab=vcn}
N 1460 170 1500 170 {lab=vcp}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l50 sig_type=std_logic lab=vcp}
N 1460 200 1480 200 {lab=VSS}
C {devices/lab_pin.sym} 1480 200 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 1460 230 1500 230 {lab=VSS}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=ML1N
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 400 -40 400 {lab=pb}
C {devices/lab_pin.sym} -40 400 0 0 {name=l53 sig_type=std_logic lab=pb}
N 20 370 60 370 {lab=VDD}
C {devices/lab_pin.sym} 60 370 0 1 {name=l54 sig_type=std_logic lab=VDD}
N 20 400 40 400 {lab=VDD}
C {devices/lab_pin.sym} 40 400 0 1 {name=l55 sig_type=std_logic lab=VDD}
N 20 430 60 430 {lab=an}
C {devices/lab_pin.sym} 60 430 0 1 {name=l56 sig_type=std_logic lab=an}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 400 0 0 {name=ML3N
l=0.5u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 220 400 200 400 {lab=vcp}
C {devices/lab_pin.sym} 200 400 0 0 {name=l57 sig_type=std_logic lab=vcp}
N 260 370 300 370 {lab=an}
C {devices/lab_pin.sym} 300 370 0 1 {name=l58 sig_type=std_logic lab=an}
N 260 400 280 400 {lab=VDD}
C {devices/lab_pin.sym} 280 400 0 1 {name=l59 sig_type=std_logic lab=VDD}
N 260 430 300 430 {lab=pb}
C {devices/lab_pin.sym} 300 430 0 1 {name=l60 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 400 0 0 {name=ML2N
l=1u
w=10u
ng=1
m=6
model=sg13_hv_pmos
spiceprefix=X
}
N 460 400 440 400 {lab=pb}
C {devices/lab_pin.sym} 440 400 0 0 {name=l61 sig_type=std_logic lab=pb}
N 500 370 540 370 {lab=VDD}
C {devices/lab_pin.sym} 540 370 0 1 {name=l62 sig_type=std_logic lab=VDD}
N 500 400 520 400 {lab=VDD}
C {devices/lab_pin.sym} 520 400 0 1 {name=l63 sig_type=std_logic lab=VDD}
N 500 430 540 430 {lab=bn}
C {devices/lab_pin.sym} 540 430 0 1 {name=l64 sig_type=std_logic lab=bn}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 400 0 0 {name=ML4N
l=0.5u
w=10u
ng=1
m=6
model=sg13_hv_pmos
spiceprefix=X
}
N 700 400 680 400 {lab=vcp}
C {devices/lab_pin.sym} 680 400 0 0 {name=l65 sig_type=std_logic lab=vcp}
N 740 370 780 370 {lab=bn}
C {devices/lab_pin.sym} 780 370 0 1 {name=l66 sig_type=std_logic lab=bn}
N 740 400 760 400 {lab=VDD}
C {devices/lab_pin.sym} 760 400 0 1 {name=l67 sig_type=std_logic lab=VDD}
N 740 430 780 430 {lab=GN}
C {devices/lab_pin.sym} 780 430 0 1 {name=l68 sig_type=std_logic lab=GN}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 400 0 0 {name=ML1P
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 940 400 920 400 {lab=pb}
C {devices/lab_pin.sym} 920 400 0 0 {name=l69 sig_type=std_logic lab=pb}
N 980 370 1020 370 {lab=VDD}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l70 sig_type=std_logic lab=VDD}
N 980 400 1000 400 {lab=VDD}
C {devices/lab_pin.sym} 1000 400 0 1 {name=l71 sig_type=std_logic lab=VDD}
N 980 430 1020 430 {lab=ap}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l72 sig_type=std_logic lab=ap}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=ML3P
l=0.5u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1180 400 1160 400 {lab=vcp}
C {devices/lab_pin.sym} 1160 400 0 0 {name=l73 sig_type=std_logic lab=vcp}
N 1220 370 1260 370 {lab=ap}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l74 sig_type=std_logic lab=ap}
N 1220 400 1240 400 {lab=VDD}
C {devices/lab_pin.sym} 1240 400 0 1 {name=l75 sig_type=std_logic lab=VDD}
N 1220 430 1260 430 {lab=pb}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l76 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 400 0 0 {name=ML2P
l=1u
w=10u
ng=1
m=6
model=sg13_hv_pmos
spiceprefix=X
}
N 1420 400 1400 400 {lab=pb}
C {devices/lab_pin.sym} 1400 400 0 0 {name=l77 sig_type=std_logic lab=pb}
N 1460 370 1500 370 {lab=VDD}
C {devices/lab_pin.sym} 1500 370 0 1 {name=l78 sig_type=std_logic lab=VDD}
N 1460 400 1480 400 {lab=VDD}
C {devices/lab_pin.sym} 1480 400 0 1 {name=l79 sig_type=std_logic lab=VDD}
N 1460 430 1500 430 {lab=bp}
C {devices/lab_pin.sym} 1500 430 0 1 {name=l80 sig_type=std_logic lab=bp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 400 0 0 {name=ML4P
l=0.5u
w=10u
ng=1
m=6
model=sg13_hv_pmos
spiceprefix=X
}
N 1660 400 1640 400 {lab=vcp}
C {devices/lab_pin.sym} 1640 400 0 0 {name=l81 sig_type=std_logic lab=vcp}
N 1700 370 1740 370 {lab=bp}
C {devices/lab_pin.sym} 1740 370 0 1 {name=l82 sig_type=std_logic lab=bp}
N 1700 400 1720 400 {lab=VDD}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l83 sig_type=std_logic lab=VDD}
N 1700 430 1740 430 {lab=GP}
C {devices/lab_pin.sym} 1740 430 0 1 {name=l84 sig_type=std_logic lab=GP}
