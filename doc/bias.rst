Bias generator
==============

``refbuf_bias`` gives the buffer's cells their 10 uA reference currents. The
current is set by the gate-source voltage of one sg13_hv_nmos (MN1, 4 um by
2 um) across a string of six rppd units, so that it follows VGS / R. MN1 runs
near its zero-temperature-coefficient point, where the falling threshold and
the falling mobility cancel, and the current moves by 0.92 to 1.21 times its
tt value over the six corners.

The cell exists as a schematic with its bench and tests. Its layout is not
drawn yet, so every figure below is from the schematic netlist.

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

Start-up
--------

A VGS / R reference also has a stable state with no current. The start-up
circuit pulls the PMOS mirror gate (pgate) and the PMOS cascode gate (pcas)
low while ref is near 0 V. Both are needed, because pcas is set by the NMOS
mirror and has no current of its own while the generator is off. The first
schematic pulled only pgate, and it did not start at ss_3v0_cold. Once ref
rises, MS2 pulls the kick node down and the pull-downs turn off. Only MS3 then
draws current, about 0.56 uA at tt (not checked at the other corners).

The test group ``group_bias`` starts the generator at all six corners from a
VDD ramp of 2 us, from one of 100 us, and from VDD held at 3.0 V with every
node at 0 V. A start passes when ref lies within 0.5 % and every output within
3 % of its operating point. The kept case ``tests/cases/bias_held_off.sp``
holds drive at 0 V for 1 us and then releases it at tt. With the start-up
circuit the generator turns on, and with MS1 to MS4 removed every output
stays below 1 nA for 100 us.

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
which judge the schematic until the layout exists. The figures below are from
``signoff sim signoff/refbuf.toml bias --schematic`` at commit d8020b0.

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
schematic netlist (``tclsh benches/bias_crossings.tcl`` at commit 6a2c035,
after ``make netlists benches``). The script swaps the MOS and rppd corner
libraries, the supply and the temperature in ``build/benches/bias.spice`` and
divides each output by the tt currents held in ``benches/bias_figures.tcl``.
The six outputs of a crossing agree within 0.2 %, so the table gives the
ratio of IEFN1.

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
     - 3.6
     - 125
     - 7.98
     - 0.795 (outside)
   * - ff
     - wcs
     - 3.6
     - -40
     - 8.49
     - 0.846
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
res_wcs. That crossing at 3.6 V and 125 C is the only one outside 0.8 to
1.25, at 0.794 to 0.795 on every output. ss with res_bcs, where both raise the
current, reaches 1.225 at -40 C. ff with res_wcs at 3.0 V was not run. The
sign-off corners pair ff only with res_bcs and ss at 3.0 V only with res_wcs,
so their 0.92 to 1.21 is optimistic for a real die.

Not done yet: the layout, the whole buffer's current budget written again from
these figures, and the kept case at corners other than tt.
