Bias generator
==============

``refbuf_bias`` gives the buffer's cells their 10 uA reference currents. The
current is set by the gate-source voltage of one sg13_hv_nmos (MN1, 4 um by
2 um) across a string of six rppd units, so that it follows VGS / R. MN1 runs
near its zero-temperature-coefficient point, where the falling threshold and
the falling mobility cancel, and the current moves by 0.92 to 1.21 times its
tt value over the six corners.

The layout is drawn from the library's primitives and passes the PDK's DRC
and LVS decks. The bench and its goals judge the extracted netlist, and the
test group checks start-up, the loop and compliance on the schematic.

MN1 senses the top of the string (ref) and drives the gate of the follower
MN2 (drive), which holds ref at VGS of MN1. A cascoded PMOS mirror returns the
string current into MN1, so that MN1 and the string carry the same current.
The loop gain through MN1 is about 140, and the mirror's own positive loop is
smaller because gm of MN1 times R is well above 1. The PMOS mirror copies the
reference current at 7/15 into three sources and into the NMOS mirror, which
gives three sinks. Both mirrors are wide-swing cascodes, so every output keeps
its current with 1 V across it at VDD = 3.0 V.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Pin
     - Function
   * - VDD, VSS
     - Supply and ground
   * - IEFN1, IEFN2
     - Sinks for the IBIAS pins of the two ``refbuf_efn`` followers
   * - IEFP1, IEFP2
     - Sources for the IBIAS pins of the two ``refbuf_efp`` followers
   * - IOTA1
     - Sink for the IBIAS pin of ``refbuf_ota1``
   * - IOTA2
     - Source for the IBIAS pin of ``refbuf_ota2``

.. list-table::
   :header-rows: 1
   :widths: 16 16 26 42

   * - Device
     - Type
     - W / L (um)
     - Function
   * - MN1
     - sg13_hv_nmos
     - 4 / 2
     - Sensing device, VGS = I R
   * - MN2
     - sg13_hv_nmos
     - 20 / 1, 2 fingers
     - Follower that drives the string
   * - R1 to R6, RD1, RD2
     - rppd
     - 0.5 / 16 each, b = 0
     - String of about 50.2 kOhm, and a dummy at each end
   * - MP0, MP0C
     - sg13_hv_pmos
     - 15 / 2 and 15 / 1, 15 fingers
     - Reference diode of the PMOS mirror and its cascode
   * - MP1, MP1C
     - sg13_hv_pmos
     - 15 / 2 and 15 / 1, 15 fingers
     - Copy of the string current into MN1
   * - MP2 to MP5, with cascodes
     - sg13_hv_pmos
     - 7 / 2 and 7 / 1, 7 fingers
     - Sources IEFP1, IEFP2 and IOTA2, and the feed of the NMOS mirror
   * - MN3 to MN6, with cascodes
     - sg13_hv_nmos
     - 4 / 2 and 4 / 1, 2 fingers
     - NMOS reference diode, and sinks IEFN1, IEFN2 and IOTA1
   * - MP6, MN7
     - sg13_hv_pmos, sg13_hv_nmos
     - 7 / 2 (7 fingers), 1 / 2
     - Gate of the NMOS cascodes (ncas)
   * - MN8, MP7
     - sg13_hv_nmos, sg13_hv_pmos
     - 4 / 2 (2 fingers), 1 / 1
     - Gate of the PMOS cascodes (pcas)
   * - MS1, MS4
     - sg13_hv_nmos
     - 1 / 1
     - Start-up pull-downs on pgate and pcas
   * - MS2, MS3
     - sg13_hv_nmos, sg13_hv_pmos
     - 1 / 1, 0.35 / 60
     - Start-up sense on ref, and its pull-up
   * - MC1
     - sg13_hv_nmos
     - 4 / 4
     - Compensation capacitor on drive

Layout
------

``layout/refbuf_bias.tcl`` draws the generator in 194.7 um by 41.7 um
(8127 um2). The PMOS mirror takes the top of the cell as one cascode mirror
with five outputs (``laret::cascode_mirror`` with ratio 15:15:7:7:7:7,
fingers of 1 um by 2 um under cascodes of 1 um by 1 um), so MP0 to MP5 share
one row with their centroids near its middle. Its 60 columns set the width,
so the cell is long and low, and you can place it along one edge of the
buffer. Below a routing channel sit, from the left, a PMOS device row with
MP6, MP7 and MS3, the NMOS mirror (ratio 2:2:2:2, fingers of 2 um by 2 um),
an NMOS device row with MN1, MN2, MC1, the start-up devices MS1, MS2 and MS4,
MN8 and MN7, and the string of six rppd units with a dummy at each end.

.. figure:: images/refbuf_bias.png
   :width: 100 %

   refbuf_bias, with the PMOS mirror on top and, below the channel, the
   PMOS row, the NMOS mirror, the NMOS row and the string.

Every net that joins two blocks rises on Metal3 from one of its tracks to a
Metal2 line of the channel, one line each for VSS, ref, kick, drive, ncas,
ngate, pcas and pgate, and the script stops when two such risers come closer
than 0.8 um. The VDD rings are strapped across the channel in Metal1, and the
VSS rings are bridged side by side. The outputs are ports on their tracks
inside the mirrors (IEFP1, IEFP2 and IOTA2 in the PMOS mirror, IEFN1, IEFN2
and IOTA1 in the NMOS mirror), so the top level reaches them from above on
Metal3. The string gets its EXTBlock from ``layout/add_extblock.py`` after
Magic has written the GDS.

MP6 and MN8 only set the cascode gates, so they stand in the device rows
without cascodes, as in the schematic. A version with cascodes on both, which
would have let them join the two mirrors, stopped ngspice on the 100 us ramp
at tt (time step too small at the moment the core turns on) and was not kept.

The cell passes DRC, and LVS with 39 devices and 8 ports (``signoff run
signoff/refbuf.toml --only drc,lvs`` at commit 3e433ec). ``make
check-guard-rings`` finds each of its 159 MOS groups in a ring of its own.

Start-up
--------

A VGS / R reference also has a stable state with no current. The start-up
circuit pulls the PMOS mirror gate (pgate) and the PMOS cascode gate (pcas)
low while ref is near 0 V. Both are needed, because pcas is set by the NMOS
mirror and has no current of its own while the generator is off. The first
schematic pulled only pgate, and it did not start at ss_3v0_cold. Once ref
rises, MS2 pulls the kick node down and the pull-downs turn off. Only MS3 then
draws current, 0.32 uA to 0.91 uA over the six corners. In the operating
point at each corner ``group_bias`` holds MS1 and MS4 below 1 nA and MS3
below 1 uA. Note that MS3 draws the most at ff_3v6_cold, within 10 % of its
limit.

.. list-table:: Start-up circuit in the operating point (``tclsh tests/run.tcl bias`` at commit 3e433ec, with the bias tests changed in the working tree)
   :header-rows: 1

   * - Corner
     - MS3 (uA)
     - MS1 (pA)
     - MS4 (pA)
   * - tt
     - 0.564
     - 0.013
     - 0.012
   * - ss_3v0_hot
     - 0.317
     - 3.4
     - 3.2
   * - ss_3v0_cold
     - 0.524
     - below 0.001
     - below 0.001
   * - ss_3v6_hot
     - 0.479
     - 3.8
     - 3.5
   * - ff_3v6_hot
     - 0.549
     - 22.7
     - 21.6
   * - ff_3v6_cold
     - 0.908
     - below 0.001
     - below 0.001

The bias bench starts the generator on the extracted netlist after its
operating point. It ramps VDD in 2 us and reads every output at 20 us, ramps
it in 100 us and reads at 150 us, and holds VDD at 3.0 V with every node at
0 V and reads at 20 us, each against its own operating point (the held start
against the one at 3.0 V). ``benches/bias_figures.tcl`` prints the largest
output error of each start and the largest error of ref, and a goal holds
each output error within 3 % and ref within 0.5 %.

.. list-table:: Start-up on the extracted netlist (``signoff sim signoff/refbuf.toml bias`` at commit 95080af)
   :header-rows: 1

   * - Corner
     - 2 us ramp (%)
     - 100 us ramp (%)
     - Held at 3.0 V (%)
     - ref (%)
   * - tt
     - 0.0002
     - 0.00004
     - 0.119
     - 0.00007
   * - ss_3v0_hot
     - 0.00002
     - 0.00001
     - 0.030
     - 0.000002
   * - ss_3v0_cold
     - 0.0002
     - 0.0001
     - 0.615
     - 0.0002
   * - ss_3v6_hot
     - 0.00004
     - 0.00004
     - 0.036
     - 0.00004
   * - ff_3v6_hot
     - 0.00003
     - 0.00003
     - 0.011
     - 0.00003
   * - ff_3v6_cold
     - 0.0005
     - 0.0001
     - 0.350
     - 0.0002

After the held start the outputs are still creeping up at 20 us, most at
ss_3v0_cold. The test group runs the same three starts at all six corners
on the schematic, in decks of its own, and passes a start when ref lies
within 0.5 % and every output within 3 % of its operating point. At tt it
also holds the bench's four start figures, run on the schematic, to its own
decks within 0.05 % (0.001 % for ref). On the schematic the held start
leaves 0.908 % at tt, against 0.119 % extracted.

The kept case ``tests/cases/bias_held_off.sp`` holds drive at 0 V through a
1 kOhm switch for 1 us and then releases it. The test runs it at all six
corners, with the start-up circuit and with MS1 to MS4 removed, and the hold
keeps ref below 1 mV in every run. With the start-up circuit the generator
turns on as soon as the switch opens. Every output must then reach 0.9 of the
operating point that the same deck finds after its transient, and the lowest
reaches 0.986. Without the start-up circuit every output must stay below
1 nA for 100 us. It does so at tt and at both cold corners. At the three
125 C corners, leakage charges drive until MN2 conducts, and the generator
turns on by itself, so those three cases are listed misses in
``tests/misses.txt``. At 125 C the case therefore cannot show that the
start-up circuit is needed, but the other three corners show it.

.. list-table:: Held-off case at 100 us (``tclsh tests/run.tcl bias`` at commit 3e433ec, with the bias tests changed in the working tree)
   :header-rows: 1

   * - Corner
     - With start-up, lowest output over its operating point
     - Without start-up, highest output
     - Without start-up, ref through 0.5 V
   * - tt
     - 0.9978
     - 0.74 pA
     - not within 100 us
   * - ss_3v0_hot
     - 0.9987
     - 9.29 uA (listed miss)
     - at 95.8 us
   * - ss_3v0_cold
     - 0.9862
     - 0.003 pA
     - not within 100 us
   * - ss_3v6_hot
     - 0.9899
     - 12.41 uA (listed miss)
     - at 84.6 us
   * - ff_3v6_hot
     - 0.9899
     - 10.52 uA (listed miss)
     - at 20.1 us
   * - ff_3v6_cold
     - 0.9941
     - 3.7 pA
     - not within 100 us

The loop
--------

Without MC1 the loop that holds VGS = I R crossed unity gain near 1.4 GHz
with about 30 degrees of phase margin. MC1 makes drive the dominant pole.
The test group breaks the loop at the gate of MN2, which leaves that gate's
capacitance off drive, so the margins below are slightly optimistic.

.. list-table:: Loop of the VGS = I R core (``tclsh tests/run.tcl`` at commit d8020b0)
   :header-rows: 1

   * - Corner
     - Loop gain
     - Unity gain
     - Phase margin
   * - tt
     - 144
     - 138 MHz
     - 85.2 degrees
   * - ss_3v0_cold
     - 155
     - 153 MHz
     - 84.8 degrees
   * - ff_3v6_hot
     - 122
     - 115 MHz
     - 86.3 degrees

Currents
--------

The bias bench ``benches/bias.sch`` loads each output with a copy of its
user's own input devices, and ``benches/bias_figures.tcl`` prints each output
current, the supply current and each output's ratio to its tt value. The tt
values are constants in the script, so you must update them whenever the
generator's DC point changes, and ``group_bias`` fails when they drift by more
than 0.1 %. Each ratio has a stretch row for 0.8 to 1.25 and a goal on it,
which judge the extracted netlist. The figures below are from ``signoff sim
signoff/refbuf.toml bias --schematic`` at commit d8020b0, and the extracted
netlist gives the same figures to the digits shown (``signoff sim
signoff/refbuf.toml bias`` at commit 95080af), because the extraction adds
only capacitance.

.. list-table::
   :header-rows: 1

   * - Corner
     - IEFN (uA)
     - IEFP (uA)
     - IOTA1 (uA)
     - IOTA2 (uA)
     - Ratio (IEFN)
     - VDD current (uA)
   * - tt
     - 10.04
     - 10.02
     - 10.05
     - 10.02
     - 1.000
     - 104.6
   * - ss_3v0_hot
     - 9.25
     - 9.24
     - 9.26
     - 9.24
     - 0.921
     - 96.1
   * - ss_3v0_cold
     - 9.65
     - 9.63
     - 9.65
     - 9.64
     - 0.961
     - 100.6
   * - ss_3v6_hot
     - 12.09
     - 12.07
     - 12.10
     - 12.07
     - 1.204
     - 125.6
   * - ff_3v6_hot
     - 10.44
     - 10.41
     - 10.45
     - 10.42
     - 1.040
     - 108.6
   * - ff_3v6_cold
     - 10.82
     - 10.78
     - 10.82
     - 10.78
     - 1.078
     - 113.2

The VDD current includes the 30 uA that the three sources deliver, so the
generator itself draws about 75 uA at tt, against the 80 uA of the plan's
budget. With every output held at 1.0 V from its rail at VDD = 3.0 V, each
output stays within 0.16 % of its diode-loaded value.

At tt, VGS of MN1 is 1.0645 V and the string is 50.17 kOhm, so VGS / R is
21.22 uA against 21.47 uA simulated. ``group_bias`` holds the two within 5 %.

Crossings
---------

The bench was also run once outside CI at the crossings of process, resistor
corner, supply and temperature that the sign-off corners leave out, on the
schematic netlist (``PDK=ihp-sg13g2 tclsh benches/bias_crossings.tcl`` at
commit c831b03, with the two crossings of ff and res_wcs at 3.0 V added in the
uncommitted working tree). The script swaps the MOS and rppd corner
libraries, the supply and the temperature in ``build/benches/bias.spice`` and
divides each output by the tt currents held in ``benches/bias_figures.tcl``.
Every crossing that the first run at commit 6a2c035 gave came out the same to
the digits shown. The six outputs of a crossing agree within 0.2 %, so the
table gives the ratio of IEFN1.

.. list-table::
   :header-rows: 1

   * - MOS
     - rppd
     - VDD (V)
     - Temperature (C)
     - IEFN (uA)
     - Ratio
   * - sf
     - typ
     - 3.3
     - 27
     - 10.37
     - 1.033
   * - fs
     - typ
     - 3.3
     - 27
     - 9.69
     - 0.965
   * - sf
     - typ
     - 3.0 and 3.6
     - -40
     - 10.50, 10.51
     - 1.046, 1.047
   * - sf
     - typ
     - 3.0 and 3.6
     - 125
     - 10.14, 10.15
     - 1.010, 1.011
   * - fs
     - typ
     - 3.0 and 3.6
     - -40
     - 9.84, 9.85
     - 0.980, 0.981
   * - fs
     - typ
     - 3.0 and 3.6
     - 125
     - 9.41, 9.43
     - 0.938, 0.939
   * - ff
     - typ
     - 3.0
     - 125
     - 9.05
     - 0.902
   * - ff
     - wcs
     - 3.0 and 3.6
     - 125
     - 7.97, 7.98
     - 0.794, 0.795 (both outside)
   * - ff
     - wcs
     - 3.0 and 3.6
     - -40
     - 8.47, 8.49
     - 0.844, 0.846
   * - ss
     - bcs
     - 3.0
     - 125
     - 12.07
     - 1.202
   * - ss
     - bcs
     - 3.0
     - -40
     - 12.28
     - 1.224

The output current is VGS of MN1 over the rppd string, so a fast MOS corner
and a high sheet resistance both lower it, and the two add at ff with
res_wcs. The two crossings of ff and res_wcs at 125 C, at 3.0 V and at 3.6 V,
are the only ones outside 0.8 to 1.25, at 0.794 to 0.795 on every output. The
supply moves the current there by only 0.1 %. At -40 C the same pair of
corners gives 0.844 to 0.846. ss with res_bcs, where both raise the current,
reaches 1.225 at -40 C. The sign-off corners pair ff only with res_bcs and ss
at 3.0 V only with res_wcs, so their 0.92 to 1.21 is optimistic for a real
die.

The script ran again at commit 95080af, where the bench also starts the
generator, and gave the same currents. Its folders under
``build/crossings/bias`` were then read once more with
``tclsh benches/bias_figures.tcl FOLDER`` for the start figures, which the
crossing table does not print. The generator starts at every crossing. The
held start leaves the most, 2.22 % at sf and -40 C against the 3 % of its
goal, and no ramp leaves more than 0.0005 %.

Current budget
--------------

The whole buffer must draw at most 3.3 mA at every corner. Every cell takes
its bias from the generator, so its current follows the ratio of the output
that feeds it, while the divider and the switched load do not depend on the
bias current. The table gives each branch at the six corners in uA, and the
total in mA.

.. list-table::
   :header-rows: 1
   :widths: 19 17 9 9 9 9 9 9 10

   * - Branch
     - Basis
     - tt
     - ss_3v0_hot
     - ss_3v0_cold
     - ss_3v6_hot
     - ff_3v6_hot
     - ff_3v6_cold
     - Ratio used
   * - refbuf_efn
     - measured, extracted
     - 455.2
     - 419.4
     - 437.5
     - 548.1
     - 473.3
     - 490.6
     - IEFN
   * - refbuf_efp
     - measured, extracted
     - 776.8
     - 716.3
     - 746.6
     - 935.7
     - 807.0
     - 835.7
     - IEFP
   * - REFN replica
     - estimate
     - 227.6
     - 209.7
     - 218.8
     - 274.1
     - 236.7
     - 245.3
     - IEFN
   * - REFP replica
     - estimate
     - 388.4
     - 358.2
     - 373.3
     - 467.9
     - 403.5
     - 417.9
     - IEFP
   * - refbuf_ota1
     - measured, extracted
     - 156.1
     - 143.8
     - 149.9
     - 187.9
     - 162.3
     - 168.1
     - IOTA1
   * - refbuf_ota2
     - measured, extracted
     - 40.2
     - 37.1
     - 38.7
     - 48.5
     - 41.8
     - 43.3
     - IOTA2
   * - refbuf_bias, MS3 included
     - measured, schematic and extracted
     - 74.5
     - 68.4
     - 71.7
     - 89.4
     - 77.4
     - 80.9
     - none, measured at each corner
   * - Divider and common-mode resistors
     - estimate
     - 13
     - 13
     - 13
     - 13
     - 13
     - 13
     - none
   * - Switched load, 2 pF
     - estimate
     - 84
     - 84
     - 84
     - 84
     - 84
     - 84
     - none
   * - Total (mA)
     -
     - 2.22
     - 2.05
     - 2.13
     - 2.65
     - 2.30
     - 2.38
     -

The tt currents of the followers are iq_enhanced_n_ua and iq_enhanced_p_ua of
the compare bench on the extracted netlists (``signoff run
signoff/refbuf.toml`` at commit 7045019, see doc/followers.rst). Those of the
amplifiers are idd_ua of their benches on the extracted netlists (``signoff
run signoff/refbuf.toml`` at commit 27b3434 for OTA1 and eda82d1 for OTA2,
see doc/amplifiers.rst). Each of these includes its cell's 10 uA reference.
The generator's row is the VDD current of the bias bench less the currents
of its three sources (IEFP1, IEFP2 and IOTA2), which the cells they feed
already count. Its figures and the ratios come from the table under Currents
(``signoff sim signoff/refbuf.toml bias --schematic`` at commit d8020b0, the
same on the extracted netlist at commit 95080af). The row contains MS3, 0.564 uA at tt and at most 0.908 uA (see Start-up).

Each branch that the generator feeds is its tt current times the ratio of its
own output at the corner. This leaves out how the cells' own currents move
over the corners with an ideal 10 uA reference, which is at most 1.5 % on the
compare bench and the amplifier benches.

The replicas are not built yet, so each is estimated as half of its output
follower. The divider and common-mode resistors are estimated by hand from
the values in ``tests/cases/loop_sign.sp``. R3 and R4 (200 kOhm) carry 10 uA
from FBP at 2.0 V to VSS, and R1 and R2 carry 3 uA from FBN at 1.3 V into
VREFIN at 0.7 V. R5 and R6 only pass current between the two outputs. The
switched load takes 1.4 pC in every period at 60 MHz, about 84 uA.

The worst corner is ss_3v6_hot, where every ratio is 1.204 to 1.205 and the
buffer draws about 2.65 mA, 0.65 mA below the 3.3 mA limit. With CL = 4 pF
the load doubles and the total becomes 2.73 mA. At a ratio of 1.25, the edge
of the allowed spread, the buffer with the 2 pF load would draw about
2.75 mA.

The whole buffer now exists as a schematic, and its settle bench measures
2.242 mA at tt and 2.698 mA at ss_3v6_hot while it drives the load
(doc/refbuf.rst). In its operating point at tt the replicas draw 234.5 uA and
492.8 uA, about 110 uA more than the estimate above, because the REFP replica
keeps part of its chain at full current.
