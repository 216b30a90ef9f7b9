Design review
=============

The plan of the reference buffer was reviewed before any design work, by
reviewers who had no part in it. They worked concrete cases through the plan by
hand calculation and single-device probes of the PDK models, and reported only
faults they could show. The plan was then fixed, and no limit of the
specification was eased. Every finding keeps its failing case, severity, fix
and covering test. Findings DR-13 to DR-17 come from a second reading of the
plan and a check of its revision, and the plan holds their fixes. DR-18 to
DR-20 come from a third review, which probed the top level with the parts as
built. The
status column says which covering run has been made.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 16 6

   * - Finding
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
     - Status
   * - DR-1: the dynamic-bias chain is too slow and the enhanced follower
       rings.
     - With n = 24 and k = 1/8, M7 carries 8.3 uA into a gate 24 times
       larger, so the chain pole wX falls near fT(M2) / 25 (124 MHz to
       400 MHz) while the output pole gm1 / CL of REFP is 119 MHz at tt. The
       local loop is damped near 0.5, and a probe with the real P2 left
       0.8 mV to 9 mV on REFP at the end of phase 2 (tt).
     - High
     - n = 8 and k = 3/8 (n k = 3), L = 0.45 um for every chain device, wX
       of at least 2 gm1 (1 + n k) / CL at 2 pF and 4 pF, a floor current in
       M7, and I1 of 250 uA to 300 uA on REFP. The current budget was
       recomputed. R2-2 shows that these start values still miss the wX
       rule.
     - Enhanced-follower bench alone at tt and ss_3v0_cold with 2 pF and
       4 pF, with n = 24 kept as a case. Then the settle bench at six
       corners after extraction.
     - Run: the n = 24, k = 1/8 case rings (21.2 % overshoot, 614 uV at
       the end of phase 2 at tt, 2 pF), and the chosen sizes settle to
       within 11 uV with at most 2.6 % overshoot at tt, ss_3v0_cold and
       ss_3v0_hot (doc/followers.rst). The settle bench is not built yet.
   * - DR-2: halving n k need not fail the settling row.
     - Halving k raises the quiescent current to 320 uA and keeps the peak
       pull-down at n IFIX, so the follower settles faster. Halving n in a
       ringing design damps the loop and can also help (911 uV to 824 uV in
       one probe).
     - High
     - The planted fault halves n (the M2 to M7 ratio, IFIX unchanged) in
       both output followers, in schematic and layout together. Halved k is
       kept as a listed case. The design is not weakened to catch the fault.
     - Schematic sweep of nominal, n / 2 and k / 2 at six corners, recording
       which corner catches each, then the fault entry in sign-off. A halved
       n that no corner catches is a listed miss. The follower bench alone
       was swept by ``benches/study.sh ratio`` at commit 1d43239
       (doc/followers.rst, Halved ratios). Halved n raises the error at the
       end of phase 2 most at ss_3v0_hot, to 384.1 uV on REFN and 235.0 uV
       on REFP, and halved k lowers it at every corner. That bench does not
       judge the settling row, so the fault entry waits for the settle
       bench.
     - sweep run, fault entry waits for the settle bench
   * - DR-3: the common-mode loop oscillates with a high-gain OTA2.
     - A single-stage OTA2 at 40 uA has a gain near 100 and a pole near
       2.5 MHz in series with CF. The loop crosses near 15 MHz with about
       10 degrees of margin, and below zero once the R5 and R6 sense pole
       is added. The
       follower gains differ (0.88 and 0.99), so about 12 % of the ring
       reaches REFP - REFN. A PMOS-input OTA2 also lacks tail headroom at
       ss, -40 C, 3.0 V and at start-up (sensed common mode near 2.45 V).
     - High
     - OTA2 has an NMOS input pair and drives a diode-connected device that
       sets the CMFB sinks of OTA1 (gain about 3), so CF is the only
       integrator.
     - Loop bench (pm_cm_deg) at six corners, ff_3v6_cold first. A 10 mV
       step on VCMIN, and an unloaded power-up transient searched for a ring
       between 10 MHz and 30 MHz. The structural fix is built:
       ``refbuf_ota2`` feeds a diode on CMFB through a 1:4 PMOS mirror with a
       fixed 10 uA sink, with a gain of 3.13 to 3.20 and its first pole at
       39.8 MHz or above on the extracted netlist at six corners
       (``signoff run`` at commit eda82d1, doc/amplifiers.rst). The test
       group ``group_loop`` (commit 7311b11) shows both loop signs at tt and
       ss_3v0_cold with the amplifiers, the followers, RF, CF and the
       divider, and that a swapped sign latches.
     - Run on the schematic: the loop bench's 10 mV step on VCMIN leaves
       87 uV to 159 uV of REFP - REFN in the 10 MHz to 30 MHz band and at
       most 0.52 % overshoot of the mid value at the six corners, so no
       corner rings, and the common-mode margin is 82.64 to 84.43 degrees
       (doc/refbuf.rst, Loop stability).
   * - DR-4: V0 can be taken before the loops have settled.
     - At ss, -40 C, OTA1 slews 55 pF with about 30 uA for about 4.3 us,
       and the loop then settles with a time constant near 0.35 us. With the
       clock at 6 us the output is still about 7 mV away and drifts about
       2 mV over the 8 CI windows, which reads as about 2,000 uV of settling
       error.
     - Medium
     - The clock starts at 10 us. The deck measures the unloaded drift over
       the 0.5 us before the clock and stops with an error above 30 uV.
     - Settle bench at ss_3v0_cold with the clock at 4, 6, 8, 10 and 15 us.
       Tests of the drift guard just below and just above 30 uV.
     - Guard built: the figures script fails a run whose V0 drifts by more
       than 30 uV. The CI form starts from the operating point with the
       clock at 1 us, and at tt it gave the figures of the power-up form
       with the clock at 10 us within 1.2 % (doc/refbuf.rst). The clock
       study is not run yet.
   * - DR-5: kickback moves the loaded steady state, and 8 windows see less
       than half of the move.
     - Every phase 2 kicks the CF nodes through the follower gates (VGP dips
       1.45 mV, VGN rises 0.38 mV). The loop integrates the average, and
       REFP - REFN at the end of phase 2 creeps about 130 uV above V0 at tt
       with a time constant near 0.3 us.
     - Medium
     - 64 clock periods of warm-up before the 8 measured windows in CI, and
       256 before 64 windows in the full form. The two forms must agree
       within 10 %. A larger CF halves the shift.
     - Settle bench at tt with 8, 64 and 128 measured phases. The full
       characterisation compares the CI and full forms.
     - Run on the schematic: with 64 warm-up periods and 8 measured phases
       the error at the end of phase 2 is 158.9 uV to 197.8 uV at the six
       corners, and at tt it falls from 253.8 uV to 171.7 uV and 129.8 uV
       as CF grows from 24 to 36 and 48 units (doc/refbuf.rst). The window
       study and the full form are not run yet.
   * - DR-6: the compare bench cannot time a follower that never settles.
     - A simple follower of the same quiescent current leaves about 12 mV in
       REFP - REFN at the end of phase 2. A settling time confined to phase
       2 fails and voids the run, and one not confined measures the unloaded
       recovery after S2 opens.
     - Medium
     - The compare bench prints the differential error of each follower at
       4.4 ns into phase 2 and at its end. The figure enhanced_faster is 1
       when the enhanced follower is better at both times on both sides.
       The settle bench lists settle_ns in may_fail.
     - Compare bench at tt on the schematic, with every figure printed and
       no failed measure. ``signoff run signoff/refbuf.toml`` at commit
       7045019 ran it on the four extracted followers at all six corners,
       with every figure printed and no failed measure (doc/followers.rst,
       Compare bench). With MC on its sink gate, the simple pair of equal
       current and area leaves 218 uV to 237 uV, and the enhanced pair
       2.6 uV to 7.4 uV.
     - run
   * - DR-7: a weak guard-ring check passes a layout with one ring missing.
     - A check for any closed ptap ring and any closed ntap ring passes a
       copy of the block (about a dozen rings) with only the ring around M2
       and M7 of the REFN follower removed. With a wrong layer number it
       finds no device group and passes.
     - Medium
     - The check lists every MOS group and requires a closed ring of the
       right type around each. It fails on no group, no ring layer, no input
       file or no KLayout. The planted fault removes exactly one named ring.
     - Tests of the check (each ring removed in turn, a wrong layer map, an
       empty cell, a missing tool) and the fault entry, whose expected
       message names the ring.
     - Run on the primitives (doc/primitives.rst): in the test group at
       commit bb42e26 a cell with an NMOS and a PMOS group passes and
       fails with either ring removed, naming that group. A 1 nm opening,
       a side without contacts and a ring of the wrong type fail, and so
       does a nested block with one of two inner rings removed. An empty
       cell, a missing or garbled file, a wrong top cell, wrong layer
       numbers and a Python without klayout fail with their messages, and
       every built MOS cell passes. An outer ring around one group alone
       counts as its own ring, which is kept as a case. The fault that
       deletes the ring of laret_mirror_n is caught in signoff run at
       commit bb42e26, with a message that names the group, since the
       removed ring has no label left. The buffer's fault waits for its
       layout.
   * - DR-8: the 100 uV noise row cannot close as planned.
     - The chain's noise currents reach the output multiplied by n (576 in
       power at n = 24). A probe with CL connected gave 294 uV differential
       at n = 24 and about 220 uV with a faster chain. The divider alone
       adds about 75 uV at 100 kOhm a resistor.
     - Medium (stretch row)
     - The smaller n of DR-1 and degeneration in the chain mirrors. The noise
       bench holds CL connected and prints the share of every source. The
       row is not eased, and if it stays unmet it is listed with this
       analysis.
     - Noise bench at tt with the contribution of each source, checked
       against a hand calculation of the divider noise.
     - not yet run
   * - DR-9: replica mismatch uses up the 7 mV accuracy row.
     - With the PDK coefficients (7 mV um for sg13_hv_nmos, 4.5 mV um for
       sg13_hv_pmos) and 1:4 replicas, N1 against N2 gives 3.0 mV (1 sigma)
       and both sides 3.3 mV. The largest of 30 samples is then 7.0 mV to
       7.6 mV before the offset of OTA1, the chain ratio errors and the
       divider mismatch are added.
     - Medium (stretch row)
     - Replicas of 1:2 at the same L, the divider load compensated in the
       replica current within 2 %, and a written budget from the PDK
       coefficients.
     - DC bench with 30 samples at tt, compared with the hand calculation
       of sigma.
     - Run for the OTA1 input pair alone (laret_pair_p, w 20 um, l 0.5 um,
       4 fingers a side): 1.063 mV RMS over 30 samples against 1.055 mV by
       hand (doc/primitives.rst). Counted twice, OTA1 adds about 2.1 mV
       (1 sigma) to the 3.3 mV of the replicas, which gives about 3.9 mV
       and a largest of 30 samples near 8.6 mV against the 7 mV row. Run on
       the schematic: the dc bench's 30 samples at tt have an RMS of
       15.83 mV and a worst of 33.57 mV, and a budget from the built sizes
       gives 14.21 mV, most of it from IFIX, the k mirrors and OTA1
       (doc/refbuf.rst, Accuracy). The stretch row is missed.
   * - DR-10: the second pole of the differential loop was misplaced.
     - The pole sits at the OTA1 inputs, where the divider meets about
       0.5 pF, and not at the replica outputs, which are low-impedance
       nodes. With the first divider it fell at 1.6 MHz, which leaves 71
       degrees against the 80 degree row. RF adds a further pole because
       OTA1 has a current output.
     - Low (stretch row)
     - 100 kOhm a divider resistor (pole near 6 MHz), RF at most 10 kOhm,
       and a capacitor across each divider resistor where the margin is
       still short.
     - Loop bench (pm_dm_deg) at six corners.
     - Run on the schematic: 87.96 to 89.09 degrees at 0.41 MHz to
       0.81 MHz, with the crossing at tt within 1.3 % of gm1 a / (4 pi CF)
       (doc/refbuf.rst, Loop stability).
   * - DR-11: the filter capacitors take 80 % of the area row.
     - Two 50 pF cap_cmim arrays at 1.5 fF/um2 need 66,700 um2, about
       69,600 um2 with spacing, against 83,200 um2.
     - Low (stretch row)
     - MOS gate capacitance may share CF. The size of CF is weighed against
       DR-5, where a larger CF halves the kickback shift.
     - refbuf.area_um2 from the LVS check, compared with this calculation.
     - Not yet run for the buffer. The test array laret_cmim takes
       49,098 um2 (laret_cmim.area_um2 from ``signoff run
       signoff/laret.toml`` at commit 0a2a783) for 36 units of 30 um by
       30 um, or 32,400 um2 of plate, so the array pitch adds about 52 % to
       the plate area. At that pitch two 50 pF arrays need about
       101,000 um2 without dummies, above the 83,200 um2 row.
   * - DR-12: CI can run out of time.
     - Without a maximum step, ngspice steps at the print step, and 10 ps
       through 10 us of power-up takes 20 to 30 minutes a run. With about
       300 extracted devices a CI settle run takes near 1.6 minutes and the
       whole CI near 45 to 56 minutes on 2 cores, against 60 minutes.
     - Low
     - Every deck sets its maximum step. The run time of every bench is
       measured and recorded in its first issue, and a bench whose CI form
       takes over 3 minutes is shortened before it is added.
     - Bench times in the CI log, and one CI run limited to 2 cores before a
       release.
     - Run: the CI form of the settle bench takes about 1.3 min at tt on the
       schematic, against 15 min for the power-up form at a 20 ps step, and
       the 18 settle runs of ``signoff run`` take about 30 min of processor
       time. The 2-core CI run is not made yet.
   * - DR-13: VREFIN is loaded by the divider.
     - R1 and R2 (100 kOhm each) run from VREFIN at 0.7 V to FBN at 1.3 V, so
       about 3 uA (2.7 uA to 3.3 uA over the rppd corners) leaves the pin
       into its driver. A driver whose output is a mirror current into
       50 kOhm rises to about 0.81 V, and the loop copies that into
       REFP - REFN. A 10 kOhm driver adds about 28 mV and a 1 kOhm driver
       about 3 mV. Benches with an ideal source on VREFIN hide the error.
     - Medium
     - The pin table, the datasheet and the Verilog-A model state the
       current that leaves VREFIN and a largest driver resistance of
       100 Ohm (0.3 mV). The bandgap of the next release must sink 3.3 uA
       at its output. A passive network cannot make the pin
       high-impedance, so the alternative is an input buffer.
     - DC bench with VREFIN driven through 100 Ohm, and a kept case at
       10 kOhm that checks the size and sign of the error.
     - Run on the schematic: VREFIN sources 2.70 uA to 3.39 uA over the six
       corners, and through 10 kOhm REFP - REFN rises by 28.06 mV at tt
       against 27.82 mV by hand (doc/refbuf.rst, Accuracy).
   * - DR-14: the damping rule and the current budget contradicted each
       other.
     - With n = 8, k = 3/8 and gm1 = 2.29 mS the rule asks for wX of at
       least 1.46 GHz at 2 pF, while the M7 node gives 0.35 GHz to 1 GHz,
       so the damping ratio is about 0.57. Lowering n to 4 at the same
       n k doubles IFIX and k I1, and with a constant-gm bias (1.81 times
       its typical current at ss_3v6_hot) the buffer reaches about 4.0 mA
       against the 3.3 mA limit.
     - High
     - The followers are sized in the plan's order (gm1, then n k from the
       slew, then n and the density of M2 and M7 from the rule at ss,
       125 C, then the currents against the budget), from REFN n = 4,
       k = 1/2 and REFP n = 2, k = 1/2, and the bias becomes a VGS / R
       reference near its zero-temperature-coefficient point.
     - Follower bench at tt, ss_3v0_cold and ss_3v0_hot with the chain
       poles worked out by hand, the n = 8, k = 3/8 sizing kept as a case,
       and the bias bench at six corners.
     - Run on the followers: REFN n = 5, k = 1/2 and REFP n = 3, k = 0.55
       hold the overshoot limits, and the n = 8, k = 3/8 case rings (20.1 %).
       The rule misses at 2 pF on REFP (0.48 GHz against 0.76 GHz at
       ss_3v0_hot). The bias bench on the extracted refbuf_bias holds every
       output within 0.92 to 1.21 times its tt current at the six corners,
       and the budget written from the built cells reaches about 2.65 mA at
       ss_3v6_hot (doc/bias.rst).
   * - DR-15: the other chain nodes break the damping rule.
     - The rule looked only at the M7 node. On REFN the M3 node carries the
       40 um M3 and the follower's drain, so its pole is 1.46 GHz, and the
       drains of M6 and the IFIX source bring the M7 node down to
       1.36 GHz. The equivalent pole is 0.59 GHz against 1.09 GHz, which
       gave a 10 % undershoot at 2 pF and 34 % with CL disconnected in a
       probe at tt.
     - Medium
     - wX is the equivalent pole of the whole chain with every drain
       counted. The follower bench measures the overshoot after a 10 mV
       step (at most 5 % at 2 pF and 4 pF, at most 20 % with CL
       disconnected) at tt and ss, 125 C. The M3 node pole of REFN is
       moved first.
     - Follower bench step and AC runs at tt and ss_3v0_hot, and the hand
       calculation of the three node poles.
     - Run: the three node poles by hand agree with an AC run within 20 %
       of phase (tests group chain). REFN's M3 node was moved from 1.5 GHz
       to 2.7 GHz at tt by a narrower follower and denser M3 and M4 rather
       than a cascode.
   * - DR-16: the floor current cannot keep M2 conducting.
     - The floor current enters the node that M6 drains. Once k I1 exceeds
       IFIX plus the floor (REFN pulled about 46 mV below 1.3 V), M6 takes
       all of it, M7 and M2 turn off, and the chain restarts from zero. A
       probe that pulled REFN down 100 mV overshot 17 % on recovery.
     - Low
     - The claim is dropped from the plan. Where the restart matters, M6's
       current is limited below IFIX or a small fixed sink sits beside M2.
     - Follower bench recovery after a 100 mV step against the weak
       direction.
     - Run: with CL held on the output the recovery overshoots 3.3 % (REFN)
       and 9.4 % (REFP) at most. With CL disconnected it overshoots past the
       100 mV pull, and no sink or limit is drawn because the load never
       pulls that way (doc/followers.rst).
   * - DR-17: the accuracy budget left out the chain's n-ratio mismatch.
     - From the device areas, N1 against N2 gives 2.33 mV (1 sigma), P1
       against P2 1.06 mV, the REFN n ratio 1.97 mV and the REFP n ratio
       0.96 mV, so 3.37 mV before OTA1, k, IFIX and the divider. The
       largest of 30 samples is then near 7.4 mV against the 7 mV stretch
       row.
     - Low
     - The budget is written from the areas. The damping rule guards the
       binding settling row and takes precedence over more area in M2 and
       M7. If the accuracy row stays unmet, it is listed with this
       analysis.
     - DC bench with 30 samples at tt, compared with the sigma hand
       calculation.
     - Run on the schematic: the n ratios give 2.50 mV of a 14.21 mV
       budget, and the samples' RMS is 1.115 times that budget. The
       accuracy row is missed (doc/refbuf.rst, Accuracy).
   * - DR-18: the halved-n fault does not fail the settling row.
     - A probe of the top level with the extracted amplifiers and followers,
       half-scale replicas of its own and ideal RF, CF and divider left
       205.9 uV at tt and 103.4 uV to 210.9 uV at the other corners with n
       halved in both output followers, all inside 341.8 uV. The error at
       4.4 ns at tt grew from about 53 uV to 23.9 mV.
     - High
     - The fault keeps its entry against the settling row, and a second
       entry holds the error at 4.4 ns at tt within the paper's 325 uV. The
       design is not weakened to catch the fault.
     - The settle bench at six corners with and without the patch, and both
       fault entries in ``signoff run``.
     - Run on the schematic: the settling row catches the fault at
       ss_3v0_hot (498 uV, the other corners 231.1 uV to 274.5 uV), and the
       row settling_error_4n4 catches it at tt (26,100 uV against
       84.73 uV without the fault) (doc/refbuf.rst).
   * - DR-19: the common-mode loop's margin rests on the sense node.
     - OTA2's gain of about 3.2 into OTA1's CMFB sinks puts the common-mode
       crossing at 2.5 MHz to 4.3 MHz. The 100 kOhm sense node between R5
       and R6 then sets the margin, which falls to 60.6 degrees with 0.1 pF
       and 52.4 degrees with 0.2 pF of stray capacitance at ff_3v6_cold.
     - Low
     - 0.5 pF across each of R5 and R6 (82.1 degrees with 0.1 pF of stray
       capacitance in the probe).
     - The loop bench's pm_cm_deg at six corners, ff_3v6_cold first.
     - C5 and C6 (cap_cmim, 18.2 um by 18.2 um, 0.50 pF each) are in the top
       schematic. Run on the schematic: pm_cm_deg is 82.64 degrees at
       ff_3v6_cold, 80.20 and 77.96 degrees with 0.1 pF and 0.2 pF of stray
       capacitance on VCMS, and 77.83, 70.68 and 64.54 degrees without C5
       and C6 (doc/refbuf.rst, Loop stability).
   * - DR-20: supply rejection at 1 MHz is 29.5 dB against 40 dB.
     - REFP moves 20.1 mV and REFN 13.9 mV per volt of VDD at 1 MHz, nearly
       opposite in phase, mostly through the output conductance of M1 in
       refbuf_efn, whose drain follows the supply.
     - Medium
     - None small. A cascode on M1's drain gave 40.8 dB in one probe but
       takes about 0.2 V of headroom at ss_3v0_hot, so the follower bench
       judges it first. Otherwise the stretch row is listed with this
       analysis.
     - The ac bench's psrr_1mhz_db at tt, with the share of each follower.
     - not built yet

Review of the tests
-------------------

A read of ``tests/`` found checks that were weaker than they claimed. Each
finding below has a mutation that the tests let through, and the test that
now refuses it. The mutations were applied to scratch copies of the tree and
run with ``tclsh tests/run.tcl GROUP``, and none of them is a switch in the
product.

.. list-table::
   :header-rows: 1
   :widths: 14 32 30 24

   * - Finding
     - Failing case
     - Test that now covers it
     - Mutation shown failing
   * - TR-1: the pair's sigma came from a copied file.
     - The 30 offsets of the sigma check were read from
       ``tests/cases/pair_mismatch_samples.txt``, so a sampled run without
       mismatch still passed.
     - ``group_pair`` runs the 30 samples itself (the kit's mismatch corner,
       one fixed seed each) and compares their RMS, 1.401 mV, with the hand
       value of 1.186 mV within the chi-square spread of 30 samples. The file
       serves only the garbled and short-input cases.
     - Mismatch off: 30 equal crossings and a sigma of 0.000 times the hand
       value, two failures.
   * - TR-2: the follower errors had no outside check.
     - The compare bench shares the follower bench's circuit, load, clock and
       window code, so a V0 window moved after the clock in both scripts
       passed every case.
     - ``tests/cases/follower_apart.sp``, a deck with its own switches, clock
       and ngspice ``meas``, agrees with err_n_uv, err_p_uv and both errors
       at 4.4 ns within 20 % at tt. settle_ns is held to a slew and
       time-constant estimate from abs(Z(1 MHz)) within 25 %.
     - CL halved in the apart deck: four failures.
   * - TR-3: the synthetic follower cases had V0 at the target.
     - The quiet outputs sat exactly at the servo target, so replacing V0 by
       1.3 V or 2.0 V passed all 43 cases.
     - V0 lies 40 uV below (REFN) and 30 uV above (REFP) the target, with a
       2 mV step just after the clock edge.
     - V0 window after the clock: 15 failures. V0 replaced by the target:
       19 failures.
   * - TR-4: the mirror's first hand ratio restated the bench.
     - The check recomputed the bench's own ratio from the same two
       currents.
     - Dropped. The hand value from (Vds2 - Vds1) gds2 / Id2 stays.
     - none needed
   * - TR-5: gain, crossing and pole figures had no hand check.
     - ota1.gain_db, ota1.ugf_mhz and ota2.f3db_mhz gate goals with no
       outside comparison, and the follower overshoot had none either.
     - ``group_ota1`` holds gain_db within 1 dB of the Norton model of both
       outputs (72.31 dB against 72.48 dB) and ugf_mhz within 5 % of
       gm / (2 pi C) (1.267 MHz against 1.268 MHz). ``group_ota2`` holds
       f3db_mhz within 10 % of a two-node model (61.03 MHz against
       62.3 MHz). ``group_follower`` holds the overshoot of the kept n = 24
       case within 25 % of the damping that its abs(Z) peak implies (21.21 %
       against 19.86 %).
     - Single-ended OTA1 gain (``tests/cases/ota1_single_ended.patch``):
       64.9 dB against 72.48 dB, refused in every run.
   * - TR-6: an op could stop short of the true point.
     - One compliance deck read 9.985 uA against 9.634 uA from a DC sweep
       until reltol was 1e-5.
     - Every op that feeds a figure (the bias, ota1, ota2, string, cmim,
       pair and mirror decks) is held within 0.01 % of a run at reltol 1e-6
       or 1e-7, and the OTA ops also against their own sweeps. None stopped
       short, so no bench changed.
     - reltol 0.2 in a copy of the ota1 bench: 16 failures. reltol 1e-2 in
       a copy of ``pair_op.sp``: one failure.
   * - TR-7: idle pulse sources slowed the follower bench.
     - Vpull and the phase sources kept 2 ns pulses in runs that did not use
       them, with breakpoints a fraction of a picosecond before clock edges.
     - The idle sources are held at dc. Every figure moved by 0.5 % or less,
       and an extracted run at tt fell from 113 s to 95 s. The rest is the
       20 ps step on the extracted netlist.
     - none needed
