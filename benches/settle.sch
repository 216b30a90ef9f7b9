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
C {devices/vsource.sym} -700 300 0 0 {name=Vsupply value="pwl(0 \{vdd * (1 - power_up)\} \{ramp\} \{vdd\})"}
N -700 270 -700 250 {lab=vdd}
C {devices/lab_pin.sym} -700 250 0 1 {name=l7 sig_type=std_logic lab=vdd}
N -700 330 -700 350 {lab=GND}
C {devices/gnd.sym} -700 350 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} -600 300 0 0 {name=Vrefin value=0.7}
N -600 270 -600 250 {lab=vrefin_source}
C {devices/lab_pin.sym} -600 250 0 1 {name=l9 sig_type=std_logic lab=vrefin_source}
N -600 330 -600 350 {lab=GND}
C {devices/gnd.sym} -600 350 0 0 {name=l10 lab=GND}
C {devices/res.sym} -500 300 0 0 {name=Rdrive value=100 footprint=1206 device=resistor m=1}
N -500 270 -500 250 {lab=vrefin_source}
C {devices/lab_pin.sym} -500 250 0 1 {name=l11 sig_type=std_logic lab=vrefin_source}
N -500 330 -500 350 {lab=vrefin}
C {devices/lab_pin.sym} -500 350 0 1 {name=l12 sig_type=std_logic lab=vrefin}
C {devices/vsource.sym} -400 300 0 0 {name=Vcmin value=1.65}
N -400 270 -400 250 {lab=vcmin}
C {devices/lab_pin.sym} -400 250 0 1 {name=l13 sig_type=std_logic lab=vcmin}
N -400 330 -400 350 {lab=GND}
C {devices/gnd.sym} -400 350 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} -300 600 0 0 {name=Vcharge_p value=1.3}
N -300 570 -300 550 {lab=charge_p}
C {devices/lab_pin.sym} -300 550 0 1 {name=l15 sig_type=std_logic lab=charge_p}
N -300 630 -300 650 {lab=GND}
C {devices/gnd.sym} -300 650 0 0 {name=l16 lab=GND}
C {devices/switch_ngspice.sym} -150 600 0 0 {name=S1_p model=swload device_model=""}
N -150 570 -150 550 {lab=charge_p}
C {devices/lab_pin.sym} -150 550 0 1 {name=l17 sig_type=std_logic lab=charge_p}
N -150 630 -150 650 {lab=cl_p}
C {devices/lab_pin.sym} -150 650 0 1 {name=l18 sig_type=std_logic lab=cl_p}
N -190 600 -210 600 {lab=phi1}
C {devices/lab_pin.sym} -210 600 0 0 {name=l19 sig_type=std_logic lab=phi1}
N -190 620 -210 620 {lab=GND}
C {devices/gnd.sym} -210 620 0 0 {name=l20 lab=GND}
C {devices/switch_ngspice.sym} 0 600 0 0 {name=S2_p model=swload device_model=""}
N 0 570 0 550 {lab=cl_p}
C {devices/lab_pin.sym} 0 550 0 1 {name=l21 sig_type=std_logic lab=cl_p}
N 0 630 0 650 {lab=refp}
C {devices/lab_pin.sym} 0 650 0 1 {name=l22 sig_type=std_logic lab=refp}
N -40 600 -60 600 {lab=phi2}
C {devices/lab_pin.sym} -60 600 0 0 {name=l23 sig_type=std_logic lab=phi2}
N -40 620 -60 620 {lab=GND}
C {devices/gnd.sym} -60 620 0 0 {name=l24 lab=GND}
C {devices/capa.sym} 150 600 0 0 {name=Cl_p value=\{cload\} m=1}
N 150 570 150 550 {lab=cl_p}
C {devices/lab_pin.sym} 150 550 0 1 {name=l25 sig_type=std_logic lab=cl_p}
N 150 630 150 650 {lab=GND}
C {devices/gnd.sym} 150 650 0 0 {name=l26 lab=GND}
C {devices/vsource.sym} -300 900 0 0 {name=Vcharge_n value=2.0}
N -300 870 -300 850 {lab=charge_n}
C {devices/lab_pin.sym} -300 850 0 1 {name=l27 sig_type=std_logic lab=charge_n}
N -300 930 -300 950 {lab=GND}
C {devices/gnd.sym} -300 950 0 0 {name=l28 lab=GND}
C {devices/switch_ngspice.sym} -150 900 0 0 {name=S1_n model=swload device_model=""}
N -150 870 -150 850 {lab=charge_n}
C {devices/lab_pin.sym} -150 850 0 1 {name=l29 sig_type=std_logic lab=charge_n}
N -150 930 -150 950 {lab=cl_n}
C {devices/lab_pin.sym} -150 950 0 1 {name=l30 sig_type=std_logic lab=cl_n}
N -190 900 -210 900 {lab=phi1}
C {devices/lab_pin.sym} -210 900 0 0 {name=l31 sig_type=std_logic lab=phi1}
N -190 920 -210 920 {lab=GND}
C {devices/gnd.sym} -210 920 0 0 {name=l32 lab=GND}
C {devices/switch_ngspice.sym} 0 900 0 0 {name=S2_n model=swload device_model=""}
N 0 870 0 850 {lab=cl_n}
C {devices/lab_pin.sym} 0 850 0 1 {name=l33 sig_type=std_logic lab=cl_n}
N 0 930 0 950 {lab=refn}
C {devices/lab_pin.sym} 0 950 0 1 {name=l34 sig_type=std_logic lab=refn}
N -40 900 -60 900 {lab=phi2}
C {devices/lab_pin.sym} -60 900 0 0 {name=l35 sig_type=std_logic lab=phi2}
N -40 920 -60 920 {lab=GND}
C {devices/gnd.sym} -60 920 0 0 {name=l36 lab=GND}
C {devices/capa.sym} 150 900 0 0 {name=Cl_n value=\{cload\} m=1}
N 150 870 150 850 {lab=cl_n}
C {devices/lab_pin.sym} 150 850 0 1 {name=l37 sig_type=std_logic lab=cl_n}
N 150 930 150 950 {lab=GND}
C {devices/gnd.sym} 150 950 0 0 {name=l38 lab=GND}
C {devices/vsource.sym} -700 1300 0 0 {name=Vphi1 value="pulse(0 1 \{clock + 50p\} 50p 50p 8.0333n 16.6667n)"}
N -700 1270 -700 1250 {lab=phi1}
C {devices/lab_pin.sym} -700 1250 0 1 {name=l39 sig_type=std_logic lab=phi1}
N -700 1330 -700 1350 {lab=GND}
C {devices/gnd.sym} -700 1350 0 0 {name=l40 lab=GND}
C {devices/vsource.sym} -500 1300 0 0 {name=Vphi2 value="pulse(0 1 \{clock + 8.3833n\} 50p 50p 8.0333n 16.6667n)"}
N -500 1270 -500 1250 {lab=phi2}
C {devices/lab_pin.sym} -500 1250 0 1 {name=l41 sig_type=std_logic lab=phi2}
N -500 1330 -500 1350 {lab=GND}
C {devices/gnd.sym} -500 1350 0 0 {name=l42 lab=GND}
C {devices/vsource.sym} -300 1300 0 0 {name=Vtick value="pwl(0 0 20p 1 40p 0) r=0 td=\{clock + 8.3833n + warmup * 16.6667n - 2n\}"}
N -300 1270 -300 1250 {lab=tick}
C {devices/lab_pin.sym} -300 1250 0 1 {name=l43 sig_type=std_logic lab=tick}
N -300 1330 -300 1350 {lab=GND}
C {devices/gnd.sym} -300 1350 0 0 {name=l44 lab=GND}
C {devices/res.sym} -150 1300 0 0 {name=Rtick value=1k footprint=1206 device=resistor m=1}
N -150 1270 -150 1250 {lab=tick}
C {devices/lab_pin.sym} -150 1250 0 1 {name=l45 sig_type=std_logic lab=tick}
N -150 1330 -150 1350 {lab=GND}
C {devices/gnd.sym} -150 1350 0 0 {name=l46 lab=GND}
C {devices/code_shown.sym} -700 1500 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 cload=2p clock=1u power_up=0 ramp=2u warmup=64 measured=8
.csparam settle_warmup=\{warmup\} settle_measured=\{measured\}
.model swload sw vt=0.5 vh=0 ron=20 roff=1G
* With power_up 0 the run starts from the operating point at VDD and the
* clock starts at 1 us. With power_up 1 and clock 10u, VDD ramps from 0 V
* in ramp first.
* Vtick puts a breakpoint every 20 ps from 2 ns before the first measured
* phase 2, which holds the step to 20 ps there while the rest of the run
* takes steps of up to 1 ns.
"}
C {devices/code_shown.sym} 400 -300 0 0 {name=CONTROL only_toplevel=true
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
let warmup = settle_warmup
let measured = settle_measured
let grid = 20p
let begin = clock - 0.6u
let first = phase2[2] + warmup * period - 1n
let stop = phase2[2] + (warmup + measured - 1) * period + phase2[3] + phase2[5] + 0.5n

* settle unloaded, then run the switched load
tran $&grid $&stop $&begin 1n
let idd = -i(vsupply)
let diff = v(refp) - v(refn)
linearize v(phi1) v(phi2) diff idd

* write the quiet stretch to just past the first clock edge
let from = floor((clock - 0.55u - begin) / grid + 0.5)
let to = floor((clock + 1n - begin) / grid + 0.5)
let quiet_time = time[$&from,$&to]
let phi1 = v(phi1)[$&from,$&to]
let quiet_diff = diff[$&from,$&to]
let quiet_idd = idd[$&from,$&to]
setscale quiet_time
wrdata settle_quiet.dat phi1 quiet_diff quiet_idd

* write the measured periods
let from = floor((first - begin) / grid + 0.5)
let to = length(time) - 1
let load_time = time[$&from,$&to]
let phi2 = v(phi2)[$&from,$&to]
let load_diff = diff[$&from,$&to]
let load_idd = idd[$&from,$&to]
setscale load_time
wrdata settle_load.dat phi2 load_diff load_idd
.endc
"}
