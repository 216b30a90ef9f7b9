* Bias generator held off, spliced into the bias bench at the corner's own VDD
* The drive node is held at 0 V for the first microsecond and then let go.
* With the start-up circuit the generator must then turn on, and without it
* the generator must stay off to the end.
Shold xdut.drive 0 hold 0 swhold
Vhold hold 0 pwl 0 1 1u 1 1.01u 0
.model swhold sw vt=0.5 ron=1k roff=1e15
.control
set num_threads=1
tran 10n 100u
meas tran end_efn1 find i(vefn1) at=100u
meas tran end_efn2 find i(vefn2) at=100u
meas tran end_efp1 find i(vefp1) at=100u
meas tran end_efp2 find i(vefp2) at=100u
meas tran end_ota1 find i(vota1) at=100u
meas tran end_ota2 find i(vota2) at=100u
.endc
