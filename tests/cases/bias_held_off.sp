* Bias generator held off, spliced into the bias bench at the corner's own VDD
* The drive node is held at 0 V for the first microsecond and then let go.
* With the start-up circuit the generator must then turn on, and without it
* the generator must stay off to the end.
* The hold source is 1 V at the start of the transient and 0 V in the
* operating point after it, so that the operating point gives each output's
* own current at the corner with the switch open.
Shold xdut.drive 0 hold 0 swhold
Vhold hold 0 dc 0 pwl 0 1 1u 1 1.01u 0
.model swhold sw vt=0.5 ron=1k roff=1e15
.control
set num_threads=1
tran 10n 100u
meas tran hold_ref find v(xdut.ref) at=0.9u
meas tran end_efn1 find i(vefn1) at=100u
meas tran end_efn2 find i(vefn2) at=100u
meas tran end_efp1 find i(vefp1) at=100u
meas tran end_efp2 find i(vefp2) at=100u
meas tran end_ota1 find i(vota1) at=100u
meas tran end_ota2 find i(vota2) at=100u
* finds nothing, and logs an error, when the generator stays off
meas tran on_ref when v(xdut.ref)=0.5 rise=1
op
let op_efn1 = i(vefn1)
let op_efn2 = i(vefn2)
let op_efp1 = i(vefp1)
let op_efp2 = i(vefp2)
let op_ota1 = i(vota1)
let op_ota2 = i(vota2)
print op_efn1 op_efn2 op_efp1 op_efp2 op_ota1 op_ota2
.endc
