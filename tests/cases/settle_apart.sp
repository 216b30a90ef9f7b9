* Buffer settling measured apart from the bench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include @NETLIST@

.param period={1/60meg} gap=0.25n edge=50p start=1u warmup=64 measured=8
.param high={period / 2 - gap - edge}
.csparam period={period} gap={gap} edge={edge} high={high} start={start}
.csparam warmup={warmup} measured={measured}

* Buffer with its supply and inputs
xdut vdd 0 vrefin vcmin refp refn refbuf
Vdd vdd 0 3.3
Vrefin vrefin_source 0 0.7
Rrefin vrefin_source vrefin 100
Vcmin vcmin 0 1.65

* Two phases, phase 1 first at start
Vphase1 phase1 0 pulse(0 1 {start} {edge} {edge} {high} {period})
Vphase2 phase2 0 pulse(0 1 {start + period / 2} {edge} {edge} {high} {period})

* Sampling capacitors, precharged in phase 1 and put on the outputs in phase 2
* Each switch is a conductance that follows its phase voltage from 1 nS open
* to 50 mS (20 Ohm) closed, so it turns on over the 50 ps edge.
Vprecharge_p precharge_p 0 1.3
Vprecharge_n precharge_n 0 2.0
Bcharge_p precharge_p sample_p i = {v(precharge_p, sample_p) * (1n + (50m - 1n) * v(phase1))}
Bshare_p sample_p refp i = {v(sample_p, refp) * (1n + (50m - 1n) * v(phase2))}
Bcharge_n precharge_n sample_n i = {v(precharge_n, sample_n) * (1n + (50m - 1n) * v(phase1))}
Bshare_n sample_n refn i = {v(sample_n, refn) * (1n + (50m - 1n) * v(phase2))}
Csample_p sample_p 0 2p
Csample_n sample_n 0 2p

* Edges every 20 ps from 2 ns before the first measured phase 2
* The breakpoints hold the step to 20 ps in the measured phases, while the
* warm-up runs with steps of up to 1 ns. The pulse is 20 ps wide because
* ngspice takes a zero width as the stop time and then sets no edges.
Vgrid grid 0 pulse(0 1 {start + (warmup + 0.5) * period - 2n} 20p 20p 20p 60p)
Rgrid grid 0 1k

.control
set num_threads=1
* Gear steps and reltol 1e-4 hold the numerical error to a few uV.
option reltol=1e-4 method=gear

* Place the measured phases
let first_rise = start + period / 2 + edge / 2 + warmup * period
let last_rise = first_rise + (measured - 1) * period
let stop = last_rise + high + edge + 5n
let from = start - 60n

* Run from the operating point
tran 20p $&stop $&from 1n
let diff = v(refp) - v(refn)

* Take the unloaded value before the clock
let quiet_from = start - 50n
let quiet_to = start + edge / 2
meas tran v0 avg diff from=$&quiet_from to=$&quiet_to

* Take the worst error of each measured phase 2
let worst_end = 0
let worst_4n4 = 0
let worst_falling = 0
let worst_phase1 = 0
let phase = 0
repeat $&measured
  let rise = first_rise + phase * period
  let fall = rise + high + edge
  let window = fall - 0.5n
  let early = rise + 4.4n
  meas tran top max diff from=$&window to=$&fall
  meas tran bottom min diff from=$&window to=$&fall
  meas tran at_4n4 find diff at=$&early
  let end_error = max(top - v0, v0 - bottom)
  let worst_end = max(worst_end, end_error)
  let worst_4n4 = max(worst_4n4, abs(at_4n4 - v0))

  * Take the same errors on the wrong edges, to show what they would give
  let falling = fall + 4.4n
  let phase1_fall = rise - gap
  let phase1_window = phase1_fall - 0.5n
  meas tran after_fall find diff at=$&falling
  meas tran phase1_top max diff from=$&phase1_window to=$&phase1_fall
  meas tran phase1_bottom min diff from=$&phase1_window to=$&phase1_fall
  let worst_falling = max(worst_falling, abs(after_fall - v0))
  let worst_phase1 = max(worst_phase1, max(phase1_top - v0, v0 - phase1_bottom))
  let phase = phase + 1
end

* Take the mean supply current over whole periods
meas tran supply avg i(vdd) from=$&first_rise to=$&last_rise

* Print the figures
let apart_v0 = v0
let apart_error_uv = worst_end * 1e6
let apart_error_4n4_uv = worst_4n4 * 1e6
let apart_idd_ma = -supply * 1e3
let apart_falling_4n4_uv = worst_falling * 1e6
let apart_phase1_end_uv = worst_phase1 * 1e6
print apart_v0 apart_error_uv apart_error_4n4_uv apart_idd_ma
print apart_falling_4n4_uv apart_phase1_end_uv
.endc
.end
