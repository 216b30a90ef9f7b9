Laret NMOS cascode mirror operating point

* models and cell
.lib cornerMOShv.lib mos_tt
.temp 27
.include ../build/netlist/laret_mirror_n.spice

* bias
Vsupply vdd 0 3.3
Vref vdd iref 0
Iref iref iin 10u
Vcasc vcasc 0 1.2
Vout iout 0 1.65
xdut iin iout vcasc 0 laret_mirror_n

.control
set num_threads=1
op

* output cascode and output mirror devices
let gm4 = @n.xdut.x1.xm4.nsg13_hv_nmos[gm]
let gds4 = @n.xdut.x1.xm4.nsg13_hv_nmos[gds]
let gmb4 = @n.xdut.x1.xm4.nsg13_hv_nmos[gmb]
let id4 = @n.xdut.x1.xm4.nsg13_hv_nmos[ids]
let gm2 = @n.xdut.x1.xm2.nsg13_hv_nmos[gm]
let gds2 = @n.xdut.x1.xm2.nsg13_hv_nmos[gds]
let id2 = @n.xdut.x1.xm2.nsg13_hv_nmos[ids]

* terminal currents
let iref = i(vref)
let iout = -i(vout)
print gm4 gmb4 gds4 id4 gm2 gds2 id2 iref iout
.endc
.end
