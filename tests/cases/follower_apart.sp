* Follower errors measured apart from the bench
.lib cornerMOShv.lib mos_tt
.include @EFN@
.include @EFP@

.param cl=2p period={1/60meg} gap=0.25n edge=50p start=100n warmup=6 measured=4
.param high={period / 2 - gap - edge}
.csparam period={period} edge={edge} high={high} start={start}
.csparam warmup={warmup} measured={measured}

* Followers, each with its own supply and 10 uA reference
xefn vdd_n 0 gate_n ref_n refn refbuf_efn
xefp vdd_p 0 gate_p ref_p refp refbuf_efp
Vdd_n vdd_n 0 3.3
Vdd_p vdd_p 0 3.3
Iref_n ref_n 0 10u
Iref_p vdd_p ref_p 10u
Vgate_n gate_n 0 2.35
Vgate_p gate_p 0 1.15

* Two phases, phase 1 first at start
Vphase1 phase1 0 pulse(0 1 {start} {edge} {edge} {high} {period})
Vphase2 phase2 0 pulse(0 1 {start + period / 2} {edge} {edge} {high} {period})

* Load of each output, charged to the other reference in phase 1 and shared in phase 2
* Each switch conductance follows its phase from 1 nS to 50 mS (20 Ohm), so
* it closes over the 50 ps edge rather than at one instant.
Vcharge_n charge_n 0 2.0
Vcharge_p charge_p 0 1.3
Bcharge_n charge_n load_n i = {v(charge_n, load_n) * (1n + (50m - 1n) * v(phase1))}
Bshare_n load_n refn i = {v(load_n, refn) * (1n + (50m - 1n) * v(phase2))}
Bcharge_p charge_p load_p i = {v(charge_p, load_p) * (1n + (50m - 1n) * v(phase1))}
Bshare_p load_p refp i = {v(load_p, refp) * (1n + (50m - 1n) * v(phase2))}
Cload_n load_n 0 {cl}
Cload_p load_p 0 {cl}

.control
set num_threads=1
* Gear steps and reltol 1e-4 hold the numerical error to a few uV.
option reltol=1e-4 method=gear

* Place the measured phases 2 by their mid-edge
* Define these before the first op, so that they sit in the constant plot that
* every later run can see.
let first_rise = start + period / 2 + edge / 2 + warmup * period
let last_rise = first_rise + (measured - 1) * period
let stop = last_rise + high + edge + 1n

* Step both gates until the unloaded outputs sit at 1.3 V and 2.0 V
set gate_n = 2.35
set gate_p = 1.15
repeat 8
  alter vgate_n dc = $gate_n
  alter vgate_p dc = $gate_p
  op
  let next_n = $gate_n + (1.3 - v(refn)) / 0.9
  let next_p = $gate_p + (2.0 - v(refp)) / 0.9
  set gate_n = "$&next_n"
  set gate_p = "$&next_p"
end
alter vgate_n dc = $gate_n
alter vgate_p dc = $gate_p

* Run the load from the operating point
tran 20p $&stop 0 20p
* Measure each output from its target, because meas keeps only seven digits.
let offset_n = v(refn) - 1.3
let offset_p = v(refp) - 2.0

* Take the unloaded value over the 50 ns before the clock
let quiet_from = start - 50n
let quiet_to = start + edge / 2
meas tran v0_n avg offset_n from=$&quiet_from to=$&quiet_to
meas tran v0_p avg offset_p from=$&quiet_from to=$&quiet_to

* Take the worst errors of the measured phases 2
let end_n = 0
let end_p = 0
let early_n = 0
let early_p = 0
let phase = 0
repeat $&measured
  let rise = first_rise + phase * period
  let fall = rise + high + edge
  let window = fall - 0.5n
  let early = rise + 4.4n
  meas tran top_n max offset_n from=$&window to=$&fall
  meas tran bottom_n min offset_n from=$&window to=$&fall
  meas tran top_p max offset_p from=$&window to=$&fall
  meas tran bottom_p min offset_p from=$&window to=$&fall
  meas tran at_n find offset_n at=$&early
  meas tran at_p find offset_p at=$&early
  let end_n = max(end_n, max(top_n - v0_n, v0_n - bottom_n))
  let end_p = max(end_p, max(top_p - v0_p, v0_p - bottom_p))
  let early_n = max(early_n, abs(at_n - v0_n))
  let early_p = max(early_p, abs(at_p - v0_p))
  let phase = phase + 1
end

* Print the figures
let apart_v0_n = 1.3 + v0_n
let apart_v0_p = 2.0 + v0_p
let apart_err_n_uv = end_n * 1e6
let apart_err_p_uv = end_p * 1e6
let apart_err4n4_n_uv = early_n * 1e6
let apart_err4n4_p_uv = early_p * 1e6
print apart_v0_n apart_v0_p
print apart_err_n_uv apart_err_p_uv apart_err4n4_n_uv apart_err4n4_p_uv
.endc
.end
