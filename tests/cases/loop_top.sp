* Loop signs of the whole buffer on its schematic
.lib cornerMOShv.lib mos_@PROCESS@
.lib cornerRES.lib res_@RES@
.lib cornerCAP.lib cap_@RES@
.temp @TEMP@
.include @NETLIST@

* Ramp the supply from 0 V so that the loops start from rest
Vdd vdd 0 pwl(0 0 2u @VDD@)
Vref vrefin 0 0.7
Vcm vcmin 0 1.65
xdut vdd 0 vrefin vcmin refp refn refbuf
Clp refp 0 2p
Cln refn 0 2p

.control
set num_threads=1
tran 10n 20u
let diff = v(refp) - v(refn)
let mid = (v(refp) + v(refn)) / 2
meas tran diff_end find diff at=20u
meas tran mid_end find mid at=20u
meas tran diff_before find diff at=15u
meas tran mid_before find mid at=15u
meas tran gn_end find v(xdut.gn) at=20u
meas tran gp_end find v(xdut.gp) at=20u
meas tran cmfb_end find v(xdut.cmfb) at=20u
.endc
.end
