Reference buffer
================

The reference buffer turns a 0.7 V differential input (``VREFIN``) and a 1.65 V common-mode input (``VCMIN``) into ``REFP`` = 2.0 V and ``REFN`` = 1.3 V for a 12-bit 60 MS/s pipelined ADC. It follows the paper "A reference buffer used in high-speed high-precision pipelined ADC" (section 2.1): a folded-cascode main amplifier, replica source followers, enhanced output followers (section 2.2), a passive RC filter between amplifier and output stage, and a common-mode loop. The bias generator is inside the block, so the top cell has no bias pin.

The buffer exists as a schematic (``xschem/refbuf/refbuf.sch``) built from its drawn cells, and its layout is not drawn yet. Its specification is locked in ``signoff/refbuf.limits.toml``, and every row of it that is not met stands open in ``signoff/pending``. The followers and replicas are described in ``doc/followers.rst``, the amplifiers in ``doc/amplifiers.rst`` and the bias generator in ``doc/bias.rst``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Value
   * - VDD
     - supply
     - 3.0 V to 3.6 V
   * - VSS
     - ground
     - 0 V
   * - VREFIN
     - input
     - 0.7 V against VSS, sources about 3 uA into its driver, driver resistance at most 100 Ohm
   * - VCMIN
     - input
     - 1.65 V
   * - REFP
     - output
     - 2.0 V
   * - REFN
     - output
     - 1.3 V

Driving VREFIN
--------------

``VREFIN`` is not a high-impedance input. The divider resistors R1 and R2 (100 kOhm each) run from ``FBN`` at 1.3 V to ``VREFIN`` at 0.7 V, so (FBN - VREFIN) / (R1 + R2) flows out of the pin into its driver. That is 3 uA at nominal and 2.7 uA to 3.3 uA over the rppd corners, and the driver must sink it. The loop copies the pin's voltage, so a driver with an output resistance Rs raises ``REFP - REFN`` by about 3 uA times Rs. Keep the driver below 100 Ohm, which costs 0.3 mV of the 7 mV accuracy row. A driver whose output is a mirror current into a resistor is pulled up by this current (to about 0.81 V with 50 kOhm), and a follower with a 1 uA pull-down rises to about 0.97 V. The bandgap of the next release drives the pin from an amplifier output that can sink 3.3 uA.

A passive network cannot give ``VREFIN`` a high-impedance input, because FBP - FBN is not a weighted average of node voltages. The alternative is an input buffer, which adds its own offset and current. The dc bench drives ``VREFIN`` through 100 Ohm, and its test keeps a second case at 10 kOhm that shows the loading error and its sign (``REFP - REFN`` 28.06 mV high at tt, see Accuracy). The settle bench drives the pin through 100 Ohm as well.

Top level
---------

The top schematic joins the following cells and devices. Every element is a device of the PDK or one of the project's drawn cells, and none is ideal.

.. list-table::
   :header-rows: 1
   :widths: 18 28 54

   * - Instance
     - Cell or device
     - Connection
   * - xbias
     - ``refbuf_bias``
     - Feeds the IBIAS pin of every other cell from its own output (IEFN1 to xefn, IEFN2 to xrfn, IEFP1 to xefp, IEFP2 to xrfp, IOTA1 to xota1, IOTA2 to xota2)
   * - xota1
     - ``refbuf_ota1``
     - INP from R1 and R2, INM from R3 and R4, outputs GN and GP, CMFB from xota2
   * - xota2
     - ``refbuf_ota2``
     - Compares VCMS with VCMIN and drives CMFB
   * - RFN, RFP
     - rppd, 0.5 um by 16 um (8.36 kOhm)
     - GN to VGN and GP to VGP
   * - CFN, CFP
     - 36 cap_cmim units of 30 um by 30 um each (48.8 pF)
     - VGN and VGP to VSS
   * - xefn, xrfn
     - ``refbuf_efn``, ``refbuf_rfn``
     - Gates on VGN, outputs REFN and FBN
   * - xefp, xrfp
     - ``refbuf_efp``, ``refbuf_rfp``
     - Gates on VGP, outputs REFP and FBP
   * - R1 to R4
     - 12 rppd units of 0.5 um by 16 um each (100.3 kOhm)
     - R1 from VREFIN and R2 from FBN to INP, R3 from FBP to INM and R4 from INM to VSS
   * - R5, R6
     - 12 rppd units each, as R1
     - FBP to VCMS and VCMS to FBN
   * - C5, C6
     - cap_cmim, 18.2 um by 18.2 um (0.50 pF)
     - Across R5 and R6

The bias generator has two outputs of each kind, so each replica takes the second one and no output was added. RF is a single string unit, under the 10 kOhm at which it would add a pole against the output capacitance of OTA1. CF is cap_cmim, so the gate nodes do not see the supply, as a MOS capacitor to VDD would let them. Its 48.8 pF follows from the loop's crossing (about 0.5 MHz with gm1 = 0.4 mS) and from the kickback shift of DR-5, which dominates the settling error and falls as CF grows. The two filter capacitors hold 64,800 um2 of plate, which uses most of the 83,200 um2 of the area row (DR-11). Smaller CF was tried at tt (see Settling), and the area row is expected to be missed.

You can run the loop sign test on the top schematic with ``tclsh tests/run.tcl loop``. It ramps VDD in 2 us with 2 pF on each output and needs REFP - REFN within 5 mV of 0.7 V and the mid value within 10 mV of 1.65 V after 20 us at tt and at ss_3v0_cold. With either amplifier's inputs swapped in a copy of the netlist the buffer latches (REFP - REFN at 3.3 V, or the mid value at 0.51 V). At ss_3v0_cold it settles at 0.7000 V and 1.6537 V, with GN at 2.448 V and GP at 1.035 V.

Settle testbench
----------------

``benches/settle.sch`` drives the buffer into the load model of the paper (section 1.1). Each output has CL = 2 pF (the bench parameter cload) behind two switches of 20 Ohm on and 1 GOhm off. In phase 1 S1 charges the capacitor of REFP to 1.3 V and that of REFN to 2.0 V, and in phase 2 S2 connects it to its output. The clock runs at 60 MHz with two phases of 8.0833 ns at half height and 50 ps edges. VREFIN is driven at 0.7 V through 100 Ohm, and VCMIN at 1.65 V.

The CI form starts from the operating point at VDD, lets the buffer settle unloaded, and starts the clock at 1 us. It runs 64 periods of warm-up and then measures 8 phases 2. A source with a breakpoint every 20 ps, from 2 ns before the first measured phase 2, holds the time step to 20 ps in the measured periods, and the rest of the run takes steps of up to 1 ns. The deck writes the quiet stretch before the clock and the measured periods as wrdata tables, and ``benches/settle_figures.tcl`` computes the figures.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Measure
   * - settle.error_uv
     - Largest abs(V(REFP) - V(REFN) - V0) in the last 0.5 ns of every measured phase 2, with V0 the mean over the 50 ns before the clock
   * - settle.error_4n4_uv
     - Largest abs(V(REFP) - V(REFN) - V0) at 4.4 ns into any measured phase 2
   * - settle.settle_ns
     - Last exit from the 341.8 uV band in the first measured phase 2 (not printed when that phase ends outside the band)
   * - settle.idd_ma
     - Mean VDD current from the first to the last rise of phase 2

The script fails the run when V0 drifts by more than 30 uV over the 0.5 us before the clock, since V0 is then not a settled value, and when V0 is more than 200 mV from 0.7 V, since the buffer is then not running. That bound is loose on purpose, because a buffer whose followers and replicas differ (as under the halved-n fault below) runs with REFP - REFN some tens of mV away from VREFIN.

The plan's form ramps VDD from 0 V in 2 us and starts the clock at 10 us. At tt the three forms gave the following figures (ngspice runs of build/benches/settle.spice, edited for each form, in the working tree of commit 666c724).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Form
     - error_uv
     - error_4n4_uv
     - settle_ns
     - Run time
   * - Power-up, clock at 10 us, 20 ps everywhere
     - 173.8
     - 86.4
     - 3.576
     - 12.7 min
   * - Operating point, clock at 1 us, 20 ps everywhere
     - 173.5
     - 86.18
     - 3.576
     - 3.6 min
   * - Operating point, 20 ps in the measured periods (CI form)
     - 171.7
     - 84.73
     - 3.580
     - 1.3 min

The CI form is within 1.2 % of the power-up form on error_uv and within 1.9 % on error_4n4_uv, and idd_ma was 2.2421 mA in all three. The same runs on the earlier top schematic, which used full-size followers in place of the replicas, agreed as closely. With the step left to ngspice in the measured periods that schematic gave 259.5 uV at 4.4 ns instead of 84.28 uV, so the 20 ps step is needed there.

Settling
--------

The settle testbench ran on the schematic at the six corners (``signoff sim signoff/refbuf.toml settle --schematic --samples 0``, in the working tree of commit 666c724 with the settle bench added to ``signoff/refbuf.toml``). Both binding rows hold at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - error_uv
     - error_4n4_uv
     - settle_ns
     - idd_ma
   * - tt
     - 171.7
     - 84.73
     - 3.580
     - 2.242
   * - ss_3v0_hot
     - 182.5
     - 327.2
     - 4.388
     - 2.059
   * - ss_3v0_cold
     - 158.9
     - 94.45
     - 3.603
     - 2.155
   * - ss_3v6_hot
     - 181.4
     - 85.52
     - 3.503
     - 2.698
   * - ff_3v6_hot
     - 197.8
     - 14.99
     - 3.725
     - 2.331
   * - ff_3v6_cold
     - 174.7
     - 167.0
     - 3.118
     - 2.415
   * - Limit
     - 341.8
     - 325 at tt (stretch)
     - 4.3 at tt (stretch)
     - 3.3

With CL = 4 pF the error is 305.2 uV at tt and 2010 uV at ss_3v0_hot, so the stretch row settling_heavy_load misses at the slow hot corner. The error at the end of phase 2 is almost the same at every corner, because it is mostly the kickback shift of DR-5 and not an incomplete settling.

The kickback shift falls as CF grows. With the settle bench at tt and the number of units in each CF changed in a copy of build/benches/settle.spice (working tree of commit 666c724), the error at the end of phase 2 is close to inversely proportional to CF:

.. list-table::
   :header-rows: 1

   * - Units in each CF
     - CF
     - error_uv
     - error_4n4_uv
   * - 24
     - 32.5 pF
     - 253.8
     - 164.4
   * - 36 (drawn)
     - 48.8 pF
     - 171.7
     - 84.73
   * - 48
     - 65.0 pF
     - 129.8
     - 43.72

The product of error and unit count stays within 2.3 % (6091 to 6230 uV), so a CF small enough to save the area row would leave about 255 uV with 24 units, and less margin at the corners. CF therefore stays at 36 units.

The ten mismatch samples at tt leave 160.4 uV to 177.7 uV at the end of phase 2 and 40.2 uV to 108.2 uV at 4.4 ns (``signoff run signoff/refbuf.toml --only spec,goals,faults`` in the working tree of commit 666c724).

Checks of the figures
~~~~~~~~~~~~~~~~~~~~~

``tests/group_settle.tcl`` runs the settle bench at tt and a deck written apart from it (``tests/cases/settle_apart.sp``), with its own switches, clock and ngspice ``meas`` statements. The bench gives 171.7 uV and 84.73 uV against 172.2 uV and 91.1 uV from that deck, within the 20 % that the test allows, and idd_ma 2.2421 mA against 2.2424 mA. The apart deck's switches conduct from the start of each 50 ps edge, which explains most of the 7 % at 4.4 ns. The same deck 4.4 ns after the fall of phase 2 reads 178.2 uV, so a phase taken on the wrong edge fails the test. The test also holds the figures script to 70 synthetic run folders.

Current
-------

The operating point of the top schematic at tt, with a 0 V source in series with the VDD pin of every cell (``tests/cases/settle_op.sp``), gives the following branches. The bias generator's current includes the 30 uA that its sources deliver to the IBIAS pins of the REFP follower, its replica and OTA2.

.. list-table::
   :header-rows: 1

   * - Cell
     - VDD current at tt (uA)
   * - xefp (refbuf_efp)
     - 768.2
   * - xrfp (refbuf_rfp)
     - 492.8
   * - xefn (refbuf_efn)
     - 456.9
   * - xrfn (refbuf_rfn)
     - 234.5
   * - xota1 (refbuf_ota1)
     - 156.8
   * - xbias (refbuf_bias)
     - 104.6
   * - xota2 (refbuf_ota2)
     - 30.6
   * - Total
     - 2244.4

The settle bench reads 2.2421 mA while it drives the load, so the load shifts current between the followers rather than adding to it (REFP's follower draws about 35 uA more and REFN's about 37 uA less). The REFP replica draws more than half of its follower, because its chain keeps M4 and M5 whole and its compensation source MB4 adds 3.6 uA (doc/followers.rst). The current row holds at every corner with 2.059 mA to 2.698 mA, the largest at ss_3v6_hot, where the bias currents are 1.20 times their tt values.

Halved-n fault
--------------

``tests/faults/halve_n_followers.patch`` halves n in both output followers (5 to 2.5 on REFN and 3 to 1.5 on REFP) in schematic and layout, and leaves the replicas as drawn. Two fault entries in ``signoff/refbuf.toml`` run it (``signoff run signoff/refbuf.toml --only faults`` in the working tree of commit 666c724). The settling row catches it at ss_3v0_hot only, where the error at the end of phase 2 reaches 498 uV against 341.8 uV.

.. list-table::
   :header-rows: 1

   * - Corner
     - error_uv, fault
     - error_uv, design
     - error_4n4_uv, fault
   * - tt
     - 251.8
     - 171.7
     - 26,100
   * - ss_3v0_hot
     - 498.0
     - 182.5
     - 76,850
   * - ss_3v0_cold
     - 231.1
     - 158.9
     - 33,930
   * - ss_3v6_hot
     - 254.6
     - 181.4
     - 14,490
   * - ff_3v6_hot
     - 274.5
     - 197.8
     - 25,400
   * - ff_3v6_cold
     - 270.2
     - 174.7
     - 8,145

The probe of the plan's third review, with replicas of its own and ideal RF, CF and divider resistors, expected no corner to catch the fault (103.4 uV at ss_3v0_hot, DR-18). The drawn buffer differs from that probe in all of these, and which difference moves ss_3v0_hot past the limit was not studied. The project's own row settling_error_4n4, which holds the error at 4.4 ns at tt within the paper's 325 uV, catches it with 26,100 uV. A goal cannot catch a fault in ``signoff``, so this limit is a row of the project's own and the goal on the paper's row stays beside it.

Loop stability
--------------

Both loops close through the replica outputs FBP and FBN, and each has one integrator, the filter capacitor CF at the gate nodes. The differential loop crosses unity near gm1 a / (4 pi CF), where gm1 is the transconductance that OTA1's cascodes pass to GN and GP and a is the mean gain of the two replicas. The common-mode loop crosses near A2 gm_sink a / (2 pi CF), where A2 is OTA2's gain from VCMS to CMFB and gm_sink the transconductance of one CMFB sink as passed by its cascode. It crosses five to six times higher than the differential loop, so its margin depends on the sense node VCMS, which C5 and C6 compensate (DR-19).

Loop testbench
~~~~~~~~~~~~~~

The command bench ``loop`` (``benches/loop_run.tcl``, with its procedures in ``benches/loop_lib.tcl``) breaks both loops in a copy of the netlist that ``signoff`` hands it. It moves the elements on FBP (XR3[1], XR5[1] and XC5) onto a new node fbp_load and those on FBN (XR2[1], XR6[12] and XC6) onto fbn_load, and places a 0 V source with an AC value between each replica output and its new node. Each replica drives its output from about 0.35 kOhm into 67 kOhm or more (Zs / Zl of 0.52 % in the differential run and 0.17 % in the common-mode run at tt), so a voltage injection alone reads the loop gain to within about 1 % at the crossing. Two AC runs from 1 Hz to 100 MHz, at 50 points a decade, inject in antiphase and in phase, and the bench computes

    T_dm = -(V(FBP) - V(FBN)) / (V(fbp_load) - V(fbn_load))

    T_cm = -(V(FBP) + V(FBN)) / (V(fbp_load) + V(fbn_load))

The margin is 180 degrees plus the phase where the magnitude falls through 1, interpolated on log magnitude against log frequency. Where the magnitude falls through 1 more than once, the lowest margin and its crossing are taken. The first phase is placed between -270 and 90 degrees before the phase is unwrapped. A loop of the drawn sign therefore starts near 0 degrees, while a loop of the wrong sign starts at -180 degrees and reads a margin near -90 degrees.

The bench then steps VCMIN by 10 mV with a 1 ns edge on the netlist as given, 0.5 us after the operating point, and records REFP - REFN and the mid value on a 1 ns grid for 3 us. Both outputs carry 2 pF, and VREFIN is driven through 100 Ohm.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Measure
   * - gain_dm_db, gain_cm_db
     - Loop gain at 1 Hz
   * - fc_dm_mhz, fc_cm_mhz
     - Frequency where the loop gain falls through 1
   * - pm_dm_deg, pm_cm_deg
     - Phase margin at that crossing
   * - step_pp_uv
     - Peak-to-peak of REFP - REFN in the 3 us after the VCMIN step
   * - step_ring_uv
     - Largest excursion of REFP - REFN after the step, band-passed from 10 MHz to 30 MHz
   * - step_mid_overshoot_pct
     - Overshoot of (REFP + REFN) / 2 in percent of its step, 0 when it never passes its final level

The band-pass is a DFT of the record after the step, shifted to start and end at 0, with every bin outside the band set to 0. The script exits with an error when the edits do not find exactly these six elements and one replica on each output, when ngspice reports an error, and when a loop gain does not start above 1, never falls below 1 or ends above 1 at 100 MHz. It also stops when REFP - REFN before the step is more than 0.2 V from 0.7 V or drifts by more than 10 uV. An extracted netlist names the elements differently, so the list at the top of ``benches/loop_lib.tcl`` must be revised once the layout is drawn. One corner takes about 16 s, most of it in the transient.

Margins
~~~~~~~

You can run the bench at the six corners with ``signoff sim signoff/refbuf.toml loop --schematic``. The table below comes from that command in the working tree of commit 42ba261, which had uncommitted changes (among them the loop bench's entry in ``signoff/refbuf.toml``).

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_dm_db
     - fc_dm_mhz
     - pm_dm_deg
     - gain_cm_db
     - fc_cm_mhz
     - pm_cm_deg
   * - tt
     - 65.13
     - 0.5942
     - 88.53
     - 81.82
     - 3.362
     - 83.58
   * - ss_3v0_hot
     - 62.23
     - 0.4085
     - 89.09
     - 78.53
     - 2.267
     - 84.43
   * - ss_3v0_cold
     - 64.17
     - 0.5865
     - 88.37
     - 80.62
     - 3.297
     - 84.32
   * - ss_3v6_hot
     - 59.80
     - 0.6056
     - 88.77
     - 76.97
     - 3.421
     - 82.90
   * - ff_3v6_hot
     - 65.00
     - 0.5701
     - 88.80
     - 81.97
     - 3.241
     - 82.79
   * - ff_3v6_cold
     - 65.60
     - 0.8128
     - 87.96
     - 82.52
     - 4.697
     - 82.64
   * - Limit
     -
     -
     - 80 (stretch)
     -
     -
     - 60 (stretch)

Both rows hold at every corner on the schematic, with the least margins at ff_3v6_cold. The differential loop crosses between 0.41 MHz and 0.81 MHz and the common-mode loop between 2.3 MHz and 4.7 MHz.

Checks of the loop figures
~~~~~~~~~~~~~~~~~~~~~~~~~~

The test group ``group_loop_margin`` (``tclsh tests/run.tcl loop_margin``, about 55 s) holds the margin procedure to made-up loops. These are a single pole, two-pole loops 0.3 degrees above and below each limit, a three-pole loop whose phase arrives wrapped, loops of the wrong sign, and two crossings in either order. It also refuses missing, garbled and non-crossing input, and checks the ring search on made-up records and the netlist edits on ``tests/cases/loop_margin_netlist.spice``, where a missing, extra or doubled element fails. It then runs the bench at tt on the schematic and compares both crossings with hand values from the operating point of the same circuit.

For the hand values, gm1 is the mean of gm(MA) and gm(MB), each times the share of the fold node's current that its cascode passes, (gm + gmb + gds) / (gm + gmb + gds + gds_sink + gds_pair) of the cascode. The NMOS replica's gain is gm / (gm + gmb + gds) of its M1, because its body sits at VSS, and the PMOS replica's is gm / (gm + gds), because its body is tied to its source. A2 is M2's share of the pair current, (gm + gmb)(M1) / ((gm + gmb)(M1) + (gm + gmb)(M2)), times gm(M2) and the mirror gm(MP2) / (gm(MP1) + gds(MP1) + gds(M2)), over the conductance of CMFB, gm(MD) + gds(MD) + gds(MS) + gds(MP2). CF is the sum of the 36 units that ngspice reports.

.. list-table:: Hand checks at tt (``tclsh tests/run.tcl loop_margin`` in the working tree of commit 42ba261, with uncommitted changes)
   :header-rows: 1
   :widths: 16 12 48 12 12

   * - Crossing
     - Bench
     - Hand value
     - Limit
     - Result
   * - Differential
     - 0.5942 MHz
     - 0.6017 MHz, from gm1 = 0.3999 mS, a = 0.922 (0.8508 and 0.9937) and CF = 48.77 pF
     - 10 %
     - passes
   * - Common mode
     - 3.362 MHz
     - 3.501 MHz, from A2 = 3.125, gm_sink = 0.3723 mS, a = 0.922 and CF = 48.77 pF
     - 10 %
     - passes

The plain form A2 gm / (2 pi CF), with the gm of 0.3819 mS at the sink device, gives 3.895 MHz, 16 % high, because it leaves out the replica gain and the cascode's share. The test therefore uses the fuller form. A factor of 2 in any term fails either check. The hand A2 of 3.125 lies 1.4 % below the 3.168 of the OTA2 bench at tt.

The same group also injects a current at both replica outputs and combines the two injections after Middlebrook, which gives the Zs / Zl ratios above. The margins of the voltage injection alone are 88.53 and 83.58 degrees, against 88.20 and 83.45 degrees from both, and the crossings agree within 0.5 %. The patch ``tests/cases/loop_margin_sign.patch`` is a deliberate test bug that flips the sign of the loop gain in a copy of ``benches/loop_lib.tcl``. The copy reads -91.47 and -96.42 degrees at tt, and the group passes only when both lie more than 90 degrees below the margins of the unpatched bench.

VCMIN step
~~~~~~~~~~

A 10 mV step on VCMIN moves REFP - REFN by about 1.1 mV, because the NMOS followers have a gain of about 0.85 and the PMOS followers about 0.99 (the replica values at tt). The differential loop then takes the difference back with a time constant near 1 / (2 pi fc_dm), 0.27 us at tt. The figures come from the same ``signoff sim`` run as the margins.

.. list-table::
   :header-rows: 1

   * - Corner
     - step_pp_uv
     - step_ring_uv
     - step_mid_overshoot_pct
   * - tt
     - 1142
     - 120.5
     - 0.210
   * - ss_3v0_hot
     - 1231
     - 87.15
     - 0.000
   * - ss_3v0_cold
     - 1188
     - 122.4
     - 0.305
   * - ss_3v6_hot
     - 1182
     - 125.4
     - 0.100
   * - ff_3v6_hot
     - 1144
     - 116.1
     - 0.069
   * - ff_3v6_cold
     - 1107
     - 159.1
     - 0.517

No corner rings. The mid value passes its final level by at most 0.52 %, and the content of REFP - REFN between 10 MHz and 30 MHz is what the smooth response itself carries there. A ring-free bump of 1 mV leaves about 100 uV in that band, and the band-pass reads a ring that starts at once about 15 % below its first peak.

The proposed bound for step_ring_uv is 341.8 uV, the settling band, which the design meets with a factor of 2.1 at ff_3v6_cold. To show what the bench sees, the test group runs two copies of the netlist at tt. With 5 of the 36 units of each CF and 0.6 pF on CMFB, the common-mode loop crosses at 16.5 MHz with 27.9 degrees, and the bench reads 964 uV in the band and 53.9 % overshoot. With 9 units alone, it crosses at 13.4 MHz with 70.8 degrees and reads 436.2 uV in the band, but only 2.75 % overshoot. The band figure thus measures whatever the loop puts into the band, including a well-damped response that reaches it, and the overshoot of the mid value tells the two cases apart. A bound of 10 % on step_mid_overshoot_pct, about what a 60 degree margin gives a two-pole loop, would hold the damping directly.

Stray capacitance on the sense node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

You can repeat the bench's AC runs with an ideal capacitor from VCMS to VSS, with and without C5 and C6, by running ``tclsh benches/loop_stray.tcl`` (ff_3v6_cold, or the corner that you name). The table lists the runs at ff_3v6_cold in the working tree of commit 42ba261, with uncommitted changes, beside the margins that the probe of the plan's third review expected.

.. list-table::
   :header-rows: 1

   * - C5 and C6
     - Stray on VCMS
     - fc_cm_mhz
     - pm_cm_deg
     - Review probe (deg)
   * - 0.5 pF each
     - none
     - 4.697
     - 82.64
     -
   * - 0.5 pF each
     - 0.1 pF
     - 4.433
     - 80.20
     - 82.1
   * - 0.5 pF each
     - 0.2 pF
     - 4.208
     - 77.96
     -
   * - none
     - none
     - 4.946
     - 77.83
     - 72.2
   * - none
     - 0.1 pF
     - 4.828
     - 70.68
     - 60.6
   * - none
     - 0.2 pF
     - 4.662
     - 64.54
     - 52.4

The differential margin stays at 87.96 degrees in every run. The drawn buffer loses less to the stray than the probe did (7.2 degrees rather than 11.6 degrees for 0.1 pF without C5 and C6). That probe had its own replicas and ideal passive parts, and which of these differences accounts for the gap was not studied. With C5 and C6, 0.2 pF of stray still leaves 77.96 degrees, well above the 60 degree row.

Accuracy
--------

The differential loop holds FBP - FBN at VREFIN and the common-mode loop holds the mid value of FBP and FBN at VCMIN, so the outputs are only as accurate as the replicas' copy of their output followers, OTA1's offset and the divider. The stretch rows vref_accuracy (7 mV) and vcm_accuracy (10 mV) are judged on 30 mismatch samples at tt.

Dc testbench
~~~~~~~~~~~~

``benches/dc.sch`` feeds the buffer from VDD = {vdd}, drives VREFIN from an ideal 0.7 V source through Rdrive = {rdrive} (100 Ohm), holds VCMIN at 1.65 V with an ideal source and leaves both outputs unloaded. The deck runs one operating point and prints REFP, REFN, VREFIN at the pin and at the source, VCMIN and the current in the VREFIN source. ``benches/dc_figures.tcl`` computes the figures below from the run log, and it fails on a missing, garbled or unparsed value and on a deck that stopped.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Measure
   * - vref_error_mv
     - abs(V(REFP) - V(REFN) - V(VREFIN)), with VREFIN taken at the pin, after Rdrive
   * - vcm_error_mv
     - abs((V(REFP) + V(REFN)) / 2 - V(VCMIN))
   * - vref_offset_mv, vcm_offset_mv
     - The same differences with their sign
   * - vrefin_rise_mv
     - V(VREFIN) at the pin less the source voltage
   * - vrefin_ua
     - Current out of the pin into its driver

An operating point at reltol 1e-7 prints the same ten digits at tt and moves no value by more than 0.1 nV at the other five corners, so the deck keeps the default reltol. To run the bench at the six corners and with the 30 samples, enter this from the project root::

    make build/benches/dc.spice
    signoff sim signoff/refbuf.toml dc --schematic --samples 0 \
        --corner tt,ss_3v0_hot,ss_3v0_cold,ss_3v6_hot,ff_3v6_hot,ff_3v6_cold
    signoff sim signoff/refbuf.toml dc --schematic --corner tt

Each run takes about a second. The figures in this section come from these commands, run with ``-j 4``, and from ``tclsh tests/run.tcl dc``, in the working tree of commit 42ba261, which had uncommitted changes (among them the dc bench, its figures script and its tests).

Without mismatch the error stays below 0.6 mV on REFP - REFN and below 3.8 mV on the mid value at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - vref_offset_mv
     - vcm_offset_mv
     - vrefin_ua
   * - tt
     - 0.592
     - 1.933
     - 3.029
   * - ss_3v0_hot
     - 0.223
     - 1.066
     - 2.704
   * - ss_3v0_cold
     - 0.027
     - 3.711
     - 2.791
   * - ss_3v6_hot
     - -0.050
     - 0.955
     - 3.295
   * - ff_3v6_hot
     - 0.508
     - -1.066
     - 3.283
   * - ff_3v6_cold
     - -0.016
     - 1.623
     - 3.386

Mismatch samples
~~~~~~~~~~~~~~~~

The 30 samples at tt miss both stretch rows by a wide margin. They gate nothing, and they are listed here with their figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest of 30
     - Samples above the row
     - Signed range
     - RMS about the tt value
     - Row
   * - vref_error_mv
     - 33.57 (sample 22)
     - 20
     - -30.61 to 33.57
     - 15.83
     - 7
   * - vcm_error_mv
     - 25.93 (sample 19)
     - 7
     - -11.15 to 25.93
     - 8.01
     - 10

The plan's budget (3.37 mV from N1, N2, P1, P2 and the n ratios, DR-9 and DR-17) expected a largest sample near 7.4 mV. It left out the terms that now dominate, which the budget below gives. The common-mode error is not budgeted. Besides OTA2's own offset (about 2 mV to 3 mV, see ``doc/amplifiers.rst``), it takes half the sum of the two replica errors.

VREFIN through 10 kOhm
~~~~~~~~~~~~~~~~~~~~~~

With 10 kOhm in place of 100 Ohm before VREFIN, the divider current raises the pin, and the loop copies it into REFP - REFN. Run it with ``--at rdrive=10k`` added to the corner command above. The table gives the rise of REFP - REFN over its value with 100 Ohm.

.. list-table::
   :header-rows: 1

   * - Corner
     - vrefin_ua, 100 Ohm
     - vrefin_ua, 10 kOhm
     - Rise of REFP - REFN (mV)
   * - tt
     - 3.029
     - 2.818
     - 28.06
   * - ss_3v0_hot
     - 2.704
     - 2.535
     - 25.24
   * - ss_3v0_cold
     - 2.791
     - 2.611
     - 25.98
   * - ss_3v6_hot
     - 3.295
     - 3.047
     - 30.36
   * - ff_3v6_hot
     - 3.283
     - 3.036
     - 30.27
   * - ff_3v6_cold
     - 3.386
     - 3.124
     - 31.10

The rise is positive at every corner. At tt the pin sits 27.88 mV higher, and the loop's own error adds 0.19 mV. The current falls by 7 % as the pin rises, because FBN falls by half the pin's rise. The hand value from the divider at tt (R1 + R2 = 24 units of 8.265 kOhm, FBN = VCMIN - VREFIN / 2) is 27.82 mV. The test holds the rise at tt to that value within half of the current's fall, 3.5 %.

Mismatch budget
~~~~~~~~~~~~~~~

The budget gives the sigma of V(REFP) - V(REFN) - V(VREFIN) at tt as the root sum of squares of one term per device. Each device contributes its gate-referred sigma times its sensitivity.

The gate-referred sigma of a device of gate area A counts the kit's four draws (``sg13g2_moshv_mismatch.lib``):

.. code-block:: text

   sigma(Vt)    = 7 mV um / sqrt(A) (sg13_hv_nmos), 4.5 mV um / sqrt(A) (sg13_hv_pmos)
   sigma(beta)  = 0.5 % um / sqrt(A) (nmos), 0.4 % um / sqrt(A) (pmos), times Id / gm
   sigma(l, w)  = change of Id / gm when the device alone, at its own operating point,
                  is 3 nm longer or 3 nm wider

The kit draws w and l once for each instance with 3 nm, and at L = 0.45 um the threshold depends on l strongly, so a 3 nm longer follower M1 shifts its gate by 3.5 mV against 1.8 mV to 2.6 mV from the area law.

The sensitivities come from the operating point:

* The follower M1 moves its output by gm1 / g1 of its gate error, with g1 = gm1 + gmb1 on the NMOS side and g1 = gm1 on the PMOS side, whose well sits on OUT.
* A current error that reaches M2 moves the output by its share of I1 over g1 (1 + G), with the chain's loop gain G = (gm4 / gm3) (gm6 / gm5) (gm2 / gm7), 2.58 and 2.65 on the REFN side and 1.77 and 1.75 on the REFP side. This covers the n ratio (M2 and M7), k (M3 to M6) and IFIX (MB0, MB1, MB4 and the bias generator's output for the cell).
* OTA1's input offset appears twice, because each input sees its node through a divider by two. Its pair counts 2, and its folding sinks and load sources 2 gm / gm(MA).
* The divider error is (FBP / 2) (e3 - e4) + ((FBN - VREFIN) / 2) (e1 - e2) for relative resistor errors e1 to e4. One rppd unit of 16 um by 0.5 um has 0.71 % from the r3_cmc terms (1.5 % um on the sheet resistance and 0.01 um^1.5 on w and l), so 0.205 % for 12 units.

.. list-table::
   :header-rows: 1
   :widths: 14 62 12 12

   * - Term
     - Devices and gate area of each (um2)
     - Sigma (mV)
     - Threshold alone (mV)
   * - N1 against N2
     - M1 of refbuf_efn (14.4) and refbuf_rfn (7.2)
     - 5.14
     - 2.79
   * - P1 against P2
     - M1 of refbuf_efp (54) and refbuf_rfp (27)
     - 2.50
     - 1.06
   * - n ratios
     - M2 and M7 of each cell, 2.25 and 0.45 on the REFN side, 8.1 and 2.7 on the REFP side
     - 2.50
     - 2.11
   * - k
     - M3 to M6 of each cell, from 0.675 (M5 and M6 of refbuf_efn and refbuf_rfn) to 9.0
     - 7.13
     - 5.44
   * - IFIX
     - MB0 (0.245 on the REFN side, 2.0 and 4.0 on the REFP side), MB1 (1.7 to 58), MB4 of refbuf_rfp (1.2), generator outputs MN4, MN5 (8.0) and MP2, MP3 (14)
     - 7.73
     - 7.40
   * - OTA1, twice
     - MA, MB (40), MSN, MSP (12), ML2N, ML2P (60)
     - 6.56
     - 5.80
   * - Divider
     - R1 to R4, 12 units of 8 um2 each
     - 3.03
     - 3.03
   * - Total
     -
     - 14.21
     - 11.85

The RMS of the 30 samples about the tt value, 15.83 mV, is 1.115 times the total, inside the 0.748 to 1.251 that 30 samples allow at 95 % (chi-square). Against the threshold terms alone (11.85 mV) the ratio would be 1.34, outside that spread. The largest single devices are MB0 of refbuf_efp and refbuf_rfp (4.74 mV and 4.52 mV), the folding sinks of OTA1 (3.94 mV each) and the followers M1 of refbuf_rfn and refbuf_efn (3.81 mV and 3.45 mV). These terms must shrink first before the 7 mV row can be approached.

The hand calculation is an estimate in these places:

* Its l and w terms come from the kit's model at each device's bias, not from a coefficient.
* The sensitivities leave out every output conductance. A 1 mV threshold shift on each device in the circuit gives 0.90 to 1.19 times the hand value, the most on the sinks M2.
* It is linear, while the largest samples lie more than two sigma out.
* It leaves out the cascodes, OTA2, the bias generator's core, which shifts both cells of a side alike, and R5 and R6, which move only the mid value.
* The r3_cmc terms give 0.709 % for one rppd unit, and 3000 units drawn with the kit's mismatch section gave 0.687 % (run once and not committed).

Checks of the figures
~~~~~~~~~~~~~~~~~~~~~

``tests/group_dc.tcl`` holds the figures script to 24 synthetic run logs (``tests/cases/dc_figures.txt``), with errors just past each sign, the outputs swapped, the pin below its source, values in both orders, and missing, garbled and unparsed values that must fail. It runs the bench at tt, checks the pin's current against the divider (3.029 uA against 3.023 uA by hand), reruns the operating point at reltol 1e-7 and runs the 10 kOhm case. It then draws the 30 samples itself, with the kit's mismatch sections for MOS devices, resistors and capacitors and ``.option seed=N`` for N from 1 to 30, as ``signoff`` does, and every sample equals the one that ``signoff`` prints. Finally it computes the budget above, checks each hand sensitivity against a 1 mV threshold shift in the circuit within 25 % and the divider's against a 1 % wider unit of R1 and of R3 within 10 %, and compares the samples' RMS with the total. To run it, enter this from the project root::

    make build/benches/dc.spice
    tclsh tests/run.tcl dc

The group takes about 80 s, and all 67 cases passed.
