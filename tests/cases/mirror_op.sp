Laret cascode mirrors at one operating point
* Run from build/tests/mirror_hand with the PDK's .spiceinit beside it.
.lib cornerMOShv.lib mos_tt
.temp 27
.include ../../netlist/laret_mirror_n.spice
.include ../../netlist/laret_mirror_p.spice

* supply and bias as in the mirror bench at tt
Vsupply vdd 0 3.3
Irefn vdd iinn 10u
Vcascn vcascn 0 1.3
Voutn ioutn 0 1.65
xn iinn ioutn vcascn 0 laret_mirror_n
Irefp iinp 0 10u
Vcascp vcascp 0 2.0
Voutp ioutp 0 1.65
xp iinp ioutp vcascp vdd laret_mirror_p

.control
set num_threads=1
op

* n mirror: output cascode M4, output mirror M2, reference M1
let gm4_n = @n.xn.x1.xm4.nsg13_hv_nmos[gm]
let gmb4_n = @n.xn.x1.xm4.nsg13_hv_nmos[gmb]
let gds4_n = @n.xn.x1.xm4.nsg13_hv_nmos[gds]
let gds2_n = @n.xn.x1.xm2.nsg13_hv_nmos[gds]
let id2_n = @n.xn.x1.xm2.nsg13_hv_nmos[ids]
let id1_n = @n.xn.x1.xm1.nsg13_hv_nmos[ids]
let vds1_n = v(xn.x1.a)
let vds2_n = v(xn.x1.b)

* p mirror, drain-source voltages taken from VDD
let gm4_p = @n.xp.x1.xm4.nsg13_hv_pmos[gm]
let gmb4_p = @n.xp.x1.xm4.nsg13_hv_pmos[gmb]
let gds4_p = @n.xp.x1.xm4.nsg13_hv_pmos[gds]
let gds2_p = @n.xp.x1.xm2.nsg13_hv_pmos[gds]
let id2_p = @n.xp.x1.xm2.nsg13_hv_pmos[ids]
let id1_p = @n.xp.x1.xm1.nsg13_hv_pmos[ids]
let vds1_p = v(vdd) - v(xp.x1.a)
let vds2_p = v(vdd) - v(xp.x1.b)

print gm4_n gmb4_n gds4_n gds2_n id2_n id1_n vds1_n vds2_n
print gm4_p gmb4_p gds4_p gds2_p id2_p id1_p vds1_p vds2_p
.endc
.end
