* Replica followers against their output followers
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib @RES@
.temp @TEMP@
.include @NETLISTS@/refbuf_efn.spice
.include @NETLISTS@/refbuf_rfn.spice
.include @NETLISTS@/refbuf_efp.spice
.include @NETLISTS@/refbuf_rfp.spice

* Divider resistor of the top level, twelve rppd units of 16 um by 0.5 um
.subckt divider_resistor a b
XU1 a u1 0 rppd w=0.5e-6 l=16e-6 m=1 b=0
XU2 u1 u2 0 rppd w=0.5e-6 l=16e-6 m=1 b=0
XU3 u2 u3 0 rppd w=0.5e-6 l=16e-6 m=1 b=0
XU4 u3 u4 0 rppd w=0.5e-6 l=16e-6 m=1 b=0
XU5 u4 u5 0 rppd w=0.5e-6 l=16e-6 m=1 b=0
XU6 u5 u6 0 rppd w=0.5e-6 l=16e-6 m=1 b=0
XU7 u6 u7 0 rppd w=0.5e-6 l=16e-6 m=1 b=0
XU8 u7 u8 0 rppd w=0.5e-6 l=16e-6 m=1 b=0
XU9 u8 u9 0 rppd w=0.5e-6 l=16e-6 m=1 b=0
XU10 u9 u10 0 rppd w=0.5e-6 l=16e-6 m=1 b=0
XU11 u10 u11 0 rppd w=0.5e-6 l=16e-6 m=1 b=0
XU12 u11 b 0 rppd w=0.5e-6 l=16e-6 m=1 b=0
.ends

* Own supply of each cell, so that its current can be read
Vefn vdd_efn 0 @VDD@
Vrfn vdd_rfn 0 @VDD@
Vefp vdd_efp 0 @VDD@
Vrfp vdd_rfp 0 @VDD@
Vrefin vrefin 0 0.7

* One gate source for each follower and its replica
Vgn vgn 0 2.35
Vgp vgp 0 1.15

* Followers and replicas, each with its own 10 uA reference
xefn vdd_efn 0 vgn ibefn refn refbuf_efn
xrfn vdd_rfn 0 vgn ibrfn fbn refbuf_rfn
xefp vdd_efp 0 vgp ibefp refp refbuf_efp
xrfp vdd_rfp 0 vgp ibrfp fbp refbuf_rfp
Iefn ibefn 0 {@REFERENCE@ * 10u}
Irfn ibrfn 0 {@REFERENCE@ * 10u}
Iefp vdd_efp ibefp {@REFERENCE@ * 10u}
Irfp vdd_rfp ibrfp {@REFERENCE@ * 10u}

* Differential network and common-mode sense on the replica outputs
Vsensen fbn fbn_load 0
Vsensep fbp fbp_load 0
XR1 vrefin inp divider_resistor
XR2 fbn_load inp divider_resistor
XR3 fbp_load inm divider_resistor
XR4 inm 0 divider_resistor
XR5 fbp_load vcms divider_resistor
XR6 fbn_load vcms divider_resistor

.control
set num_threads=1

* Step both gates until the followers sit at 1.3 V and 2.0 V
* Each step takes the follower gain as 0.9, so that any gain from 0.8 to 1
* shrinks the miss at least eightfold a round.
set gate_n = 2.35
set gate_p = 1.15
repeat 10
  alter vgn dc = $gate_n
  alter vgp dc = $gate_p
  op
  let next_n = $gate_n + (1.3 - v(refn)) / 0.9
  let next_p = $gate_p + (2.0 - v(refp)) / 0.9
  set gate_n = "$&next_n"
  set gate_p = "$&next_p"
end

* Read the last operating point
let gate_n = v(vgn)
let gate_p = v(vgp)
let refn = v(refn)
let fbn = v(fbn)
let refp = v(refp)
let fbp = v(fbp)
let i1_efn = @n.xefn.xm1.nsg13_hv_nmos[ids]
let i1_rfn = @n.xrfn.xm1.nsg13_hv_nmos[ids]
let i1_efp = @n.xefp.xm1.nsg13_hv_pmos[ids]
let i1_rfp = @n.xrfp.xm1.nsg13_hv_pmos[ids]
let ifix_efn = @n.xefn.xmb1.nsg13_hv_pmos[ids]
let ifix_rfn = @n.xrfn.xmb1.nsg13_hv_pmos[ids]
let ifix_efp = @n.xefp.xmb1.nsg13_hv_nmos[ids]
let ifix_rfp = @n.xrfp.xmb1.nsg13_hv_nmos[ids]
let icomp_rfp = @n.xrfp.xmb4.nsg13_hv_nmos[ids]
let out_fbn = i(vsensen)
let out_fbp = i(vsensep)
let idd_efn = -i(vefn)
let idd_rfn = -i(vrfn)
let idd_efp = -i(vefp)
let idd_rfp = -i(vrfp)
print gate_n gate_p refn fbn refp fbp
print i1_efn i1_rfn i1_efp i1_rfp
print ifix_efn ifix_rfn ifix_efp ifix_rfp icomp_rfp
print out_fbn out_fbp idd_efn idd_rfn idd_efp idd_rfp
.endc
.end
