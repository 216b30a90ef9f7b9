Amplifiers
==========

The reference buffer closes two loops around its followers. The main
amplifier ``refbuf_ota1`` holds REFP - REFN at VREFIN, and the common-mode
amplifier ``refbuf_ota2`` holds the mid value of the replica outputs at VCMIN
by moving the output common mode of the main amplifier. Both take their bias
as a 10 uA reference current on IBIAS, which the benches feed from ideal
sources. The bias generator ``refbuf_bias`` (doc/bias.rst) gives these
currents in the finished buffer.

Main amplifier
--------------

``refbuf_ota1`` is a folded cascode with a PMOS input pair and differential
outputs. GN drives the gate node of the NMOS followers and GP that of the PMOS
followers, each through RF = 10 kOhm into CF = 50 pF. When INP rises above
INM, GP rises and GN falls. The loop takes IN+ = (VREFIN + FBN) / 2 and
IN- = FBP / 2, and OTA2 sets the output common mode through CMFB, where a
lower CMFB raises both outputs.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Pin
     - Function
   * - VDD, VSS
     - Supply and ground
   * - INP, INM
     - Inputs, common mode 1.0 V
   * - GN, GP
     - Current outputs, near 2.35 V and 1.2 V in the loop
   * - CMFB
     - Gate of the folding sinks, driven by OTA2
   * - IBIAS
     - Reference current of 10 uA, pulled out of the pin through the diode MB0

The pair MA (INP) and MB (INM) shares a 60 uA tail from MT, with its well
tied to the tail so that it has no body effect. Each pair drain folds into the
node fn (GN side) or fp (GP side), which the sink on CMFB pulls down with
60 uA. The NMOS cascode above each fold node passes the difference to its
output, where a wide-swing PMOS cascode mirror supplies 30 uA. Each load
mirror copies 5 uA from its own reference branch, and both branches draw from
pb. The cascode gates come from two diodes: vcn from MN0, fed by MB1 from
IBIAS, and vcp from MB2, fed by MN2. MB2 is sized so that the load devices
keep about 80 mV above their saturation voltage at every corner, which leaves
GN room up to about 2.5 V at VDD = 3.0 V.

.. list-table::
   :header-rows: 1
   :widths: 16 16 24 44

   * - Device
     - Type
     - W / L (um)
     - Function
   * - MA, MB
     - sg13_hv_pmos
     - 20 / 0.5, m = 4 each
     - Input pair, 30 uA a side
   * - MB0, MT
     - sg13_hv_pmos
     - 4 / 2, m = 1 and 6
     - Diode on IBIAS and the 60 uA tail
   * - MB1, MB2
     - sg13_hv_pmos
     - 4 / 2 each
     - 10 uA into vcn, and the vcp diode at 5 uA
   * - MN0, MN1, MN2
     - sg13_hv_nmos
     - 0.5 / 4, m = 2, 2 and 1
     - vcn diode, sink of pb, feed of MB2
   * - MSN, MSP
     - sg13_hv_nmos
     - 2 / 1, m = 6 each
     - Folding sinks on CMFB, 60 uA each
   * - MCN, MCP
     - sg13_hv_nmos
     - 3 / 1, m = 6 each
     - Folding cascodes on vcn
   * - ML1, ML3 (N and P)
     - sg13_hv_pmos
     - 10 / 1 and 10 / 0.5
     - Reference branch of each load, 5 uA
   * - ML2, ML4 (N and P)
     - sg13_hv_pmos
     - 10 / 1 and 10 / 0.5, m = 6
     - Load current source and its cascode, 30 uA

The cell draws about 156 uA with its reference: 10 uA in MB0, 60 uA in the
tail, 15 uA in the bias diodes, 10 uA in the load references and 60 uA in the
output branches. CMFB sits at 0.84 V to 0.98 V over the corners at balance.

OTA1 bench
~~~~~~~~~~

The testbench ``benches/ota1.sch`` holds GN at 2.35 V and GP at 1.2 V in DC
through 1e15 H inductors, which leave both outputs free in the AC run. In the
operating point, an ideal servo sets the differential input and CMFB so that
both held outputs carry no current. The inputs and CMFB are then frozen for
the rest of the deck. Note that servoing the free outputs directly did not
converge at ss_3v0_cold, and that a small series resistor in place of the
inductors gave a forced current that was wrong by about 90 nA.

The deck sweeps the differential input by 1 mV each way with both outputs
held, sweeps each output from 0.2 V to VDD - 0.05 V in 5 mV steps with the
other held, and runs an AC analysis from 1 mHz to 1 GHz with each output into
RF and CF. ``benches/ota1_figures.tcl`` prints the figures below.

.. list-table::
   :header-rows: 1
   :widths: 28 52 20

   * - Figure
     - Measure
     - Goal
   * - gain_db
     - abs(V(GP) - V(GN)) over the differential input at 1 mHz
     - at least 66 dB
   * - gm_ms
     - Change of I(GP) - I(GN) over the change of the input, outputs held
     - 0.3 mS to 0.5 mS
   * - ugf_mhz
     - Frequency where the gain to the CF nodes falls through 1
     - none
   * - gn_low_v, gn_high_v, gp_low_v, gp_high_v
     - Range around the held voltage where the output conductance stays below
       twice its value there
     - gn_high_v at least 2.45 V, gp_low_v at most 1.08 V, gp_high_v at
       least 1.35 V
   * - idd_ua
     - Supply current, the 10 uA reference included
     - at most 180 uA

On the schematic at tt, every device of the swept branch is saturated (vds
above vdss) at each swing edge, which the test group ``group_ota1`` checks.
The script fails on a missing, empty or garbled file, when the AC sweep is not
flat at its start, when the gain never crosses 1, when GP does not rise with
INP, when a sweep step is coarser than 10 mV, and when more than 0.5 uA is
left in a held output at its operating point. One run takes about 2.4 s on
the extracted netlist. Each figure has a stretch row in
``signoff/refbuf.toml`` at all six corners, and a goal on each row gates the
run, as for OTA2 below.

The figures below are from ``signoff run signoff/refbuf.toml`` at commit
27b3434, on the extracted netlist. The schematic gives the same values to the
digits shown.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt
     - ss_3v0_hot
     - ss_3v0_cold
     - ss_3v6_hot
     - ff_3v6_hot
     - ff_3v6_cold
   * - gain_db
     - 72.31
     - 69.90
     - 72.05
     - 71.35
     - 71.67
     - 72.48
   * - gm_ms
     - 0.3987
     - 0.3228
     - 0.446
     - 0.3234
     - 0.3348
     - 0.4653
   * - ugf_mhz
     - 1.266
     - 1.025
     - 1.417
     - 1.027
     - 1.064
     - 1.478
   * - gn_low_v, gn_high_v
     - 0.955, 2.814
     - 1.070, 2.495
     - 0.850, 2.602
     - 1.148, 2.988
     - 1.112, 2.982
     - 0.858, 2.908
   * - gp_low_v, gp_high_v
     - 0.875, 2.861
     - 1.022, 2.522
     - 0.796, 2.622
     - 1.024, 3.093
     - 0.996, 3.086
     - 0.779, 3.021
   * - idd_ua
     - 156.1
     - 155.4
     - 155.6
     - 156.1
     - 156.5
     - 156.8

The tightest margins are GN's upper edge at ss_3v0_hot, 45 mV above 2.45 V,
and GP's lower edge at ss_3v6_hot, 56 mV below 1.08 V. Because the bias
current is constant, gm follows the pair's gm/Id and spans 0.32 mS to
0.47 mS, so the loop's unity-gain frequency moves by about 20 % either way.
The servo leaves INP 0.26 mV to 0.30 mV below INM to hold GN - GP = 1.15 V,
which adds about 0.55 mV to REFP - REFN.

OTA1 tests
~~~~~~~~~~

The test group ``group_ota1`` runs the bench at tt on the schematic and
compares its figures with hand values from the kit's operating point. You can
run it with ``tclsh tests/run.tcl ota1``. A copy of the bench prints gm, gmb,
gds and ids of the pair, the folding sinks and cascodes and the load cascodes
where the servo left them, and the whole capacitance matrix, overlaps and
junctions of every device on GN and GP.

For gm, the test takes the share of the pair current that each cascode passes
into its held output, (gm + gmb + gds) / (gm + gmb + gds + gds_sink +
gds_pair), where gm, gmb and gds belong to the cascode.

For the gain, each output is a Norton source. Its short-circuit current is
gm / 2 of its input device times the share of its cascode, and its output
conductance is that of the NMOS and the PMOS cascode in parallel. A cascode
with the conductance Gs below its source has an output conductance of
gds Gs / (gm + gmb + gds + Gs). Below MCN are MSN and MA, and below ML4N is
ML2N (and likewise on the GP side). GP and GN move in opposite directions, so
the gains of the two outputs add. With s the share and g the output
conductance of each output, the gain is

    A = gm(MA) s(GN) / (2 g(GN)) + gm(MB) s(GP) / (2 g(GP))

For the unity-gain frequency, nearly all of each output current flows through
RF into CF above the output pole, so the CF nodes cross unity at
gm / (2 pi C). C is CF, read from the netlist, plus the output node's own
capacitance from the operating point. RF moves the crossing by less than
0.01 %.

.. list-table:: OTA1 hand checks at tt (``tclsh tests/run.tcl ota1 ota2 string cmim`` at commit 47bf9b9, with uncommitted changes in the working tree)
   :header-rows: 1
   :widths: 16 14 40 14 16

   * - Figure
     - Bench
     - Hand value
     - Limit
     - Result
   * - gm_ms
     - 0.3987
     - 0.4087 (pair devices)
     - 10 %
     - passes
   * - gm_ms
     - 0.3987
     - 0.3987 (passed by the cascodes)
     - 2 %
     - passes
   * - gain_db
     - 72.31
     - 72.48, from 80.84 nS on GN and 114.38 nS on GP
     - 1 dB
     - passes
   * - ugf_mhz
     - 1.267
     - 1.268, with C = 50 pF and 37.3 fF (GN) or 35.8 fF (GP)
     - 5 %
     - passes

The hand output conductances lie 4 % (GN) and 8 % (GP) above the 77.84 nS and
106 nS that the swing sweeps give, and the test prints both. A factor of 2 in
gm, in an output conductance or in C fails its check.

The patch ``tests/cases/ota1_single_ended.patch`` is a deliberate test bug
that takes the bench's gain from GP against ground in place of
V(GP) - V(GN). The group applies it to a copy of the bench netlist, runs the
copy and passes only when the gain check refuses the result. The copy gives
64.9 dB, 7.6 dB below the hand value.

With the PSP models, ngspice's op can stop short of the true point at the
default reltol, as the bias generator's compliance deck did (3.6 % away from a
DC sweep through the same point). The group therefore checks each operating
point in two ways. First, it compares the currents that the op leaves in the
held outputs with the bench's own sweeps through the same point (the input
sweep at 0 V and each output sweep at its held voltage), within 1 nA. Second,
it runs the deck again with ``option reltol=1e-6`` set just before each op
and holds every operating-point value to 0.01 % of the new one, or to 1 nA for
the held-output currents and 0.1 mV for the saturation margins at the swing
edges. The bench needs no tighter reltol than the default, because both runs
agree to every printed digit.

.. list-table:: OTA1 operating point at tt, from the same run
   :header-rows: 1
   :widths: 22 22 22 34

   * - Value
     - Default reltol
     - reltol 1e-6
     - Sweep through the point
   * - held_d (input)
     - -0.260977 mV
     - -0.260977 mV
     - not swept
   * - held_c (CMFB)
     - 0.9169493 V
     - 0.9169493 V
     - not swept
   * - supply_ua
     - 156.0905
     - 156.0905
     - not swept
   * - Current held in GN
     - 69.34 pA
     - 69.34 pA
     - 69.34 pA (input), 69.57 pA (GN)
   * - Current held in GP
     - 71.95 pA
     - 71.95 pA
     - 71.95 pA (input), 71.95 pA (GP)

The 130 values of the hand deck and the 16 margins at the swing edges also
match at reltol 1e-6.

OTA1 layout
~~~~~~~~~~~

``refbuf_ota1`` (5619.1 um2) has the folding sinks and cascodes as two rows
of twelve fingers in one ptap ring along the bottom, in the order A B B A A B
B A A B B A. The input pair, drawn by ``laret::diff_pair``, sits above them on
the left in its own well tied to the tail. On the right, from the bottom up,
are the NMOS bias row, the GN load, the GP load (both drawn by
``laret::cascode_mirror``), the PMOS bias row and the tail mirror. GN, GP, pb,
vcn and vcp drop on Metal3 risers 2 um apart over the loads, and the tail runs
on Metal3 over the top to the pair sources. The pair's own labels are replaced
by INP and INM, or erased, in the cell script. The cell passes drc, lvs and
pex (268.6 fF of wiring), and ``make check-guard-rings`` finds 96 MOS groups,
each in a ring of its own.

.. figure:: images/refbuf_ota1.png
   :width: 60 %

   refbuf_ota1, with the sinks and cascodes at the bottom, the input pair on
   the left, and the bias rows, loads and tail mirror on the right.

Common-mode amplifier
---------------------

``refbuf_ota2`` compares the sensed common mode of the replica outputs with
VCMIN and sets the gate voltage of the CMFB sinks of the main amplifier. The
common-mode loop must have exactly one integrator, the filter capacitor CF,
so every node of OTA2 is held at low impedance and its first pole lies far
above the loop's crossing, which the loop bench finds at 2.3 MHz to 4.7 MHz
(doc/refbuf.rst, Loop stability).

An NMOS pair (M1 on VCMIN, M2 on VCMS) takes a 10 uA tail from MT. The drain
current of M2 flows into the PMOS diode MP1, and MP2 copies it four times into
CMFB. MS takes a fixed 10 uA back out of CMFB, and the diode MD carries the
rest, 10 uA at balance. MP0 loads the drain of M1 as MP1 loads M2, so both
pair devices see the same drain voltage. MB is the reference diode on IBIAS,
and MT and MS copy it.

The sink MS is what makes the gain of 3 reachable. With the diode unit fixed
at 2 um by 1 um and 10 uA, MD has a gm/Id of 6.4 at tt (5.0 at ss, 125 C).
Without MS the gain would be the gm/Id of the pair over twice that of the
diode, and the pair would need a gm/Id near 38, above what the hv NMOS gives
even in weak inversion. With MS the mirror carries twice the diode current,
so the gain is

    A = gm/Id(pair) / (2 gm/Id(MD)) x (I(MD) + I(MS)) / I(MD)

which is about 3.3 with the pair at 21 and MD at 6.4. Both gm/Id values fall
with temperature at about the same rate, so the gain moves by only 2 % over
the corners.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - Supply and ground
   * - VCMIN
     - input
     - Common-mode reference, 1.65 V
   * - VCMS
     - input
     - Sensed common mode (FBP + FBN) / 2 from R5 and R6, 1.65 V in
       operation and near 2.45 V during start-up
   * - CMFB
     - output
     - Gate of the diode MD, to the CMFB sinks of the main amplifier
   * - IBIAS
     - input
     - Reference current of 10 uA, pushed into the pin

CMFB rises when VCMS rises above VCMIN and falls when VCMS falls below it.
A lower CMFB lets the main amplifier's output common mode rise, which raises
VCMS. The main amplifier's sinks are built from the same unit as MD
(sg13_hv_nmos, W = 2 um, L = 1 um), so that a sink of N units carries about
N times 10 uA at balance.

.. list-table::
   :header-rows: 1
   :widths: 12 16 24 48

   * - Device
     - Type
     - W / L (um)
     - Function
   * - M1, M2
     - sg13_hv_nmos
     - 30 / 1 each, 6 fingers
     - Input pair, 5 uA each at balance
   * - MB, MT, MS
     - sg13_hv_nmos
     - 4 / 1 each, 2 fingers
     - Reference diode, tail and offset sink, 10 uA each
   * - MD
     - sg13_hv_nmos
     - 2 / 1
     - Output diode on CMFB, 10 uA at balance
   * - MP0, MP1
     - sg13_hv_pmos
     - 2 / 1 each
     - Diode loads of M1 and M2
   * - MP2
     - sg13_hv_pmos
     - 8 / 1, 4 fingers
     - Copies four times the current of M2 into CMFB

The amplifier draws about 40 uA, the 10 uA reference included.

Note that OTA2 is linear only over a narrow range below balance. When VCMS is
about 50 mV to 60 mV below VCMIN, MP2 carries less than MS takes, and CMFB
falls to near 0 V, which turns the main amplifier's sinks off. The loop still
pulls the right way. Above balance, CMFB rises until the pair is fully
steered (about 1.15 V at tt) and stays there up to 2.45 V, where M2 keeps
about 0.1 V above saturation and MT about 1.2 V at ss_3v0_cold. The mirror
and the sink also double the effect of their own current errors on the diode
current, so OTA2 adds roughly 2 mV to 3 mV (1 sigma, a hand estimate) of
common-mode error. No mismatch samples were run.

OTA2 bench
~~~~~~~~~~

The testbench ``benches/ota2.sch`` feeds IBIAS from an ideal 10 uA source on
the cell's supply, so the supply current includes the reference. VCMIN and
VCMS are both at 1.65 V. CMFB is loaded with two real sinks of six units each
(12 fingers of 2 um by 1 um) whose drains a source holds at 0.6 V, as in the
main amplifier. The deck runs these steps:

1. An operating point at balance, which gives CMFB, the supply current and
   the current of one sink unit.
2. A second operating point with the sink drains held at CMFB, so that each
   unit copies one finger of MD. This gives the diode current.
3. An AC run from 1 kHz to 10 GHz with 1 V of AC on VCMIN.
4. A DC sweep of VCMS from 1.55 V to 2.5 V in 10 mV steps.

``benches/ota2_figures.tcl`` reads what the deck writes and prints the
figures below. It fails when the gain at the first frequency is not real to
2 %, when the gain never falls 3 dB, when the sweep does not cover VCMIN to
2.45 V, when CMFB in the sweep at VCMIN differs from the operating point by
more than 1 mV, when a current is not positive, and on a missing or garbled
file. One run on the extracted netlist takes about 2 s through ``signoff
sim``.

.. list-table::
   :header-rows: 1
   :widths: 22 58 20

   * - Figure
     - Measure
     - Goal
   * - gain
     - Gain from VCMIN to CMFB at 1 kHz, positive when CMFB falls as VCMIN
       rises
     - 2.5 to 3.5
   * - f3db_mhz
     - First frequency at which that gain is 3 dB down
     - at least 20 MHz
   * - idiode_ua
     - Current of each finger of MD at balance
     - 9 uA to 11 uA
   * - idd_ua
     - Supply current at balance, reference included
     - at most 44 uA
   * - pull_mv
     - Least rise of CMFB above balance for VCMS from 0.1 V above VCMIN to
       2.45 V
     - at least 100 mV
   * - vcmfb_v, vcmfb_start_v
     - CMFB at balance and at VCMS = 2.45 V
     - none
   * - iunit_ua
     - Current of one sink unit with its drain at 0.6 V
     - none

The pole bound of 20 MHz was set against a common-mode crossing near 0.5 MHz,
where it costs about 1.4 degrees. The loop bench later found the crossing at
2.3 MHz to 4.7 MHz, where a pole at 20 MHz would cost 6.6 to 13.2 degrees, and
the built pole of 40 MHz or more half of that. The margin still measures 82.64
degrees or more (doc/refbuf.rst, Loop stability). At 100 mV of pull the main amplifier's sinks carry about
twice their balance current.

Each figure has a stretch row in ``signoff/refbuf.toml`` and a goal with the
same bounds. A goal sees a bench figure only as the worst corner of a row,
picked against the row's own bounds, so the goals gate and the rows print the
six corners.

The figures below are from ``signoff run signoff/refbuf.toml`` at commit
eda82d1, on the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 20 13 13 13 13 13 13

   * - Figure
     - tt
     - ss_3v0_hot
     - ss_3v0_cold
     - ss_3v6_hot
     - ff_3v6_hot
     - ff_3v6_cold
   * - gain
     - 3.168
     - 3.171
     - 3.201
     - 3.196
     - 3.129
     - 3.163
   * - f3db_mhz
     - 49.36
     - 39.8
     - 55.02
     - 40.2
     - 41.72
     - 58.06
   * - idiode_ua
     - 10.13
     - 10.08
     - 9.735
     - 10.15
     - 10.52
     - 10.31
   * - idd_ua
     - 40.23
     - 40.19
     - 39.66
     - 40.27
     - 40.81
     - 40.47
   * - pull_mv
     - 187.6
     - 212.5
     - 173.9
     - 213.6
     - 205.9
     - 167.0
   * - vcmfb_v
     - 0.9124
     - 0.9484
     - 0.9642
     - 0.9498
     - 0.8494
     - 0.8666
   * - vcmfb_start_v
     - 1.149
     - 1.248
     - 1.172
     - 1.250
     - 1.134
     - 1.064
   * - iunit_ua
     - 9.826
     - 9.772
     - 9.375
     - 9.843
     - 10.27
     - 10.01

On the schematic the pole lies at 49.7 MHz to 71.1 MHz, so the layout's
wiring (71.5 fF in all) lowers it by about a fifth. The DC figures do not
change. A sink unit with its drain at 0.6 V carries about 3 % less than a
finger of MD, because its drain sits 0.3 V lower.

OTA2 tests
~~~~~~~~~~

The test group ``group_ota2`` compares the bench at tt with hand values from
the operating point of the schematic. You can run it with ``tclsh
tests/run.tcl ota2``. Its operating-point deck carries the bench's two sinks
on CMFB, so that their gates load CMFB as in the bench, and prints every
quantity of the capacitance matrix, the overlaps and the junctions of every
device.

For the gain, the tail node divides VCMIN between the pair, MP1 and MP2
mirror with gm(MP2) / (gm(MP1) + gds(MP1) + gds(M2)), and CMFB sees gm(MD)
plus the output conductances of MD, MS and MP2. The test fails beyond 5 %.

Two diode nodes set the bandwidth, CMFB on MD and d2 on MP1. Each node's
capacitance counts every gate, drain, overlap and junction on it, as in
``doc/followers.rst``. The two poles lie close together, so neither alone
gives the -3 dB point. The test solves both nodes together, coupled forward by
gm(MP2) and both ways by the gate-drain capacitances of MP2, and finds where
the gain falls 3 dB below its value at 1 kHz. The test fails beyond 10 %, so
a factor of 2 in a node's conductance or capacitance fails.

.. list-table:: OTA2 hand checks at tt (``tclsh tests/run.tcl ota1 ota2 string cmim`` at commit 47bf9b9, with uncommitted changes in the working tree)
   :header-rows: 1
   :widths: 22 14 40 12 12

   * - Figure
     - Bench
     - Hand value
     - Limit
     - Result
   * - gain
     - 3.168
     - 3.168, from 54.02 uS into MP1, a mirror of 3.886 and 66.26 uS on
       CMFB
     - 5 %
     - passes
   * - f3db_mhz
     - 61.03
     - 62.3, from both nodes below
     - 10 %
     - passes

.. list-table:: Diode nodes of OTA2 at tt, from the same run
   :header-rows: 1
   :widths: 25 25 25 25

   * - Node
     - Conductance
     - Capacitance
     - Pole alone
   * - CMFB
     - 66.26 uS
     - 89.84 fF
     - 117.4 MHz
   * - d2
     - 25.06 uS
     - 45.28 fF
     - 88.1 MHz

The hand value lies 2 % above the bench, in part because it leaves out the
tail node s.

The test also checks both operating points of the bench for an op that stops
short (see OTA1 tests). The VCMS sweep at VCMIN gives CMFB 8.06 uV above the
balance point, within the limit of 0.01 %. A second run of the bench and of
the operating-point deck with ``option reltol=1e-6`` set just before each op
matches the first to every printed digit in all 5 bench values (bal_vcmin,
bal_cmfb, bal_idd, bal_unit and bal_finger) and all 287 device values, with
CMFB at 0.9124221 V and the diode finger at 10.12802 uA in both. The bench
needs no tighter reltol than the default.

OTA2 layout
~~~~~~~~~~~

``refbuf_ota2`` (1426.6 um2) has three tiers. MB:MT and MB:MS, each a 1:2
mirror from ``laret::cascode_mirror``, and MD sit at the bottom, each in its
own ptap ring. The pair from ``laret::diff_pair`` sits above them. MP0 and the
1:4 mirror MP1:MP2 sit at the top in ntap rings tied to VDD. s drops on Metal3
from the pair's source track to the MT output, d1 and d2 rise on Metal3 from
the pair's drain risers, and CMFB leaves MP2 on the right and drops on Metal3
to the MS output and the drain of MD. The pins are labelled on metal. VCMIN
and VCMS sit on the pair's gate risers, CMFB on the MP2 output track, IBIAS on
the MT input track, and VDD and VSS on the rings. The cell passes drc, lvs and
pex, and ``make check-guard-rings`` finds 39 MOS groups, each in a ring of its
own.


.. figure:: images/refbuf_ota2.png
   :width: 60 %

   refbuf_ota2, with the bias mirrors and MD at the bottom, the input pair in
   the middle, and MP0 and MP1:MP2 at the top.

Loop signs
----------

A source follower does not invert, so the differential loop is closed with
IN+ on FBN and IN- on FBP, and the common-mode loop must lower CMFB when the
sensed mid value falls below VCMIN. A loop with the wrong sign latches at a
rail. The test group ``group_loop`` shows both signs before the top level
exists. Its deck ``tests/cases/loop_sign.sp`` joins the schematic netlists of
``refbuf_ota1``, ``refbuf_ota2``, ``refbuf_efn`` and ``refbuf_efp`` with the
plan's RF = 10 kOhm and CF = 50 pF on each gate node, the divider R1 to R4 of
100 kOhm each, and R5 and R6 of 200 kOhm each for the sense. The followers
stand in for the replicas, and each output carries 2 pF. Every bias is an
ideal 10 uA source. The supply ramps from 0 V in 1 us, and the transient runs
for 60 us.

A case settles when REFP - REFN lies within 5 mV of 0.7 V and the mid value
within 10 mV of 1.65 V at 60 us, and neither has moved by more than 0.5 mV
since 55 us. Two more cases swap the inputs of OTA1 or of OTA2 and must not
settle, to show that the test sees a wrong sign.

.. list-table:: Loop deck at 60 us (``tclsh tests/run.tcl`` at commit 7311b11)
   :header-rows: 1
   :widths: 26 15 15 11 11 11 11

   * - Case
     - REFP - REFN (V)
     - Mid value (V)
     - GN (V)
     - GP (V)
     - CMFB (V)
     - Result
   * - tt
     - 0.7006
     - 1.6514
     - 2.352
     - 1.144
     - 0.917
     - settles
   * - ss_3v0_cold
     - 0.7007
     - 1.6535
     - 2.452
     - 1.032
     - 0.975
     - settles
   * - OTA1 inputs swapped, tt
     - 3.2811
     - 1.6470
     - 0.098
     - 3.300
     - 0.903
     - latches
   * - OTA2 inputs swapped, tt
     - 1.0218
     - 0.5142
     - 0.131
     - 0.055
     - 1.129
     - latches

VGP settles at 1.03 V at ss_3v0_cold, as the plan's headroom table predicts,
and OTA1's GP output reaches down to 0.80 V at that corner. The loop's
stability and phase margins are not judged here. They belong to the loop
bench of the whole buffer, which is not built yet.
