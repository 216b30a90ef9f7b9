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

A passive network cannot give ``VREFIN`` a high-impedance input, because FBP - FBN is not a weighted average of node voltages. The alternative is an input buffer, which adds its own offset and current. The dc bench will drive ``VREFIN`` through 100 Ohm, and keep a second case at 10 kOhm that shows the loading error and its sign (``REFP - REFN`` about 28 mV high). It is not built yet. The settle bench already drives the pin through 100 Ohm.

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
