Laret PMOS test pair at one operating point
* Run from build/tests/pair_hand with the PDK's .spiceinit beside it.
.lib cornerMOShv.lib mos_tt
.temp 27
.include ../../netlist/laret_pair_p.spice

* tail, inputs and loads as in the pair bench at tt, well on the tail
Vsupply vdd 0 3.3
Itail vdd s 60u
Vga ga 0 1.0
Vgb gb 0 1.0
Ra da 0 16.7k
Rb db 0 16.7k
xp ga gb da db s s laret_pair_p

.control
set num_threads=1
op

* both sides of the pair
let gm_a = @n.xp.x1.xma.nsg13_hv_pmos[gm]
let id_a = @n.xp.x1.xma.nsg13_hv_pmos[ids]
let gm_b = @n.xp.x1.xmb.nsg13_hv_pmos[gm]
let id_b = @n.xp.x1.xmb.nsg13_hv_pmos[ids]
let v_tail = v(s)
let v_drain = v(da)
print gm_a id_a gm_b id_b v_tail v_drain
.endc
.end
