v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -220 0 0 {name=p3 lab=VREFIN}
C {devices/ipin.sym} -600 -180 0 0 {name=p4 lab=VCMIN}
C {devices/opin.sym} -600 -140 0 0 {name=p5 lab=REFP}
C {devices/opin.sym} -600 -100 0 0 {name=p6 lab=REFN}
T {Bias generator} -400 -560 0 0 0.3 0.3 {}
C {refbuf/refbuf_bias.sym} -300 -380 0 0 {name=xbias}
N -300 -500 -300 -520 {lab=VDD}
C {devices/lab_pin.sym} -300 -520 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -300 -260 -300 -240 {lab=VSS}
C {devices/lab_pin.sym} -300 -240 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -220 -455 -200 -455 {lab=bias_efn}
C {devices/lab_pin.sym} -200 -455 0 1 {name=l3 sig_type=std_logic lab=bias_efn}
N -220 -425 -200 -425 {lab=bias_rfn}
C {devices/lab_pin.sym} -200 -425 0 1 {name=l4 sig_type=std_logic lab=bias_rfn}
N -220 -395 -200 -395 {lab=bias_efp}
C {devices/lab_pin.sym} -200 -395 0 1 {name=l5 sig_type=std_logic lab=bias_efp}
N -220 -365 -200 -365 {lab=bias_rfp}
C {devices/lab_pin.sym} -200 -365 0 1 {name=l6 sig_type=std_logic lab=bias_rfp}
N -220 -335 -200 -335 {lab=bias_ota1}
C {devices/lab_pin.sym} -200 -335 0 1 {name=l7 sig_type=std_logic lab=bias_ota1}
N -220 -305 -200 -305 {lab=bias_ota2}
C {devices/lab_pin.sym} -200 -305 0 1 {name=l8 sig_type=std_logic lab=bias_ota2}
T {Main and common-mode amplifiers} 0 -560 0 0 0.3 0.3 {}
C {refbuf/refbuf_ota1.sym} 100 -400 0 0 {name=xota1}
N 100 -480 100 -500 {lab=VDD}
C {devices/lab_pin.sym} 100 -500 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 100 -320 100 -300 {lab=VSS}
C {devices/lab_pin.sym} 100 -300 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 20 -440 0 -440 {lab=INP}
C {devices/lab_pin.sym} 0 -440 0 0 {name=l11 sig_type=std_logic lab=INP}
N 20 -420 0 -420 {lab=INM}
C {devices/lab_pin.sym} 0 -420 0 0 {name=l12 sig_type=std_logic lab=INM}
N 180 -420 200 -420 {lab=GN}
C {devices/lab_pin.sym} 200 -420 0 1 {name=l13 sig_type=std_logic lab=GN}
N 180 -380 200 -380 {lab=GP}
C {devices/lab_pin.sym} 200 -380 0 1 {name=l14 sig_type=std_logic lab=GP}
N 20 -380 0 -380 {lab=CMFB}
C {devices/lab_pin.sym} 0 -380 0 0 {name=l15 sig_type=std_logic lab=CMFB}
N 20 -360 0 -360 {lab=bias_ota1}
C {devices/lab_pin.sym} 0 -360 0 0 {name=l16 sig_type=std_logic lab=bias_ota1}
C {refbuf/refbuf_ota2.sym} 100 -150 0 0 {name=xota2}
N 100 -230 100 -250 {lab=VDD}
C {devices/lab_pin.sym} 100 -250 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 100 -70 100 -50 {lab=VSS}
C {devices/lab_pin.sym} 100 -50 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 20 -180 0 -180 {lab=VCMIN}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l19 sig_type=std_logic lab=VCMIN}
N 20 -150 0 -150 {lab=VCMS}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l20 sig_type=std_logic lab=VCMS}
N 180 -150 200 -150 {lab=CMFB}
C {devices/lab_pin.sym} 200 -150 0 1 {name=l21 sig_type=std_logic lab=CMFB}
N 20 -120 0 -120 {lab=bias_ota2}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l22 sig_type=std_logic lab=bias_ota2}
T {Gate filters} 400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 450 -450 0 0 {name=RFN
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 450 -480 450 -500 {lab=GN}
C {devices/lab_pin.sym} 450 -500 0 1 {name=l23 sig_type=std_logic lab=GN}
N 450 -420 450 -400 {lab=VGN}
C {devices/lab_pin.sym} 450 -400 0 1 {name=l24 sig_type=std_logic lab=VGN}
C {sg13g2_pr/rppd.sym} 550 -450 0 0 {name=RFP
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 550 -480 550 -500 {lab=GP}
C {devices/lab_pin.sym} 550 -500 0 1 {name=l25 sig_type=std_logic lab=GP}
N 550 -420 550 -400 {lab=VGP}
C {devices/lab_pin.sym} 550 -400 0 1 {name=l26 sig_type=std_logic lab=VGP}
C {sg13g2_pr/cap_cmim.sym} 450 -300 0 0 {name=CFN[1:36]
model=cap_cmim
w=30.0e-6
l=30.0e-6
m=1
spiceprefix=X}
N 450 -330 450 -350 {lab=VGN}
C {devices/lab_pin.sym} 450 -350 0 1 {name=l27 sig_type=std_logic lab=VGN}
N 450 -270 450 -250 {lab=VSS}
C {devices/lab_pin.sym} 450 -250 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 550 -300 0 0 {name=CFP[1:36]
model=cap_cmim
w=30.0e-6
l=30.0e-6
m=1
spiceprefix=X}
N 550 -330 550 -350 {lab=VGP}
C {devices/lab_pin.sym} 550 -350 0 1 {name=l29 sig_type=std_logic lab=VGP}
N 550 -270 550 -250 {lab=VSS}
C {devices/lab_pin.sym} 550 -250 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {Output followers and replicas} 800 -560 0 0 0.3 0.3 {}
C {refbuf/refbuf_efn.sym} 900 -450 0 0 {name=xefn}
N 900 -530 900 -550 {lab=VDD}
C {devices/lab_pin.sym} 900 -550 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 900 -370 900 -350 {lab=VSS}
C {devices/lab_pin.sym} 900 -350 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 820 -470 800 -470 {lab=VGN}
C {devices/lab_pin.sym} 800 -470 0 0 {name=l33 sig_type=std_logic lab=VGN}
N 820 -430 800 -430 {lab=bias_efn}
C {devices/lab_pin.sym} 800 -430 0 0 {name=l34 sig_type=std_logic lab=bias_efn}
N 980 -450 1000 -450 {lab=REFN}
C {devices/lab_pin.sym} 1000 -450 0 1 {name=l35 sig_type=std_logic lab=REFN}
C {refbuf/refbuf_rfn.sym} 900 -200 0 0 {name=xrfn}
N 900 -280 900 -300 {lab=VDD}
C {devices/lab_pin.sym} 900 -300 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 900 -120 900 -100 {lab=VSS}
C {devices/lab_pin.sym} 900 -100 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 820 -220 800 -220 {lab=VGN}
C {devices/lab_pin.sym} 800 -220 0 0 {name=l38 sig_type=std_logic lab=VGN}
N 820 -180 800 -180 {lab=bias_rfn}
C {devices/lab_pin.sym} 800 -180 0 0 {name=l39 sig_type=std_logic lab=bias_rfn}
N 980 -200 1000 -200 {lab=FBN}
C {devices/lab_pin.sym} 1000 -200 0 1 {name=l40 sig_type=std_logic lab=FBN}
C {refbuf/refbuf_efp.sym} 1200 -450 0 0 {name=xefp}
N 1200 -530 1200 -550 {lab=VDD}
C {devices/lab_pin.sym} 1200 -550 0 1 {name=l41 sig_type=std_logic lab=VDD}
N 1200 -370 1200 -350 {lab=VSS}
C {devices/lab_pin.sym} 1200 -350 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 1120 -470 1100 -470 {lab=VGP}
C {devices/lab_pin.sym} 1100 -470 0 0 {name=l43 sig_type=std_logic lab=VGP}
N 1120 -430 1100 -430 {lab=bias_efp}
C {devices/lab_pin.sym} 1100 -430 0 0 {name=l44 sig_type=std_logic lab=bias_efp}
N 1280 -450 1300 -450 {lab=REFP}
C {devices/lab_pin.sym} 1300 -450 0 1 {name=l45 sig_type=std_logic lab=REFP}
C {refbuf/refbuf_rfp.sym} 1200 -200 0 0 {name=xrfp}
N 1200 -280 1200 -300 {lab=VDD}
C {devices/lab_pin.sym} 1200 -300 0 1 {name=l46 sig_type=std_logic lab=VDD}
N 1200 -120 1200 -100 {lab=VSS}
C {devices/lab_pin.sym} 1200 -100 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 1120 -220 1100 -220 {lab=VGP}
C {devices/lab_pin.sym} 1100 -220 0 0 {name=l48 sig_type=std_logic lab=VGP}
N 1120 -180 1100 -180 {lab=bias_rfp}
C {devices/lab_pin.sym} 1100 -180 0 0 {name=l49 sig_type=std_logic lab=bias_rfp}
N 1280 -200 1300 -200 {lab=FBP}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l50 sig_type=std_logic lab=FBP}
T {Differential network and common-mode sense, 12 units of 8.36 kOhm each} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 50 250 0 0 {name=R1[1:12]
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 50 220 50 200 {lab=VREFIN,r1_[1:11]}
C {devices/lab_pin.sym} 50 200 0 1 {name=l51 sig_type=std_logic lab=VREFIN,r1_[1:11]}
N 50 280 50 300 {lab=r1_[1:11],INP}
C {devices/lab_pin.sym} 50 300 0 1 {name=l52 sig_type=std_logic lab=r1_[1:11],INP}
C {sg13g2_pr/rppd.sym} 200 250 0 0 {name=R2[1:12]
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 200 220 200 200 {lab=FBN,r2_[1:11]}
C {devices/lab_pin.sym} 200 200 0 1 {name=l53 sig_type=std_logic lab=FBN,r2_[1:11]}
N 200 280 200 300 {lab=r2_[1:11],INP}
C {devices/lab_pin.sym} 200 300 0 1 {name=l54 sig_type=std_logic lab=r2_[1:11],INP}
C {sg13g2_pr/rppd.sym} 350 250 0 0 {name=R3[1:12]
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 350 220 350 200 {lab=FBP,r3_[1:11]}
C {devices/lab_pin.sym} 350 200 0 1 {name=l55 sig_type=std_logic lab=FBP,r3_[1:11]}
N 350 280 350 300 {lab=r3_[1:11],INM}
C {devices/lab_pin.sym} 350 300 0 1 {name=l56 sig_type=std_logic lab=r3_[1:11],INM}
C {sg13g2_pr/rppd.sym} 500 250 0 0 {name=R4[1:12]
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 500 220 500 200 {lab=INM,r4_[1:11]}
C {devices/lab_pin.sym} 500 200 0 1 {name=l57 sig_type=std_logic lab=INM,r4_[1:11]}
N 500 280 500 300 {lab=r4_[1:11],VSS}
C {devices/lab_pin.sym} 500 300 0 1 {name=l58 sig_type=std_logic lab=r4_[1:11],VSS}
C {sg13g2_pr/rppd.sym} 650 250 0 0 {name=R5[1:12]
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 650 220 650 200 {lab=FBP,r5_[1:11]}
C {devices/lab_pin.sym} 650 200 0 1 {name=l59 sig_type=std_logic lab=FBP,r5_[1:11]}
N 650 280 650 300 {lab=r5_[1:11],VCMS}
C {devices/lab_pin.sym} 650 300 0 1 {name=l60 sig_type=std_logic lab=r5_[1:11],VCMS}
C {sg13g2_pr/rppd.sym} 800 250 0 0 {name=R6[1:12]
w=0.5e-6
l=16e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 800 220 800 200 {lab=VCMS,r6_[1:11]}
C {devices/lab_pin.sym} 800 200 0 1 {name=l61 sig_type=std_logic lab=VCMS,r6_[1:11]}
N 800 280 800 300 {lab=r6_[1:11],FBN}
C {devices/lab_pin.sym} 800 300 0 1 {name=l62 sig_type=std_logic lab=r6_[1:11],FBN}
C {sg13g2_pr/cap_cmim.sym} 950 250 0 0 {name=C5
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=1
spiceprefix=X}
N 950 220 950 200 {lab=FBP}
C {devices/lab_pin.sym} 950 200 0 1 {name=l63 sig_type=std_logic lab=FBP}
N 950 280 950 300 {lab=VCMS}
C {devices/lab_pin.sym} 950 300 0 1 {name=l64 sig_type=std_logic lab=VCMS}
C {sg13g2_pr/cap_cmim.sym} 1100 250 0 0 {name=C6
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=1
spiceprefix=X}
N 1100 220 1100 200 {lab=FBN}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l65 sig_type=std_logic lab=FBN}
N 1100 280 1100 300 {lab=VCMS}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l66 sig_type=std_logic lab=VCMS}
