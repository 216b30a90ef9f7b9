* Loop sign of OTA1, OTA2 and the enhanced followers
.lib cornerMOShv.lib mos_@PROCESS@
.temp @TEMP@
.include @NETLISTS@/refbuf_ota1.spice
.include @NETLISTS@/refbuf_ota2.spice
.include @NETLISTS@/refbuf_efn.spice
.include @NETLISTS@/refbuf_efp.spice

* Ramp the supply from 0 V so that the loops start from rest
Vdd vdd 0 pwl(0 0 1u @VDD@)
Vref vrefin 0 0.7
Vcm vcmin 0 1.65
Ibn ibn 0 10u
Ibp vdd ibp 10u
Ib1 ib1 0 10u
Ib2 vdd ib2 10u

* Amplifiers
xota1 vdd 0 @OTA1_INPUTS@ gn gp cmfb ib1 refbuf_ota1
xota2 vdd 0 @OTA2_INPUTS@ cmfb ib2 refbuf_ota2

* Gate filters and followers, which also stand in for the replicas
Rfn gn vgn 10k
Cfn vgn 0 50p
Rfp gp vgp 10k
Cfp vgp 0 50p
xn vdd 0 vgn ibn fbn refbuf_efn
xp vdd 0 vgp ibp fbp refbuf_efp
Cln fbn 0 2p
Clp fbp 0 2p

* Differential network and common-mode sense
R1 vrefin inp 100k
R2 fbn inp 100k
R3 fbp inm 100k
R4 inm 0 100k
R5 fbp vcms 200k
R6 fbn vcms 200k

.control
set num_threads=1
tran 10n 60u
let diff = v(fbp) - v(fbn)
let mid = (v(fbp) + v(fbn)) / 2
meas tran diff_end find diff at=60u
meas tran mid_end find mid at=60u
meas tran diff_before find diff at=55u
meas tran mid_before find mid at=55u
meas tran gn_end find v(gn) at=60u
meas tran gp_end find v(gp) at=60u
meas tran cmfb_end find v(cmfb) at=60u
.endc
.end
