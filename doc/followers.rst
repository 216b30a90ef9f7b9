Enhanced followers
==================

The buffer drives its outputs through two enhanced (dynamically biased) source
followers, after the paper "A reference buffer used in high-speed
high-precision pipelined ADC" (section 2.2). ``refbuf_efn`` drives REFN at
1.3 V with an sg13_hv_nmos follower, and ``refbuf_efp`` drives REFP at 2.0 V
with an sg13_hv_pmos follower in its own NWell tied to REFP. Each follower
senses its own drain current and turns it into extra pull current in the
direction where a plain follower is weak.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Pin
     - Function
   * - VDD, VSS
     - Supply and ground
   * - VG
     - Gate of the follower, driven through the RC filter from the main
       amplifier (VGN for refbuf_efn, VGP for refbuf_efp)
   * - IBIAS
     - Reference current of 10 uA, pulled out of the pin for refbuf_efn and
       pushed into it for refbuf_efp
   * - OUT
     - REFN or REFP

How the chain works
-------------------

In ``refbuf_efn`` the follower M1 has its gate on VG and its source on OUT.
The diode-connected PMOS M3 in its drain carries the follower current I1. M4
copies k I1 into the diode M5, and M6 takes that current out of the M7 node.
The source MB1, whose gate is filtered from IBIAS by MR and MC, feeds the
fixed current IFIX into the same node, so the diode M7 carries IFIX - k I1,
and the sink M2, n times M7, pulls

    I2 = n (IFIX - k I1)

out of OUT. At rest I1 = I2 = n IFIX / (1 + n k). When the load pulls OUT
up, I1 falls, I2 rises towards n IFIX, and the pull-down slews with
(1 + n k) times the quiescent current. ``refbuf_efp`` is the same circuit with
every device type and rail exchanged, so its chain adds pull-up current when
the load pulls REFP down. The product n k is the dynamic-bias mirror ratio.

The chain closes a local loop of gain n k around the output node. With a load
CL the loop is of second order, and it is well damped only while the chain's
equivalent pole wX (one over the sum of the time constants of the M3, M5 and
M7 nodes, with every gate, drain and wiring capacitance counted) is at least
2 gm1 (1 + n k) / CL. The rule must hold with CL = 2 pF and with 4 pF. With CL
disconnected, as in phase 1, the output carries only a fraction of a
picofarad, which is near the point of least damping.

When I1 overshoots above IFIX / k, M6 takes all of IFIX, and M7 and M2 turn
off. The chain then restarts from zero once I1 falls again, which shows as an
overshoot on recovery after the output is pulled against the follower's weak
direction.

Sizes
-----

Every chain device is short (L = 0.45 um, or the PMOS minimum of 0.4 um for
M3 and M4 of ``refbuf_efn``), so that the chain stays fast. The widths are
totals over the fingers (ng) and copies (m) of each device.

.. list-table:: refbuf_efn
   :header-rows: 1
   :widths: 12 16 22 50

   * - Device
     - Type
     - W / L (um)
     - Function
   * - M1
     - sg13_hv_nmos
     - 32 / 0.45, 4 fingers
     - Follower, I1 = 200 uA
   * - M3
     - sg13_hv_pmos
     - 16 / 0.4, 8 fingers
     - Diode that senses I1
   * - M4
     - sg13_hv_pmos
     - 8 / 0.4, 4 fingers
     - Copies k I1 with k = 1/2
   * - M5, M6
     - sg13_hv_nmos
     - 1.5 / 0.45 each
     - Take k I1 out of the M7 node
   * - M7
     - sg13_hv_nmos
     - 1 / 0.45
     - Diode, IFIX - k I1 = 40 uA
   * - M2
     - sg13_hv_nmos
     - 5 / 0.45, 5 fingers
     - Sink, n = 5
   * - MB0
     - sg13_hv_pmos
     - 0.35 / 0.7
     - Diode of the 10 uA reference
   * - MR, MC
     - sg13_hv_nmos, sg13_hv_pmos
     - 0.3 / 10 and 20 / 10
     - Low-pass filter (about 0.4 MOhm and 0.9 pF) on the gate of MB1
   * - MB1
     - sg13_hv_pmos
     - 4.9 / 0.7, 14 fingers
     - IFIX = 140 uA

.. list-table:: refbuf_efp
   :header-rows: 1
   :widths: 12 16 22 50

   * - Device
     - Type
     - W / L (um)
     - Function
   * - M1
     - sg13_hv_pmos
     - 120 / 0.45, 12 fingers
     - Follower in its own NWell tied to OUT, I1 = 300 uA
   * - M3
     - sg13_hv_nmos
     - 20 / 0.45, 2 fingers
     - Diode that senses I1
   * - M4
     - sg13_hv_nmos
     - 11 / 0.45
     - Copies k I1 with k = 0.55 by width (about 0.6 at the operating
       point, because M4 sits at a higher drain voltage than M3)
   * - M5, M6
     - sg13_hv_pmos
     - 8 / 0.45 each, 2 fingers
     - Push k I1 into the M7 node
   * - M7
     - sg13_hv_pmos
     - 6 / 0.45
     - Diode, IFIX - k I1 = 100 uA
   * - M2
     - sg13_hv_pmos
     - 6 / 0.45, m = 3
     - Pull-up, n = 3
   * - MB0, MB2
     - sg13_hv_nmos
     - 2 / 1 and 3 / 0.45
     - Stacked diodes of the 10 uA reference
   * - MB1, MB3
     - sg13_hv_nmos
     - 2 / 1, m = 29, and 12 / 0.45
     - Cascoded IFIX source, IFIX = 290 uA
   * - MC1, MC2
     - sg13_hv_nmos
     - 40 / 5, 4 fingers, m = 6 and m = 3
     - Bypass capacitors (about 4.5 pF and 2.4 pF) on the two bias gates

The IBIAS pin sits at 0.9 V to 2.1 V on ``refbuf_efn`` and at 1.6 V to 2.0 V
on ``refbuf_efp`` over the corners, so the bias generator's output must work
with about 1 V across it at VDD = 3.0 V.

The bias input
--------------

The M7 node swings by several hundred millivolts in every phase 2. A plain
mirror from a 10 uA diode couples that swing through the gate-drain
capacitance of the IFIX source into the high-impedance reference node, and
the mirror ratio multiplies it. The reference then recovers with a time
constant of tens of nanoseconds, and the output carries a slow tail from one
phase to the next. With the plan's start values and a plain 1:15 or 1:30
mirror, the follower bench left 1106 uV (REFN) and 1870 uV (REFP) at the end
of phase 2 at ss_3v0_hot (``signoff run signoff/refbuf.toml`` with the cells
of commit 5a5bb88 and the bench of commit 4d84362). Replacing IFIX by an
ideal source removed the tail.

``refbuf_efn`` therefore filters the gate of its IFIX source with MR and MC,
and ``refbuf_efp`` cascodes its source and bypasses both bias gates with MOS
capacitors. The cascoded form of commit 5a5bb88 (two stacked 2 um by 1 um
PMOS diodes) left the IBIAS pin of ``refbuf_efn`` near 0 V and its cascode
out of saturation at ss_3v0_hot in the sizing study, so that cell uses the
filter instead. The bypass
capacitors of ``refbuf_efp`` charge a little from the kicks of every phase,
so its error creeps over the first tens of periods.

Derivation
----------

The sizes follow the plan's order. The operating points below are from
``tclsh benches/follower_op.tcl`` and the node poles from ``tclsh
tests/run.tcl`` (group ``chain``), both at commit a5655f5, on the schematic
netlists with OUT held at its voltage and the gate set for zero output
current.

1. gm1 follows from the follower's width and I1, which the headroom at
   VDD = 3.0 V bounds. On ``refbuf_efn`` the gate must stay at or below
   2.55 V, because the main amplifier's PMOS cascode load needs 0.45 V. With
   W = 32 um and I1 = 200 uA, gm1 is 1.79 mS at tt and 1.42 mS at
   ss_3v0_hot, and the gate sits at 2.35 V (tt), 2.445 V (ss_3v0_cold) and
   2.472 V (ss_3v0_cold with the bias current at 1.25 times). M1 keeps
   0.28 V above VDSAT at ss_3v0_hot (0.18 V at 1.25 times). The plan's 60 um
   was narrowed because M1's drain sits on the M3 node. On ``refbuf_efp``
   the gate must stay at or above 0.45 V. With W = 120 um and I1 = 300 uA,
   gm1 is 2.10 mS at tt and 1.80 mS at ss_3v0_hot, and the gate sits at
   1.14 V (tt) and 0.994 V at its lowest (ss_3v0_cold, 1.25 times).
2. n k follows from the slew need. A 2 pF load brings 1.4 pC in every
   phase 2 and a 4 pF load 2.8 pC. ``refbuf_efn`` uses n k = 2.5, so its
   pull-down reaches n IFIX = 700 uA. ``refbuf_efp`` uses n k = 2 (900 uA
   of pull-up) in place of the plan's 1, because with n k = 1 a 4 pF load
   was still several millivolts away at the end of phase 2 in the sizing
   study, whose scratch decks were not kept.
3. n and the current density of M2 and M7 follow from the damping rule at
   ss, 125 C. ``refbuf_efn`` runs M7 and M2 at 40 uA/um with n = 5, where the
   M7 node was fastest. ``refbuf_efp`` runs M7 at 17 uA/um with n = 3,
   because a denser M7 leaves M2 too little drain voltage at the 900 uA
   peak at ss_3v0_hot.
4. IFIX and k I1 follow: 140 uA and 100 uA on ``refbuf_efn`` (M7 at 40 uA),
   283 uA and 180 uA on ``refbuf_efp`` (M7 at 100 uA).

.. list-table:: Chain node poles, by hand from the operating point
   :header-rows: 1
   :widths: 20 14 14 14 14 24

   * - Cell, corner
     - M3 node
     - M5 node
     - M7 node
     - Equivalent
     - Rule at 2 pF and 4 pF
   * - refbuf_efn, tt
     - 2.69 GHz
     - 5.51 GHz
     - 1.77 GHz
     - 0.894 GHz
     - 1.000 and 0.500 GHz
   * - refbuf_efn, ss_3v0_hot
     - 2.24 GHz
     - 4.37 GHz
     - 1.43 GHz
     - 0.729 GHz
     - 0.789 and 0.395 GHz
   * - refbuf_efp, tt
     - 3.57 GHz
     - 2.37 GHz
     - 0.97 GHz
     - 0.576 GHz
     - 0.884 and 0.442 GHz
   * - refbuf_efp, ss_3v0_hot
     - 2.88 GHz
     - 1.93 GHz
     - 0.83 GHz
     - 0.481 GHz
     - 0.757 and 0.379 GHz

Each node's capacitance counts every gate, drain, overlap and junction on
it, from the operating point's capacitance matrix. The test compares the phase
lag of an AC run through the chain at the equivalent pole with the sum of the
node lags, within 20 %. The rule is computed with the width ratios n and k.
It holds at 4 pF on both cells and misses at 2 pF, by 8 % on ``refbuf_efn``
and by 36 % on ``refbuf_efp`` at ss_3v0_hot. The small-signal chain gain is
lower than n k by width (2.0 in place of 2.5 and 1.35 in place of 1.65 at tt,
from the output impedance test in group ``follower``), and with it the rule
holds on ``refbuf_efn`` and still misses on ``refbuf_efp``. The overshoot
limits, which the rule is there to protect, hold on both cells (see
Results), so the miss on ``refbuf_efp`` is recorded here rather than
bought back with current.

Current
-------

.. list-table:: Cell current including the 10 uA reference (uA)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Cell
     - tt
     - ss_3v6_hot
     - ss_3v6_hot, bias 0.8 to 1.25
     - ff_3v6_hot
     - ff_3v6_hot, bias 0.8 to 1.25
   * - refbuf_efn
     - 453
     - 449
     - 360 to 558
     - 460
     - 371 to 571
   * - refbuf_efp
     - 775
     - 777
     - 618 to 975
     - 766
     - 608 to 963

The plan's restart sinks of 10 uA are not drawn, because the load never
pulls an output against its follower's strong direction (see Recovery).
With replicas at half of each follower, the main amplifier at 180 uA, OTA2 at
40 uA, the bias generator at 80 uA and the divider at 25 uA, the buffer draws
about 2.2 mA at tt. At 1.25 times the bias current (ss_3v6_hot or ff_3v6_hot,
the edge of the plan's allowed spread), the followers and replicas draw about
2.30 mA, the other branches about 0.40 mA, and the switched load 0.08 mA, so
about 2.8 mA against the 3.3 mA limit.

Follower bench
--------------

The testbench ``benches/follower.sch`` drives both cells from ideal gate
sources, each set by a servo and then held, so that REFN sits at 1.3 V and
REFP at 2.0 V. Each output drives its own copy of the load model: a 60 MHz
clock with two non-overlapping phases (0.25 ns gaps, 50 ps edges), CL
charged to the opposite reference in phase 1 and connected to the output in
phase 2, through switches of 20 Ohm and 1 GOhm. The transient runs six
warm-up periods and four measured ones with a fixed 20 ps step. Three more
transients step the gate by 10 mV with CL held on the output and with CL
disconnected, and pull the output 100 mV against its follower for 20 ns. An
AC run gives the output impedance with CL held on the output. The script
``benches/follower_figures.tcl`` reads what the deck writes and prints the
figures below.

A source that a transient does not use is held at a constant level.
``Vpull``, ``Vstep_n`` and ``Vstep_p`` are dc sources, and ``alter`` gives
each one a pulse only for the run that needs it. After the clock run the
phase sources are altered to a pulse that starts after the end of the run,
because ``alter`` cannot take a pulse off a source. Do not hold a source with
a short idle pulse. The 2 ns pulses that the deck used up to commit 087857a
put breakpoints 0.1 ps to 0.2 ps before four clock edges (see Idle sources
and run time).

One run on the schematic at tt takes about 6 s. ``signoff sim
signoff/refbuf.toml follower`` runs the bench on the extracted cells at tt,
ss_3v0_cold and ss_3v0_hot with 2 pF and 4 pF, which takes 91 s to 151 s a
run and about 4 minutes with ``-j 3``.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Measure
   * - err_n_uv, err_p_uv
     - Largest abs(V(OUT) - V0) in the last 0.5 ns of every measured phase 2,
       V0 being the mean over the 50 ns before the clock
   * - err4n4_n_uv, err4n4_p_uv
     - Largest abs(V(OUT) - V0) at 4.4 ns into a measured phase 2
   * - settle_n_ns, settle_p_ns
     - Last exit from the 341.8 uV band in the first measured phase 2
   * - iq_n_ua, iq_p_ua
     - Supply current of the cell before the clock, reference included
   * - os_n_pct, os_p_pct
     - Overshoot after a 10 mV gate step with CL held on the output, the
       worse of the up and the down step
   * - os0_n_pct, os0_p_pct
     - The same with CL disconnected
   * - rec_n_pct, rec_p_pct
     - Overshoot past V0 after a 100 mV pull against the follower (REFN down,
       REFP up) is released, in % of 100 mV
   * - zpk_n_ohm, fpk_n_mhz (and _p_)
     - Peak of the output impedance from 1 MHz to 10 GHz and its frequency

The project's own rows in ``signoff/refbuf.toml`` hold each side's error at
2 pF to 341.8 uV, its overshoot to 5 % at 2 pF and 4 pF and to 20 % with CL
disconnected, at tt, ss_3v0_cold and ss_3v0_hot. Every row
holds on both extracted cells, follower_overshoot_n since the chain mirrors
of ``refbuf_efn`` were redrawn with their gates on top (see Chain node
wiring).

Bench tests
~~~~~~~~~~~

The test group ``follower`` checks the figures script on synthetic
waveforms, and checks the bench on the schematic at tt against a deck of its
own, against hand estimates and on two old sizings (see Kept cases). To run
it, enter this from the project root::

    make build/benches/follower.spice build/netlist/refbuf_efn.spice \
        build/netlist/refbuf_efp.spice
    tclsh tests/run.tcl follower

The group takes about 25 s. The figures in this section are from ``tclsh
tests/run.tcl follower chain`` at commit 087857a, with the changes to the
bench and its tests not yet committed in the working tree. All 72 cases of
the two groups passed.

Each case of ``tests/cases/follower_figures.txt`` writes piecewise-linear
tables in place of the deck's and names the figures that the script must
print, or the words of its failure. The quiet outputs sit 40 uV below (REFN)
and 30 uV above (REFP) the servo targets and step by 2 mV just after the
clock edge, and every later waveform is built on that V0. A script that
takes V0 from the target, or from a window that runs past the clock,
therefore misses the expected errors. Two patched copies of the script, not
kept, show this. With V0 replaced by 1.3 V and 2.0 V, 15 synthetic cases
failed, and so did the four comparisons with the own deck below. With the
50 ns window moved 0.5 ns past the clock, 15 synthetic cases failed. With
the cases and the group of commit 087857a, both copies passed every case.

The deck ``tests/cases/follower_apart.sp`` measures the errors of both cells
without the bench's code. It has its own load (switch conductances that
follow the phase voltages from 1 nS to 20 Ohm, into its own 2 pF), its own
clock (a period of 1/60 MHz, phase 1 from 100 ns) and its own gate setting
(operating points repeated until the unloaded outputs sit at 1.3 V and
2.0 V), and it takes every figure with ``meas``. The test holds the bench's
errors within 20 % of the deck's.

.. list-table:: Bench and own deck at tt, 2 pF (uV)
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - Bench
     - Own deck
     - Own deck, CL halved
   * - err_n_uv
     - 4.127
     - 4.049
     - 1.976
   * - err_p_uv
     - 7.946
     - 7.905
     - 3.309
   * - err4n4_n_uv
     - 1.75
     - 1.974
     - 0.924
   * - err4n4_p_uv
     - 90.09
     - 85.63
     - 3.042

The last column is from a copy of the own deck with ``cl=1p``, run by the
group in a copy of the same working tree, and all four comparisons failed
with it. Note that the REFN error crosses zero near 4.4 ns, so err4n4_n_uv
moves most with small changes of timing.

The group also runs the operating point of each cell with OUT held at its
voltage (``follower::op_deck``), and holds iq_n_ua and iq_p_ua within 1 % of
the currents of the devices, and the bench's abs(Z) at 1 MHz within 10 % of
1 / ((gm1 + gmb1) (1 + n k) + gds2). The settling time is compared with a
hand estimate. In phase 2, CL brings a step of 0.7 V and turns M1 off, so
the chain pulls with n IFIX until abs(Z) n IFIX covers what is left of the
step (VL). The output then settles with the time constant abs(Z) CL, with
abs(Z) taken at 1 MHz:

    t = abs(Z) CL ((0.7 V - VL) / VL + ln(VL / 341.8 uV))

Both parts scale with CL, so the estimate for a halved or doubled CL lies a
factor of 2 away, and the test holds settle_n_ns and settle_p_ns within 25 %.

.. list-table:: Settling by hand at tt, 2 pF
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Cell
     - n IFIX
     - VL
     - abs(Z) CL
     - Estimate
     - Bench
   * - refbuf_efn
     - 705 uA
     - 113.6 mV
     - 0.322 ns
     - 3.534 ns
     - 3.243 ns
   * - refbuf_efp
     - 851 uA
     - 160.5 mV
     - 0.377 ns
     - 3.586 ns
     - 3.471 ns

A doubled CL in the bench fails this comparison (settle_n_ns 7.018 ns and
settle_p_ns 6.847 ns in a copy of the deck with ``cload=4p``). A halved CL
does not, because with 1 pF the chain rings (os_p_pct 11.4 %) and
settle_p_ns stays at 3.381 ns. That fault is caught by the own deck, since
the bench's errors then fall to 2.053 uV and 3.338 uV, and at 4.4 ns to
0.770 uV and 2.323 uV. Both copies of the bench were run by hand in the
same working tree.

Idle sources and run time
~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are from the deck of commit 087857a, with its 2 ns idle
pulses, and from the working tree with the idle sources held at dc. Each
deck was run by hand with ngspice on the schematic at tt and read with
``tclsh benches/follower_figures.tcl``.

.. list-table:: Follower bench on the schematic at tt, 2 pF
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - 2 ns idle pulses (087857a)
     - Sources held at dc
   * - err_n_uv, err_p_uv
     - 4.128, 7.946
     - 4.127, 7.946
   * - err4n4_n_uv, err4n4_p_uv
     - 1.761, 90.04
     - 1.750, 90.09
   * - settle_n_ns, settle_p_ns
     - 3.243, 3.471
     - 3.243, 3.471
   * - iq_n_ua, iq_p_ua
     - 455.2, 776.8
     - 455.2, 776.8
   * - os_n_pct, os_p_pct
     - 0.6769, 2.615
     - 0.6798, 2.617
   * - os0_n_pct, os0_p_pct
     - 2.810, 3.426
     - 2.844, 3.439
   * - rec_n_pct, rec_p_pct
     - 1.927, 8.354
     - 1.925, 8.354
   * - zpk_n_ohm, fpk_n_mhz
     - 161.1, 4.365
     - 161.1, 4.365
   * - zpk_p_ohm, fpk_p_mhz
     - 189.3, 173.8
     - 189.3, 173.8
   * - Run time
     - 7.1 s to 7.3 s
     - 6.0 s to 6.1 s

The largest change, 1.2 % on os0_n_pct, is numerical. With a 5 ps grid in
place of 20 ps, the two decks give 2.804 % and 2.805 %.

On the extracted cells, ``signoff sim signoff/refbuf.toml follower -j 3``
was run before and after the change in the same working tree. No figure of
the six runs moved by more than 0.5 %, apart from os_n_pct and os_p_pct at
4 pF, which stay below 0.0002 % in both. The runs took 109 s to 186 s
before and 91 s to 151 s after, and the whole command 5 min 2 s and 4 min
5 s. In a timed copy of the tt, 2 pF deck that signoff wrote, the held
sources take the clock run from 14,960 time points to 12,206, against the
11,350 of the 20 ps grid alone, and the deck from 122 s to 98 s. The rest of
the time is the fixed 20 ps step on the extracted netlists, at about six
Newton iterations a point.

Results
-------

The figures are from ``signoff run signoff/refbuf.toml`` at commit 4d84362,
on the schematic netlists.

.. list-table:: refbuf_efn (REFN)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt, 2 pF
     - ss_3v0_cold, 2 pF
     - ss_3v0_hot, 2 pF
     - tt, 4 pF
     - ss_3v0_cold, 4 pF
     - ss_3v0_hot, 4 pF
   * - err_n_uv
     - 4.1
     - 4.8
     - 6.4
     - 122.9
     - 70.9
     - 908.7
   * - err4n4_n_uv
     - 1.8
     - 3.8
     - 22.8
     - 31,320
     - 28,750
     - 57,810
   * - settle_n_ns
     - 3.24
     - 3.16
     - 3.60
     - 7.02
     - 6.79
     - 8.08
   * - iq_n_ua
     - 455.2
     - 453.6
     - 451.0
     - 455.2
     - 453.6
     - 451.0
   * - os_n_pct
     - 0.68
     - 0.69
     - 0.28
     - 0.00
     - 0.00
     - 0.00
   * - os0_n_pct
     - 2.81
     - 2.86
     - 2.59
     - 2.81
     - 2.86
     - 2.59
   * - rec_n_pct
     - 1.93
     - 3.32
     - 0.67
     - 0.01
     - 0.01
     - 0.01

.. list-table:: refbuf_efp (REFP)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt, 2 pF
     - ss_3v0_cold, 2 pF
     - ss_3v0_hot, 2 pF
     - tt, 4 pF
     - ss_3v0_cold, 4 pF
     - ss_3v0_hot, 4 pF
   * - err_p_uv
     - 7.9
     - 6.2
     - 10.0
     - 112.8
     - 95.5
     - 550.4
   * - err4n4_p_uv
     - 90.0
     - 50.5
     - 87.2
     - 17,830
     - 17,050
     - 34,300
   * - settle_p_ns
     - 3.47
     - 3.39
     - 4.01
     - 6.85
     - 6.76
     - 7.95
   * - iq_p_ua
     - 776.8
     - 780.0
     - 779.6
     - 776.8
     - 780.0
     - 779.6
   * - os_p_pct
     - 2.62
     - 2.14
     - 2.09
     - 0.00
     - 0.00
     - 0.00
   * - os0_p_pct
     - 3.43
     - 3.26
     - 3.11
     - 3.43
     - 3.26
     - 3.11
   * - rec_p_pct
     - 8.35
     - 9.44
     - 5.03
     - 0.02
     - 0.04
     - 0.02

Each side alone settles to within 11 uV of V0 with 2 pF at every corner
run, against the 341.8 uV of the settling row, and both overshoot limits
hold. The steps are measured through the 20 Ohm switch, which adds some
damping. With 4 pF the error at ss_3v0_hot is 909 uV on REFN and 550 uV on
REFP, above the 341.8 uV that the stretch row for the heavy load asks of the
whole buffer at that corner. Both sides spend about 4 ns slewing 2.8 pC
there, and the tail that follows is set by gm1 (1 + n k) against 4 pF, so
more current or a faster chain would be needed to close it.

The CI form starts measuring after six periods. A run with 64 warm-up
periods (the deck of the ss_3v0_hot, 2 pF run above with ``let warmup = 64``,
run by hand on the same commit) gave 17.5 uV on REFN and 11.1 uV on REFP,
because the bias filters of both cells charge a little from every phase 2.

With CL held on the output the output impedance is flat from 1 MHz. Its
largest value is a shallow rise of a few percent at 2 MHz to 5 MHz, where the
bias filter acts (161 Ohm on REFN and 189 Ohm on REFP at tt). REFP also shows
a peak of 189.3 Ohm at 174 MHz at tt, less than 1 % above its low-frequency
value.

Halved ratios
-------------

The planted fault of DR-2 (doc/design_review.rst) halves n in both followers
and leaves IFIX and k as they are. The patch
``tests/faults/halve_n_followers.patch`` narrows every finger of M2 in the
schematic and the layout together, to five fingers of 0.5 um on ``refbuf_efn``
(n = 2.5) and three copies of 3 um on ``refbuf_efp`` (n = 1.5). Both patched
cells pass the drc and lvs checks (``signoff run signoff/refbuf.toml --only
drc,lvs`` on the patched copy of commit bdb92be). The study case
``tests/cases/halve_k_followers.patch`` halves k in the schematics only
(k = 1/4 on ``refbuf_efn`` and 0.275 on ``refbuf_efp``), and LVS fails on a
tree that carries it.

To run the study, enter this from the project root::

    benches/study.sh ratio

For each variant the script copies the committed tree to
build/study/ratio/VARIANT, applies the patch, builds the netlists and benches,
and runs the follower bench on the schematic at the six corners with 2 pF,
four runs at a time. It prints the table below and exits with an error when a
run fails or a figure is missing. A missed follower row still counts as a good
run. The figures are from its run at commit 1d43239, which took about a
minute on eight cores.

.. list-table:: Follower bench on the schematic, 2 pF (uV and uA)
   :header-rows: 1
   :widths: 12 14 12 12 13 13 12 12

   * - Variant
     - Corner
     - err_n_uv
     - err_p_uv
     - err4n4_n_uv
     - err4n4_p_uv
     - iq_n_ua
     - iq_p_ua
   * - Nominal
     - tt
     - 4.133
     - 7.949
     - 1.761
     - 90.04
     - 455.2
     - 776.8
   * - Nominal
     - ss_3v0_hot
     - 6.358
     - 9.951
     - 22.83
     - 87.16
     - 451.0
     - 779.6
   * - Nominal
     - ss_3v0_cold
     - 4.757
     - 6.221
     - 3.823
     - 50.53
     - 453.6
     - 780.0
   * - Nominal
     - ss_3v6_hot
     - 4.689
     - 11.05
     - 2.841
     - 211.0
     - 453.7
     - 778.8
   * - Nominal
     - ff_3v6_hot
     - 4.047
     - 9.424
     - 0.8999
     - 226.1
     - 457.5
     - 773.0
   * - Nominal
     - ff_3v6_cold
     - 2.896
     - 5.737
     - 2.797
     - 22.52
     - 457.9
     - 767.6
   * - n halved
     - tt
     - 44.45
     - 39.4
     - 26,710
     - 10,110
     - 381.8
     - 653.1
   * - n halved
     - ss_3v0_hot
     - 384.1
     - 235.0
     - 50,190
     - 23,180
     - 376.8
     - 646.0
   * - n halved
     - ss_3v0_cold
     - 27.49
     - 31.53
     - 27,220
     - 9503.0
     - 377.6
     - 650.9
   * - n halved
     - ss_3v6_hot
     - 246.1
     - 128.6
     - 41,320
     - 17,050
     - 380.8
     - 652.9
   * - n halved
     - ff_3v6_hot
     - 121.3
     - 79.59
     - 30,280
     - 13,910
     - 386.3
     - 652.1
   * - n halved
     - ff_3v6_cold
     - 7.494
     - 15.35
     - 16,530
     - 5502.0
     - 384.9
     - 653.5
   * - k halved
     - tt
     - 3.632
     - 6.608
     - 27.84
     - 3.578
     - 537.3
     - 859.6
   * - k halved
     - ss_3v0_hot
     - 6.039
     - 7.427
     - 655.7
     - 56.54
     - 528.5
     - 859.5
   * - k halved
     - ss_3v0_cold
     - 4.442
     - 5.248
     - 25.24
     - 10.56
     - 536.1
     - 853.5
   * - k halved
     - ss_3v6_hot
     - 4.079
     - 8.846
     - 182.1
     - 14.72
     - 533.1
     - 867.1
   * - k halved
     - ff_3v6_hot
     - 3.466
     - 7.488
     - 98.54
     - 22.48
     - 537.8
     - 861.9
   * - k halved
     - ff_3v6_cold
     - 2.542
     - 4.996
     - 3.873
     - 8.534
     - 542.5
     - 846.3

Halving n lowers the peak pull-down or pull-up n IFIX and the quiescent
current, by 71 uA to 76 uA on REFN and by 114 uA to 134 uA on REFP. Both
outputs are still slewing 4.4 ns into phase 2, with errors of 5.5 mV to 50 mV.
The error at the end of phase 2 grows most at ss_3v0_hot on both sides, from
6.4 uV to 384.1 uV on REFN (by 377.7 uV) and from 10.0 uV to 235.0 uV on REFP
(by 225.0 uV). The REFN figure is above 341.8 uV, and ``signoff sim`` reports
the row follower_error_n as missed at that corner. The next largest errors are
at ss_3v6_hot (246.1 uV and 128.6 uV), and at ff_3v6_cold the error rises by
less than 10 uV.

Halving k raises the quiescent current by 73 uA to 89 uA and keeps the peak
pull at n IFIX. The error at the end of phase 2 grows at no corner. It falls
by 0.3 uV to 0.6 uV on REFN and by 0.7 uV to 2.5 uV on REFP, least at
ss_3v0_cold and ss_3v0_hot on REFN (0.3 uV each) and at ff_3v6_cold on REFP
(0.7 uV). The REFN error at 4.4 ns grows instead, most at ss_3v0_hot (from
22.8 uV to 655.7 uV).

Note that the follower bench drives each follower alone from an ideal gate
source. It does not judge the settling row, which holds REFP - REFN of the
whole buffer, so the fault entry for the halved n will be written together
with the buffer's settle bench.

Layout of refbuf_efn
--------------------

``layout/refbuf_efn.tcl`` draws the cell into ``build/gds/refbuf_efn.gds``
from the laret primitives. The bottom row holds the follower M1, the mirrors
M5:M6 and M7:M2 and the filter resistor MR, each in its own ptap ring. The
mirror M3:M4 is placed above M1 and M5:M6, and the bias block with MB0 and MB1
sits one ring gap above M7:M2 and MR, so that the x7 riser from the M7 input
to the MB1 drains stays short. The filter capacitor MC is placed at the right
end, beside the bias row. M3:M4, the bias row and MC each have an ntap ring.
The VSS rings are joined in Metal1 across the gaps of the bottom row, and the
VDD rings across the gaps between them.

.. figure:: images/refbuf_efn.png
   :width: 90 %

   refbuf_efn, with M1, M5:M6, M7:M2 and MR along the bottom (left to
   right), M3:M4 and the two rows of MB1 and MB0 above them, and MC at the
   right.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Devices
     - Drawing
   * - M1
     - Four fingers of 8 um by 0.45 um between two dummies tied to VSS,
       drawn with ``laret::finger``. Sources on OUT and drains on d1 run to
       two Metal2 tracks above the row, and the gates are joined below it.
   * - M3:M4
     - ``laret::cascode_mirror`` with ``cascode 0``, ``gate top`` and
       ``ratio 8:4``, fingers of 2 um by 0.4 um, labels IIN as d1 and IOUT
       as x5
   * - M5:M6
     - ``cascode 0``, ``gate top``, ``ratio 1:1``, 1.5 um by 0.45 um, IIN as
       x5 and IOUT as x7
   * - M7:M2
     - ``cascode 0``, ``gate top``, ``ratio 1:5``, 1 um by 0.45 um, IIN as
       x7 and IOUT as OUT, with the ring named M2M7
   * - MB0, MB1
     - Two rows of 0.35 um by 0.7 um fingers from ``laret::finger`` that
       face each other, with their gates on the outer side. The lower row
       holds a dummy, seven fingers of MB1 and a dummy, and the upper row a
       dummy, seven fingers of MB1, MB0 and a dummy. The drains of MB1 meet
       on a Metal1 x7 bar of 0.2 um between the rows. The sources of each
       row meet on a Metal2 VDD track over that row, which is tied to the
       ring at the right end. The two gate bars are joined in Metal3 at the
       right end. The mirror primitive joins every gate of a row, and MB1
       takes its gate from b1 while MB0 is a diode on IBIAS, so the rows are
       drawn by hand.
   * - MR
     - One finger of 0.3 um by 10 um with its gate tied to the VDD ring of MC
   * - MC
     - Two fingers of 10 um by 10 um, so that the block is closer to
       square. Sources and drains are tied to the ring, and LVS merges the
       fingers into the 20 um device of the schematic.

The three chain mirrors join their gates above their rows (``gate top``, see
doc/primitives.rst), so that no chain node runs on a Metal2 track beside a
rail or beside the next node. d1 rises in Metal3 from the M1 drains across
M3:M4 to its gate bar, and x5 drops from the M4 output track under M3:M4 to
the M5:M6 gate bar. x7 rises from the M6 output, runs along the M7:M2 gate
bar to its left end, and leaves the M7 input through the gap above the ring
of M7:M2 to the first MB1 drain. OUT runs in Metal3 under the cell from the
M1 sources to the M2 drains, and b1 and IBIAS run in Metal3 between MR, the
bias block and MC. The pins VDD and VSS are the ring labels, VG is labelled
on Metal2 at the left edge, and OUT and IBIAS are labelled on their Metal3.
The guard-ring check (``make check-guard-rings``) finds all 54 MOS groups in
a ring of their own and prints the ring of M7:M2 as ``named M2M7,VSS``.

``signoff run signoff/refbuf.toml --only drc,lvs,pex`` on commit eea4058, with
the changes to the cell and to ``laret::cascode_mirror`` not yet committed,
passes drc, lvs and pex on the cell, with an area of 1818.6 um2 and 77.8 fF
of wiring capacitance (1906.4 um2 and 89.0 fF for the channel mirrors of
commit 88c6a5a). The cell is 1.09 um lower, so the area goal
follower_area_ratio_n reads 1.045 against its upper limit of 1.05.

Extracted results
~~~~~~~~~~~~~~~~~

The follower bench instantiates both cells. With refbuf_efn drawn and
refbuf_efp not, sign-off simulated the extracted refbuf_efn beside the
schematic refbuf_efp, and filed every REFN row as held on the schematic
until refbuf_efp had a layout too. The extracted figures below are those of
the kept floor plan (see Chain node wiring), from ``signoff sim
signoff/refbuf.toml follower --corner NAME`` for each of the three corners,
on commit eea4058 with the changes not yet committed. The schematic figures
are from ``signoff sim signoff/refbuf.toml follower --schematic`` at commit
005e707, and match the table under Results.

.. list-table:: refbuf_efn, schematic and extracted, CL = 2 pF
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt
     - tt, extracted
     - ss_3v0_cold
     - ss_3v0_cold, extracted
     - ss_3v0_hot
     - ss_3v0_hot, extracted
   * - err_n_uv
     - 4.1
     - 7.7
     - 4.8
     - 9.0
     - 6.4
     - 10.8
   * - settle_n_ns
     - 3.24
     - 3.42
     - 3.16
     - 3.33
     - 3.60
     - 3.97
   * - os_n_pct
     - 0.68
     - 3.54
     - 0.69
     - 3.70
     - 0.28
     - 2.70
   * - os0_n_pct
     - 2.81
     - 3.13
     - 2.86
     - 3.11
     - 2.59
     - 2.89
   * - rec_n_pct
     - 1.93
     - 7.16
     - 3.32
     - 10.01
     - 0.67
     - 4.99

.. list-table:: refbuf_efn, schematic and extracted, CL = 4 pF
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt
     - tt, extracted
     - ss_3v0_cold
     - ss_3v0_cold, extracted
     - ss_3v0_hot
     - ss_3v0_hot, extracted
   * - err_n_uv
     - 122.9
     - 53.0
     - 70.9
     - 22.1
     - 908.7
     - 575.6
   * - settle_n_ns
     - 7.02
     - 6.73
     - 6.79
     - 6.52
     - 8.08
     - 7.92
   * - os_n_pct
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00

The overshoot with CL held on the output stays within its 5 % limit at every
corner and load, at most 3.70 % (ss_3v0_cold, 2 pF). The error at 2 pF
stays far inside the 341.8 uV of its row, and the open overshoot stays near
3 % against 20 %. The recovery overshoot and settle_n_ns are still above the
schematic's, because the chain keeps some of its extra wiring. With 4 pF the
error at ss_3v0_hot is 576 uV, between the schematic's 909 uV and the 282 uV
of the second floor plan, whose underdamped chain pulled down faster.

Chain node wiring
~~~~~~~~~~~~~~~~~

The first layout (commit 005e707) was probed by taking the wiring capacitors
of one node out of the extracted netlist and running the deck of the
ss_3v0_cold, 2 pF run again (ngspice and ``benches/follower_figures.tcl`` by
hand in a scratch folder, same commit). The device capacitance of each node
is the schematic estimate from the operating point (``tclsh tests/run.tcl``,
group ``chain``, at tt).

.. list-table:: Chain nodes of the first layout at ss_3v0_cold, 2 pF
   :header-rows: 1
   :widths: 16 20 20 22 22

   * - Node
     - Devices (fF)
     - Wiring (fF)
     - os_n_pct without this wiring
     - rec_n_pct without this wiring
   * - d1
     - 44.2
     - 21.3
     - 5.08
     - 15.05
   * - x5
     - 7.7
     - 8.3
     - 4.96
     - 14.69
   * - x7
     - 13.0
     - 15.0
     - 2.61
     - 5.00
   * - OUT
     - 2 pF load
     - 12.4
     - 7.48
     - 16.97
   * - every node
     - (all)
     - 95.4 in the cell
     - 0.03
     - 1.06

x7 is the slowest pole of the chain (1.77 GHz at tt on the schematic), and
its wiring more than doubled its capacitance. In the same way, with only the
x7 capacitors scaled, os_n_pct at ss_3v0_cold was 4.11 % at a quarter of
them, 5.55 % at a half and 6.86 % at three quarters. With d1 and x5 as drawn,
x7 must therefore carry less than about 6 fF of wiring. Note that with every
wiring capacitor taken out the overshoot is 0.03 %, below the schematic's
0.69 %, so the unshared diffusions of the drawn fingers do not cost damping.

The floor plan was changed to shorten x7. The wiring of each node is the sum
of its wiring capacitors in the netlist that ``signoff extract
signoff/refbuf.toml refbuf_efn`` writes. The os_n_pct figures of the last
five rows are from ``signoff sim signoff/refbuf.toml follower --corner NAME``
for each of the three corners. The last four rows were drawn on commit
eea4058 with the changes to the cell and to ``laret::cascode_mirror`` not yet
committed, and only the last is kept in the working tree.

.. list-table:: Floor plans, wiring in fF and os_n_pct at 2 pF
   :header-rows: 1
   :widths: 34 8 8 8 14 14 14

   * - Floor plan
     - d1
     - x5
     - x7
     - tt
     - ss_3v0_cold
     - ss_3v0_hot
   * - First layout, bias row above MC with a VDD track beside x7 (commit
       005e707)
     - 21.3
     - 8.3
     - 15.0
     - 7.81
     - 8.03
     - 6.57
   * - Bias row one ring gap above M7:M2, MC moved to the right end, MB
       sources to the ring in Metal1 (commit ccb5599)
     - 21.3
     - 8.3
     - 10.6
     - 6.48
     - 6.69
     - 5.30
   * - As above, with the d1 track of M1 one more pitch from the OUT track
       (not kept)
     - 21.0
     - 8.4
     - 10.6
     - not run
     - 6.68
     - not run
   * - MB1 split into two rows of seven facing a 12 um x7 track, with the
       VDD track two pitches above it (commit 88c6a5a)
     - 21.3
     - 8.3
     - 10.5
     - 6.43
     - 6.65
     - 5.26
   * - M7:M2 with ``gate top``, its gate bar 1 um from the ring (not kept)
     - 21.3
     - 8.3
     - 9.2
     - 6.00
     - 6.21
     - 4.85
   * - M3:M4 and M5:M6 with ``gate top`` as well, d1 landing on the M3:M4
       gate bar (not kept)
     - 14.2
     - 5.3
     - 9.2
     - 4.15
     - 4.31
     - 3.25
   * - As above, with each gate bar on the tops of the gate pads and the M6
       link landing on the left end of the M7:M2 gate bar (not kept)
     - 14.0
     - 5.2
     - 8.8
     - 3.94
     - 4.11
     - 3.06
   * - As above, with the MB1 drains on a 0.2 um Metal1 bar between the rows
       and a VDD track over each row (kept)
     - 14.0
     - 5.2
     - 7.7
     - 3.54
     - 3.70
     - 2.70

The third row was run by hand with the ss_3v0_cold, 2 pF deck of the second
and its extracted cell in place, and it gained only 0.01 %, because most of
the coupling from d1 to OUT lies between the interleaved source and drain
strips of M1. It was therefore not kept. In the fourth row MB1 was split
into two rows of seven that face a shared x7 track, which took the b1 part
of x7 down but raised its VDD part, so x7 gained only 0.1 fF.

To find where the 10.5 fF of x7 in the fourth row lay, x7 was cut at its
via2s in a copy of the GDS, each piece was labelled, and the copy was
extracted with Magic's own commands in a scratch folder. The last row was
split in the same way.

.. list-table:: x7 wiring by piece (fF)
   :header-rows: 1
   :widths: 40 20 40

   * - Piece
     - Fourth row
     - Kept floor plan
   * - M6 output in M5:M6
     - 0.64
     - 0.46
   * - M7:M2 mirror
     - 3.63
     - 2.48
   * - Metal3 link from M6 and riser to the bias row
     - 1.75
     - 1.51
   * - MB1 drains in the bias row
     - 4.64
     - 3.52

Only 2.9 fF of the 4.6 fF to VSS lay inside the M7:M2 mirror, so a mirror
with no gate wiring at all would still have left x7 near 7 fF. To weigh the
nodes against each other, the gate-step transient of the ss_3v0_cold, 2 pF
deck of the fourth row was run alone with ngspice in a scratch folder, with
some wiring capacitors of its extracted netlist scaled or removed. That deck
gives the same 6.648 % as the bench.

.. list-table:: Fourth row, ss_3v0_cold, 2 pF
   :header-rows: 1
   :widths: 60 40

   * - Wiring changed
     - os_n_pct
   * - none
     - 6.648
   * - x7 scaled by 0.8, 0.7, 0.6 and 0.5
     - 5.906, 5.523, 5.127, 4.718
   * - x7 to VSS removed (4.56 fF)
     - 5.049
   * - x7 to OUT removed (0.94 fF)
     - 6.298
   * - d1 to x5 removed (2.92 fF)
     - 4.955
   * - x5 to VDD removed (2.57 fF)
     - 6.022
   * - x5 scaled by 0.5 (4.2 fF)
     - 5.061
   * - d1 scaled by 0.5 (10.7 fF)
     - 5.133

Each femtofarad taken off x5 is worth about as much as one taken off x7, and
the 2.9 fF between d1 and x5 more than either, because it bridges the gate
and the drain of M4. That capacitance lay between the input track (d1) and
the output track (x5) of M3:M4, which ran side by side over most of its 12
columns. ``gate top`` therefore pays more on M3:M4 than on M7:M2. On M7:M2
it takes x7 from 3.63 fF to 2.48 fF, and the rest is the six gates
themselves. Each gate pad with its poly outside the channel carries about
0.2 fF to VSS, found on the mirror alone with the gate bar left out.

In the kept floor plan the MB1 drains of both rows meet on a Metal1 bar in
the channel, and the VDD track of each row runs over its fingers. The bar is
0.2 um wide, and its centre line lies 0.55 um from each row. With the rows
further apart its coupling to the gate ends of MB1 on b1 fell, but the drain
strips grew, and x7 changed by less than 0.1 fF. The x7 wiring of 7.7 fF
stays above the 6 fF that the scaling of the first layout asked for, because
the 14 MB1 drains, the six M7:M2 gates and the link across two rings take
most of it. Less wiring on x7 would need MB1 drawn with shared drains, which
``laret::finger`` does not draw. The row follower_overshoot_n holds without that at every corner and
load, because d1 and x5 lost 7.3 fF and 3.1 fF with it.

Recovery
--------

The switched load only pulls REFN up and REFP down, which are the directions
that the chain enhances. A pull the other way (REFN down, REFP up) raises I1
until M6 takes all of IFIX, and M7 and M2 turn off. With CL held on the
output the recovery overshoots by at most 3.3 % on REFN and 9.4 % on REFP
(rec figures above). With CL disconnected the chain restarts from zero and
the output overshoots by more than the 100 mV pull, which the sizing study
found for both cells. Neither a small fixed sink beside M2 nor a limit on
M6's current changed that without raising the overshoot at 2 pF, so neither
is drawn.

Kept cases
----------

Two old sizings of ``refbuf_efn`` are kept in tests/cases/ and run in the
bench at tt with 2 pF by the test driver. Both use the start-value topology
with a plain IFIX mirror, so their errors include the slow tail of that
mirror.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case
     - os_n_pct
     - err_n_uv
     - Expected
   * - n = 24, k = 1/8, IFIX 33 uA (DR-1)
     - 21.21
     - 614.1
     - rings
   * - n = 8, k = 3/8, IFIX 100 uA (DR-14)
     - 20.12
     - 148.2
     - rings

The figures are from ``tclsh tests/run.tcl follower chain`` at commit
087857a, with the changes described under Bench tests not yet committed in
the working tree. Both ring as expected, well past the 5 % limit.

The first case also checks the overshoot figure against the impedance peak
of the same run. Near its peak the output node is a parallel tank of CL and
the chain's inductive admittance, so its quality factor is the peak
impedance over the reactance of CL at the peak, and the damping ratio of
the second-order response follows from it:

    Q = abs(Z)pk 2 pi fpk CL,   zeta = 1 / (2 Q),
    overshoot = exp(-pi zeta / sqrt(1 - zeta^2))

The peak of 288.0 Ohm at 302.0 MHz gives Q = 1.093, zeta = 0.457 and
19.86 %, and the test holds os_n_pct (21.21 %) within 25 % of it. Patched
copies of the script, not kept, that doubled or halved the figure failed
this case with 42.42 % and 10.6 %. The relation is rough for a chain of
three poles. On the second case it gives 25.4 % against 20.12 %, and it says
nothing about the drawn cells with 2 pF, whose impedance peaks at the bias
filter (REFN, 4.4 MHz) or less than 1 % above its low-frequency value
(REFP).

refbuf_efp layout
-----------------

``layout/refbuf_efp.tcl`` draws the cell from the Laret primitives, and
``make`` writes it to ``build/gds/refbuf_efp.gds``. Every group of devices
has a guard ring of its own, and the guard-ring check finds all 102 MOS
groups in their own rings.

.. figure:: images/refbuf_efp.png
   :width: 70 %

   refbuf_efp. The chain is at the top: MB2 and MB3, M7:M2 and M5:M6 in the
   upper row, M1 and M3:M4 below them. MB0:MB1 runs under the chain, and the
   three rows of bypass capacitors (MC2, then MC1 in two rows) are at the
   bottom.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Group
     - Ring
     - Drawing
   * - M1
     - ntap, OUT
     - 12 fingers of 10 um with a dummy at each end, in an NWell of its own
       that holds no other device. Sources, body and dummies are OUT.
   * - M3:M4
     - ptap, VSS
     - ``laret::cascode_mirror``, ``cascode 0``, ``ratio 2:1``, w 10 um,
       ``wout 11``
   * - M5:M6
     - ntap, VDD
     - ``laret::cascode_mirror``, ``cascode 0``, ``ratio 2:2``, w 4 um
   * - M7:M2
     - ntap, VDD
     - ``laret::cascode_mirror``, ``cascode 0``, ``ratio 1:3``, w 6 um
   * - MB0:MB1
     - ptap, VSS
     - ``laret::cascode_mirror``, ``cascode 0``, ``ratio 1:29``, w 2 um,
       l 1 um
   * - MB2, MB3
     - ptap, VSS
     - One finger of 3 um and two of 6 um in one row, gates joined on IBIAS
   * - MC2, MC1
     - ptap, VSS
     - Rows of 12 fingers of 10 um by 5 um, one row for MC2 and two for MC1,
       each row in its own ring

The chain runs around the four chain groups in order, so each of its nodes
crosses only one gap: d1 from M1 to M3:M4, x5 from M3:M4 up to M5:M6, x7
from M5:M6 to M7:M2 and on to MB3, and OUT from M2 back down to the source
track of M1 on Metal3. The chain nodes run on Metal2. IBIAS, nb1 and nb3 run
on Metal3 trunks down the left edge to MB0:MB1 and the capacitor rows. The
pins are labelled as ports on metal: VG on Metal2 at the left of M1, IBIAS on
its Metal3 trunk, OUT on the ring of M1, VDD and VSS on the rings.

Extracted figures
~~~~~~~~~~~~~~~~~

The follower bench instantiates both cells, so ``signoff run`` measures the
follower rows on the extracted netlists only once refbuf_efn has a layout
too. Until then, the figures below come from ``signoff sim
signoff/refbuf.toml follower --corner CORNER``, which runs the bench on the
extracted refbuf_efp and the schematic of refbuf_efn. The tt run was made at
commit cc41ac8 and the two ss runs at commit 6ae889b, which draws the same
layout. The schematic figures are those of the Results section.

.. list-table:: REFP, schematic against extracted
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt, schematic
     - tt, extracted
     - ss_3v0_cold, schematic
     - ss_3v0_cold, extracted
     - ss_3v0_hot, schematic
     - ss_3v0_hot, extracted
   * - err_p_uv, 2 pF
     - 7.9
     - 5.06
     - 6.2
     - 3.46
     - 10.0
     - 5.76
   * - settle_p_ns, 2 pF
     - 3.47
     - 3.51
     - 3.39
     - 3.43
     - 4.01
     - 4.04
   * - os_p_pct, 2 pF
     - 2.62
     - 2.80
     - 2.14
     - 2.39
     - 2.09
     - 2.47
   * - os_p_pct, 4 pF
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - os0_p_pct
     - 3.43
     - 5.80
     - 3.26
     - 5.47
     - 3.11
     - 5.22
   * - err_p_uv, 4 pF
     - 112.8
     - 100.8
     - 95.5
     - 82.0
     - 550.4
     - 487.2

Every REFP row holds on the extracted cell: the error at 2 pF is at most
5.76 uV against 341.8 uV, the overshoot with CL at most 2.80 % against 5 %,
and the overshoot with CL disconnected at most 5.80 % against 20 %. Two
figures move by more than 20 %: os0_p_pct rises by about 70 % at every
corner, and err_p_uv falls by 36 % to 44 %.

The node capacitances below are at tt, from the operating point of each
netlist with OUT held at 2.0 V (``follower::op_deck`` and
``follower::node_capacitance`` of ``benches/follower_lib.tcl``, called from a
scratch script that is not kept). The device part counts every gate, drain,
overlap and junction on the node, and the wiring part adds the extracted
capacitors from the node to every other net.

.. list-table:: Node capacitance at tt (fF)
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Node
     - Schematic
     - Extracted, devices
     - Extracted, wiring
     - Extracted, total
   * - d1
     - 83.1
     - 72.0
     - 31.9
     - 103.9
   * - x5
     - 30.7
     - 30.4
     - 10.4
     - 40.8
   * - x7
     - 47.5
     - 40.7
     - 14.5
     - 55.2
   * - OUT
     - 153.3
     - 141.2
     - 39.7
     - 180.9

To find the node that moves os0_p_pct, the tt deck with 2 pF that signoff
wrote was run again with the wiring capacitors of one node removed from the
extracted netlist at a time (the same commit):

.. list-table:: tt, 2 pF, extracted refbuf_efp
   :header-rows: 1
   :widths: 40 20 20 20

   * - Wiring capacitors removed
     - os0_p_pct
     - os_p_pct
     - err_p_uv
   * - none
     - 5.80
     - 2.80
     - 5.06
   * - all
     - 5.20
     - 0.29
     - 6.06
   * - every one on OUT
     - 3.49
     - 2.47
     - 4.60
   * - OUT to d1 only (20.2 fF)
     - 4.31
     - 2.70
     - 5.07
   * - OUT to VG only (10.9 fF)
     - 5.76
     - 2.86
     - 5.06
   * - every one on d1
     - 4.45
     - 2.33
     - 5.07
   * - every one on x5
     - 6.57
     - 1.66
     - 5.03
   * - every one on x7
     - 6.83
     - 1.03
     - 4.18

The rise of os0_p_pct comes from the wiring on OUT. With it removed the
figure is 3.49 %, as on the schematic. The largest single part is the
20.2 fF between OUT and d1, where the source track of M1 (OUT) runs beside
its drain track (d1) over all 12 fingers, so the output step couples into the
sensing node of the chain. That capacitor alone accounts for 1.5 of
the 2.4 points. Removing the wiring on x5 or x7 raises the figure instead.
With all wiring removed the figure is 5.20 %, and there the extracted devices
put about 12 fF less on OUT and 11 fF less on d1 than the schematic model of
the multi-finger devices. The fall of err_p_uv, a residual of a few
microvolts, comes mostly from the devices as extracted (6.06 uV without any
wiring against 7.9 uV on the schematic), and no single node's wiring moves it
by more than 0.9 uV.

Note that Magic extracts no junction capacitance between the NWell of M1 and
the substrate (OUT has 1.67 fF to VSS in all), so the well of about 440 um2
that now hangs on OUT is not in these figures. The schematic has no such
capacitance either.

Both followers extracted
------------------------

With both layouts drawn, ``signoff sim signoff/refbuf.toml follower`` (on
commit eea4058, with the redrawn chain mirrors of refbuf_efn not yet
committed) runs the follower bench on both extracted netlists at tt,
ss_3v0_cold and ss_3v0_hot. The worst figure of each row is
listed below. The REFP figures are within 0.2 % of those of the run above, in
which refbuf_efn was the schematic, because the two followers share no node
in the bench.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Worst
     - Limit
     - Result
   * - follower_error_n (2 pF)
     - 10.78 uV
     - 341.8 uV
     - met
   * - follower_error_p (2 pF)
     - 5.77 uV
     - 341.8 uV
     - met
   * - follower_overshoot_n (2 pF and 4 pF)
     - 3.70 % (ss_3v0_cold, 2 pF)
     - 5 %
     - met
   * - follower_overshoot_p (2 pF and 4 pF)
     - 2.80 %
     - 5 %
     - met
   * - follower_overshoot_open_n
     - 3.13 %
     - 20 %
     - met
   * - follower_overshoot_open_p
     - 5.79 %
     - 20 %
     - met

Simple followers
----------------

The simple followers ``refbuf_sfn`` and ``refbuf_sfp`` are the plain source
followers that the enhanced followers are measured against. Each has the same
pins and IBIAS direction as its enhanced twin, draws the same quiescent
current and takes the same area. The follower M1 has its drain on the far rail
(VDD for REFN, VSS for REFP), and a fixed sink (REFN) or source (REFP) M2
carries its whole current. M2 copies the diode MD, which takes 20 uA from
MB1, a copy of the 10 uA reference diode MB0. MC is a MOS capacitor on g2, the
gate of M2 and MD. M1 of ``refbuf_sfp`` sits in its own NWell tied to OUT, as
in ``refbuf_efp``.

.. list-table:: refbuf_sfn
   :header-rows: 1
   :widths: 12 16 26 46

   * - Device
     - Type
     - W / L (um)
     - Function
   * - M1
     - sg13_hv_nmos
     - 152 / 0.45, 16 fingers
     - Follower, about 427 uA
   * - M2
     - sg13_hv_nmos
     - 42 / 1, 21 fingers
     - Sink, 21 times MD
   * - MD
     - sg13_hv_nmos
     - 2 / 1
     - Diode on g2, 20 uA
   * - MC
     - sg13_hv_nmos
     - 60 / 5, 6 fingers
     - Bypass capacitor on g2
   * - MB0, MB1
     - sg13_hv_pmos
     - 1 / 2 and 2 / 2 in 2 fingers
     - Reference diode on IBIAS and its 1:2 copy into MD

.. list-table:: refbuf_sfp
   :header-rows: 1
   :widths: 12 16 26 46

   * - Device
     - Type
     - W / L (um)
     - Function
   * - M1
     - sg13_hv_pmos
     - 480 / 0.45, 48 fingers
     - Follower, about 742 uA
   * - M2
     - sg13_hv_pmos
     - 288 / 1, 36 fingers
     - Source, 36 times MD
   * - MD
     - sg13_hv_pmos
     - 8 / 1
     - Diode on g2, 20 uA
   * - MC
     - sg13_hv_pmos
     - 380 / 5, 38 fingers
     - Bypass capacitor on g2
   * - MB0, MB1
     - sg13_hv_nmos
     - 2 / 2 and 4 / 2 in 2 fingers
     - Reference diode on IBIAS and its 1:2 copy into MD

M2 and MD use fingers of the same width, and MB0 and MB1 a length of 2 um, so
that each cell's current stays within 1.7 % of its tt value over the six
corners (compare bench, below).

When CL is connected, the load pushes OUT away from its rest value in the
direction where M1 turns off, so M2 alone slews the load back at I2 / CL. Near
the rest value M1 turns on again, and the tail settles with CL / gm1. The kick
of OUT through the gate-drain capacitance of M2 also moves g2, and MD pulls it
back only slowly, so the sink current keeps an error after OUT has returned.
MC holds g2 against that kick.

Area
~~~~

Both cells spend the area left over by M2, MD, MB0 and MB1 on M1 and MC, with
no filler. The split between the two was chosen with the compare bench on the
schematic, at constant drawn area. To run the study, enter this from the
project root::

    benches/study.sh split

The variants are ``benches/studies/split_m1_wider.patch`` and
``benches/studies/split_mc_wider.patch``. The wider M1 of ``refbuf_sfp``
(1340 um with 180 um of MC) is its first layout, at 6923 um2. The other
variants were sized by finger pitch and were not drawn.

.. list-table:: Simple followers on the compare bench, schematic, 2 pF (run at commit 468afbf)
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Variant (M1 / MC width in um)
     - REFN end (uV)
     - REFP end (uV)
     - REFN 4.4 ns (uV)
     - REFP 4.4 ns (uV)
   * - Drawn, sfn 152 / 60, sfp 480 / 380
     - 173.5
     - 84.9
     - 4162
     - 1060
   * - Wider M1, sfn 228 / 40, sfp 1340 / 180
     - 205.3
     - 113.1
     - 2797
     - 1681
   * - Wider MC, sfn 76 / 80, sfp 240 / 460
     - 203.2
     - 105.7
     - 8642
     - 2193

Each figure is the worst over the six corners. The drawn split has the
smallest error at the end of phase 2 at every corner, on both outputs. A wider
M1 settles REFN faster at 4.4 ns but leaves more at the end, and on REFP it
loses at both times, because 1340 um at 742 uA (0.55 uA/um) runs near weak
inversion and adds more gate capacitance than gm.

Layout
~~~~~~

``refbuf_sfn`` (1899.7 um2, 0.9965 of ``refbuf_efn``) has two tiers. M2:MD
and MB0:MB1 sit in the lower one, drawn by ``laret::cascode_mirror``. M1 and
MC sit above them, each in its own ptap ring. OUT drops from the M1 sources
to the M2 drains on Metal3, g2 joins the MD input, the MB1 output and the MC
gates on Metal3 in the channel between the tiers, and VDD runs from the M1
drains over MC and down to the ring of MB0:MB1.

.. figure:: images/refbuf_sfn.png
   :width: 90 %

   refbuf_sfn, with M2:MD and MB0:MB1 along the bottom, and M1 and MC above
   them (left to right).

``refbuf_sfp`` (6849.8 um2, 0.9946 of ``refbuf_efp``) has three tiers. Eighteen
fingers of MC sit at the bottom, M2:MD and MB0:MB1 in the middle, and M1 at the
top, as two rows of 24 fingers that face each other across their VSS and OUT
tracks in one well tied to OUT. The other twenty fingers of MC sit beside M1.
OUT drops to the M2 drains on four Metal3 risers, and VSS runs from the M1
drain track over MC and down to the ring of MB0:MB1.

.. figure:: images/refbuf_sfp.png
   :width: 90 %

   refbuf_sfp, with eighteen fingers of MC at the bottom, M2:MD and MB0:MB1
   in the middle, and M1 and the other twenty fingers of MC at the top.

Both cells pass drc, lvs and pex in ``signoff run signoff/refbuf.toml``, and
``make check-guard-rings`` finds 53 groups in ``refbuf_sfn`` and 134 in
``refbuf_sfp``, each in a ring of its own. The goals follower_area_ratio_n
and follower_area_ratio_p hold the area ratios within 0.95 to 1.05.

Compare bench
-------------

The testbench ``benches/compare.sch`` drives ``refbuf_efn``, ``refbuf_efp``,
``refbuf_sfn`` and ``refbuf_sfp`` side by side. Each cell has its own supply,
its own 10 uA IBIAS source and its own gate source, set by a servo and then
held, so that each REFN output sits at 1.3 V and each REFP output at 2.0 V.
Each output drives its own copy of the follower bench's load model, with the
same clock and switches and CL = ``cload`` (2 pF unless you set it). One
transient runs six warm-up periods and four measured ones with a fixed 20 ps
step, and ``benches/compare_figures.tcl`` prints the figures below from what
the deck writes.

A simple follower need not enter the 341.8 uV band, so no figure depends on a
band crossing. Every error is taken against the output's mean over the 50 ns
before the clock. The differential error is that of REFP - REFN against its own
value before the clock, taken point by point.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Measure
   * - err_enhanced_uv, err_simple_uv
     - Largest abs error of REFP - REFN in the last 0.5 ns of every measured
       phase 2
   * - err4n4_enhanced_uv, err4n4_simple_uv
     - Largest abs error of REFP - REFN at 4.4 ns into a measured phase 2
   * - err_enhanced_n_uv, err_enhanced_p_uv (and simple)
     - The same as err_enhanced_uv for REFN or REFP alone
   * - err4n4_enhanced_n_uv, err4n4_enhanced_p_uv (and simple)
     - The same at 4.4 ns for REFN or REFP alone
   * - iq_enhanced_n_ua, iq_enhanced_p_ua (and simple)
     - Supply current of the cell before the clock, reference included
   * - iq_ratio
     - Total current of the simple followers over that of the enhanced
       followers
   * - enhanced_faster
     - 1 when every enhanced error is below the simple error of the same
       signal and time, else 0

The script fails when a file is missing, empty or garbled, when the quiet
stretch covers less than 50 ns before the clock, when the measured data starts
or ends inside a phase 2, when a phase 2 lasts 4.4 ns or less, and when a
supply current is not positive. The test group ``group_compare`` runs it on
synthetic waveforms, and runs the compare bench and the follower bench at tt
on the schematic. The enhanced figures of the two benches agreed within 1 %
at commit 739374c, and the test holds them within 10 %.

Note that the deck must hold no idle pulse source. In the follower bench the
2 ns pulses of ``Vpull`` put breakpoints 0.1 ps to 0.2 ps before four clock
edges, and with the simple followers in that bench at ss_3v6_hot the transient
took about 120 s in place of about 6 s.

``signoff run signoff/refbuf.toml`` runs the bench on the four extracted
netlists at all six corners, which takes about 20 s to 40 s a corner. The
figures below are from that run at commit 7045019 (``-j 5``, 4 min 41 s for
the whole run).

.. list-table:: Compare bench, extracted, 2 pF (uV and uA)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt
     - ss_3v0_hot
     - ss_3v0_cold
     - ss_3v6_hot
     - ff_3v6_hot
     - ff_3v6_cold
   * - err_enhanced_uv
     - 4.158
     - 7.378
     - 7.273
     - 3.842
     - 2.565
     - 3.674
   * - err_simple_uv
     - 225.2
     - 228.0
     - 237.0
     - 225.7
     - 218.2
     - 228.4
   * - err4n4_enhanced_uv
     - 203.0
     - 929.1
     - 26.94
     - 1314
     - 859.9
     - 44.66
   * - err4n4_simple_uv
     - 2482
     - 5425
     - 1790
     - 5270
     - 4376
     - 1383
   * - err_enhanced_n_uv
     - 5.268
     - 8.045
     - 6.239
     - 6.645
     - 5.227
     - 3.635
   * - err_simple_n_uv
     - 172.9
     - 173.8
     - 180.9
     - 173.3
     - 168.8
     - 176.1
   * - err_enhanced_p_uv
     - 5.061
     - 5.766
     - 3.453
     - 7.381
     - 6.332
     - 3.512
   * - err_simple_p_uv
     - 52.3
     - 54.15
     - 56.06
     - 52.44
     - 49.4
     - 52.35
   * - err4n4_enhanced_n_uv
     - 107.4
     - 816.3
     - 28.83
     - 1056
     - 634.2
     - 64.38
   * - err4n4_simple_n_uv
     - 2159
     - 4521
     - 1557
     - 4444
     - 3752
     - 1228
   * - err4n4_enhanced_p_uv
     - 95.56
     - 112.8
     - 54.15
     - 258.0
     - 225.7
     - 22.5
   * - err4n4_simple_p_uv
     - 322.8
     - 903.8
     - 232.6
     - 825.9
     - 623.6
     - 154.7
   * - iq_enhanced_n_ua, iq_simple_n_ua
     - 455.2, 457.1
     - 451.0, 453.8
     - 453.6, 456.0
     - 453.7, 454.8
     - 457.5, 458.3
     - 457.9, 460.9
   * - iq_enhanced_p_ua, iq_simple_p_ua
     - 776.8, 772.8
     - 779.6, 762.1
     - 780.0, 764.3
     - 778.8, 773.2
     - 773.0, 779.3
     - 767.6, 785.6
   * - iq_ratio
     - 0.9983
     - 0.9881
     - 0.9893
     - 0.9964
     - 1.0057
     - 1.0171
   * - enhanced_faster
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

The enhanced followers settle faster at both times, on both outputs and on the
difference, at every corner, with the same current (the stretch rows
enhanced_faster and equal_current are met). At the end of phase 2 the enhanced
pair leaves 2.6 uV to 7.4 uV against 218 uV to 237 uV. The simple pair still
enters the 341.8 uV band, because MC holds its sink and source currents. With
the first sizing (M1 64 um and MC 20 / 5 on ``refbuf_sfn``, M1 240 um and MC
80 / 5 on ``refbuf_sfp``, on the schematic) it left 1.06 mV to 1.19 mV
(``signoff run signoff/refbuf.toml`` at commit 739374c).

The currents of the simple followers follow the reference and their mirror
ratios only, while the enhanced currents depend on the chain, so iq_ratio
moves from 0.988 to 1.017 over the corners. At 4.4 ns the extracted REFN
follower leaves 0.6 mV to 1.1 mV at the hot corners, against 1 uV to 23 uV on
the schematic (``signoff sim signoff/refbuf.toml compare --corner CORNER
--schematic`` at commit 739374c). This goes with the wiring on x7 that also
makes its overshoot miss (see Chain node wiring).

Replica followers
-----------------

The replicas ``refbuf_rfn`` and ``refbuf_rfp`` give the feedback nodes FBN and
FBP. Each shares its gate node with its output follower (VGN with
``refbuf_efn``, VGP with ``refbuf_efp``) and takes its own 10 uA reference
from the bias generator. The pins, their order, the IBIAS direction and the
symbol are those of the enhanced followers. The loop holds FBP - FBN at
VREFIN, so any difference between a replica's output and its follower's output
at the same gate voltage appears in REFP - REFN.

Each replica is its follower at half current, with the same chain and the same
unit fingers and lengths. A device whose finger count is even normally has
half as many fingers, and one with an odd count is kept whole. Where that
would change a mirror ratio or a current density that matters, the text below
the tables gives the choice and its reason.

Sizes
~~~~~

.. list-table:: refbuf_rfn against refbuf_efn (W / L in um)
   :header-rows: 1
   :widths: 14 30 30 26

   * - Device
     - refbuf_efn
     - refbuf_rfn
     - Ratio
   * - M1
     - 32 / 0.45, 4 fingers
     - 16 / 0.45, 2 fingers
     - 1/2
   * - M3
     - 16 / 0.4, 8 fingers
     - 8 / 0.4, 4 fingers
     - 1/2
   * - M4
     - 8 / 0.4, 4 fingers
     - 4 / 0.4, 2 fingers
     - 1/2, k = 1/2
   * - M5, M6
     - 1.5 / 0.45 each
     - 1.5 / 0.45 each
     - whole
   * - M7, M2
     - 1 / 0.45 and 5 / 0.45, 5 fingers
     - 1 / 0.45 and 5 / 0.45, 5 fingers
     - whole, n = 5
   * - MB0
     - 0.35 / 0.7
     - 0.35 / 0.7
     - whole
   * - MR, MC
     - 0.3 / 10 and 20 / 10
     - 0.3 / 10 and 20 / 10
     - whole
   * - MB1
     - 4.9 / 0.7, 14 fingers
     - 2.45 / 0.7, 7 fingers
     - 1/2, IFIX = 70 uA

.. list-table:: refbuf_rfp against refbuf_efp (W / L in um)
   :header-rows: 1
   :widths: 14 30 30 26

   * - Device
     - refbuf_efp
     - refbuf_rfp
     - Ratio
   * - M1
     - 120 / 0.45, 12 fingers
     - 60 / 0.45, 6 fingers
     - 1/2
   * - M3
     - 20 / 0.45, 2 fingers
     - 10 / 0.45
     - 1/2
   * - M4
     - 11 / 0.45
     - 11 / 0.45
     - whole
   * - M5
     - 8 / 0.45, 2 fingers
     - 8 / 0.45, 2 fingers
     - whole
   * - M6
     - 8 / 0.45, 2 fingers
     - 4 / 0.45
     - 1/2, k = 1.1 times 1/2 = 0.55
   * - M7, M2
     - 6 / 0.45 and 6 / 0.45, m = 3
     - 6 / 0.45 and 6 / 0.45, m = 3
     - whole, n = 3
   * - MB0
     - 2 / 1
     - 2 / 1, m = 2
     - doubled
   * - MB2
     - 3 / 0.45
     - 3 / 0.45
     - whole
   * - MB1
     - 2 / 1, m = 29
     - 2 / 1, m = 29
     - whole, IFIX = 145 uA by width
   * - MB3
     - 12 / 0.45, 2 fingers
     - 6 / 0.45
     - 1/2
   * - MB4
     - none
     - 1.2 / 1
     - compensation, 3.6 uA at tt
   * - MC1
     - 40 / 5, 4 fingers, m = 6
     - 40 / 5, 4 fingers, m = 3
     - 1/2
   * - MC2
     - 40 / 5, 4 fingers, m = 3
     - 20 / 5, 2 fingers, m = 3
     - 1/2

In ``refbuf_rfn`` the single fingers of M5, M6 and M7 and the five of M2 have
no half, so the two mirrors are kept whole with their ratios (1:1 and n = 5)
and run at half the follower's current density. The x5 and x7 nodes then sit
lower, which changes both copies a little through their drain voltages, and
the replica's M1 carries 0.2 % to 0.6 % more than half of the follower's. IFIX
is halved at MB1 and the diode MB0 is kept. Doubling MB0 instead would lower
its VSG and raise the IBIAS pin, and the filter resistance MR would rise about
threefold at ff_3v6_cold. In the design review's probe of the top level that
left the loop 34 mV from its final value at 10 us. MR and MC are kept whole,
so the filter on b1 is that of the follower.

In ``refbuf_rfp`` M4 is a single finger of 11 um. Keeping M3:M4 whole at 2:1
and halving M5:M6 runs M3 at half density. Its drain d1 then sits about 0.1 V
lower, and M4 copies with more gain from its higher drain voltage. In a
scratch copy of the test deck the replica's M1 ratio then spread from 2.009 to
2.122 over the six corners, outside 2 % at four of them. The drawn replica
halves M3 and keeps M4 whole, so M3:M4 is 1:1.1, and halves M6 alone, so M5:M6
is 2:1. k stays 0.55 by width, M3 to M6 run at the follower's current density,
and d1 matches the follower's within 1 mV at tt. The M4 and M5 branch then
carries the follower's full k I1, about 180 uA, which costs about 90 uA
against a half copy. M7 and M2 (one and three fingers) are kept whole, so M7
runs at about half density.

MB1 has 29 fingers, and 14 or 15 fingers would put IFIX 3.4 % below or above
half, against the 1 % that REFP needs. ``refbuf_rfp`` therefore doubles the
diode MB0 and keeps all 29 fingers of MB1, so IFIX is half by width with every
finger at 5 uA. MB2 stays single and MB3 is halved, so both run at the
follower's densities and the drain of MB1 (nb3) sits as far below nb1 as in
the follower. With MB2 doubled as well, IFIX fell to 0.989 of half at tt in
the same scratch deck. The doubled diode puts the IBIAS pin about 0.1 V lower
than on ``refbuf_efp`` (1.70 V against 1.81 V at tt), which gives the bias
generator's output more headroom. The bypass capacitors MC1 and MC2 are
halved.

Compensation
~~~~~~~~~~~~

With VREFIN = 0.7 V, FBN = 1.3 V and FBP = 2.0 V, R1 and R2 carry 0.6 V / 200
kOhm = 3 uA out of FBN into VREFIN, R3 and R4 carry 2.0 V / 200 kOhm = 10 uA
out of FBP to VSS, and R5 and R6 carry 0.7 V / 200 kOhm = 3.5 uA from FBP into
FBN. FBP must therefore source 13.5 uA, and FBN takes in a net 0.5 uA. The
replica's M2 must carry that current on top of I1, so that M1 runs at the
follower's density.

On ``refbuf_rfn`` the 0.5 uA would need 0.1 uA more IFIX (0.14 %), a hundredth
of one MB1 finger. Without it the replica's M1 runs 0.14 % low, and the
half-density mirrors already raise it by more than that, so no compensation is
drawn.

On ``refbuf_rfp`` the 13.5 uA would need 4.5 uA more IFIX through n = 3. The
half-density M7 raises n and, through the drain voltage of M6, lowers the
M5:M6 copy, and both add current to the replica's M1, most at ss_3v0_hot. MB4,
a narrow finger with its gate on nb1 and its drain on nb3, therefore adds
less, 3.6 uA at tt, through the cascode MB3. Its width of 1.2 um was chosen in
scratch copies of the test deck, as the one with the least worst-case
deviation of the M1 ratio from 2 over the six corners. Because it is narrow,
its current falls to 3.2 uA at 125 C and rises to 4.3 uA at -40 C, which
follows the chain's error.

.. list-table:: MB4 (L = 1 um) of refbuf_rfp over the six corners, scratch decks
   :header-rows: 1
   :widths: 28 18 27 27

   * - MB4
     - Current at tt
     - REFP M1 ratio
     - FBP - REFP
   * - none
     - 0
     - 2.040 to 2.076
     - -5.03 mV to -3.40 mV
   * - 1 um
     - 3.04 uA
     - 1.9998 to 2.0186
     - -1.58 mV to 0.01 mV
   * - 1.2 um, drawn
     - 3.63 uA
     - 1.9920 to 2.0105
     - -0.89 mV to 0.69 mV
   * - 1.5 um
     - 4.02 uA
     - 1.9833 to 2.0066
     - -0.40 mV to 1.44 mV
   * - 2 um, a unit finger of MB1
     - 4.87 uA
     - 1.9682 to 1.9981
     - 0.12 mV to 2.76 mV

The divider current follows the rppd sheet resistance, while MB4 follows the
reference. With the MOS devices at tt, res_wcs lowers the FBP load from 13.61
uA to 12.40 uA and res_bcs raises it to 15.09 uA. Against res_typ, res_wcs
leaves 1.2 uA of compensation without load, and res_bcs adds 1.5 uA of load
that nothing compensates. The REFP ratio then moves from 2.0056 to 1.9991 and
2.0135, and FBP - REFP from -0.40 mV to 0.06 mV and -0.96 mV, so the resistor
spread alone is worth about 0.4 % of ratio and 0.6 mV. The net 0.5 uA into FBN
moves by less than 0.06 uA and does not show in the REFN ratio. With the
references at 0.8 and 1.25 times 10 uA, MB4 scales and the divider does not,
and the REFP ratio becomes 2.0247 and 1.9894.

Replica test
~~~~~~~~~~~~

The test group ``replica`` runs ``tests/cases/replica_op.sp`` on the schematic
netlists of all four cells. One ideal source drives the gates of
``refbuf_efn`` and ``refbuf_rfn``, and another those of ``refbuf_efp`` and
``refbuf_rfp``. The deck steps each source, one operating point at a time,
until the follower's unloaded output sits at 1.3 V or 2.0 V, to within a few
microvolts. Every cell has its own ideal 10 uA reference and its own supply
source. The replica outputs carry the divider of the top level, six resistors
of twelve rppd units of 16 um by 0.5 um each (100.3 kOhm), from an ideal 0.7 V
source through INP to FBN, from FBP through INM to VSS, and from FBP through
VCMS to FBN. The currents are read from the devices' ids at the last operating
point.

Every corner has its own cases, and each limit is a case of its own. The REFN
and REFP M1 ratios, follower over replica, must lie within 2 % of 2, and the
IFIX of ``refbuf_rfp`` (MB1 alone) within 1 % of half of that of
``refbuf_efp``. A corner whose deck fails, or leaves a value unprinted, fails
every case of that corner. The group also runs tt with each resistor corner
alone and with the references at 0.8 and 1.25 times. To run it, enter this
from the project root::

    make build/netlist/refbuf_efn.spice build/netlist/refbuf_efp.spice \
        build/netlist/refbuf_rfn.spice build/netlist/refbuf_rfp.spice
    tclsh tests/run.tcl replica

The ten runs take about 15 s together. The figures below are from that command
at commit a672405, with the replica cells, the test group and its deck not yet
committed in the working tree. All 57 cases passed.

.. list-table:: Followers and replicas at the six corners (uA and mV)
   :header-rows: 1
   :widths: 24 12 13 13 13 13 12

   * - Figure
     - tt
     - ss_3v0_hot
     - ss_3v0_cold
     - ss_3v6_hot
     - ff_3v6_hot
     - ff_3v6_cold
   * - I1 of refbuf_efn
     - 200.41
     - 200.04
     - 200.83
     - 199.51
     - 200.50
     - 200.05
   * - I1 of refbuf_rfn
     - 100.56
     - 100.35
     - 100.87
     - 99.92
     - 100.45
     - 100.64
   * - REFN ratio
     - 1.9930
     - 1.9935
     - 1.9909
     - 1.9966
     - 1.9960
     - 1.9878
   * - REFN IFIX, share of half
     - 1.0019
     - 1.0045
     - 1.0020
     - 1.0024
     - 1.0020
     - 1.0013
   * - FBN - REFN
     - -0.357
     - -0.417
     - -0.431
     - -0.209
     - -0.235
     - -0.540
   * - I1 of refbuf_efp
     - 297.21
     - 307.52
     - 306.27
     - 299.37
     - 290.83
     - 281.30
   * - I1 of refbuf_rfp
     - 148.19
     - 154.38
     - 153.59
     - 148.91
     - 144.91
     - 140.23
   * - REFP ratio
     - 2.0056
     - 1.9920
     - 1.9941
     - 2.0105
     - 2.0069
     - 2.0060
   * - IFIX of refbuf_efp
     - 283.80
     - 283.02
     - 283.48
     - 283.50
     - 282.96
     - 283.87
   * - IFIX of refbuf_rfp
     - 141.16
     - 140.85
     - 140.87
     - 141.10
     - 140.80
     - 141.12
   * - REFP IFIX, share of half
     - 0.9948
     - 0.9953
     - 0.9939
     - 0.9954
     - 0.9952
     - 0.9942
   * - MB4
     - 3.631
     - 3.213
     - 4.337
     - 3.219
     - 3.218
     - 4.354
   * - FBP - REFP
     - -0.397
     - 0.694
     - 0.399
     - -0.885
     - -0.553
     - -0.368
   * - FBN takes in
     - 0.506
     - 0.457
     - 0.469
     - 0.546
     - 0.549
     - 0.568
   * - FBP sources
     - 13.609
     - 12.173
     - 12.505
     - 14.815
     - 14.819
     - 15.220
   * - REFP - REFN less FBP - FBN
     - 0.040
     - -1.111
     - -0.830
     - 0.676
     - 0.318
     - -0.172

Both ratios hold at every corner, REFN within 0.61 % and REFP within 0.53 %,
and the IFIX of ``refbuf_rfp`` lies 0.46 % to 0.61 % below half. The outputs
differ from their followers by at most 0.54 mV on REFN and 0.89 mV on REFP,
and REFP - REFN differs from FBP - FBN by -1.11 mV to 0.68 mV. This systematic
part adds to the mismatch of the accuracy budget.

.. list-table:: Extra runs at tt (uA and mV)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - res_wcs
     - res_bcs
     - reference 0.8 times
     - reference 1.25 times
   * - REFN ratio
     - 1.9927
     - 1.9933
     - 1.9922
     - 1.9935
   * - REFP ratio
     - 1.9991
     - 2.0135
     - 2.0247
     - 1.9894
   * - REFP IFIX, share of half
     - 0.9948
     - 0.9948
     - 0.9952
     - 0.9945
   * - FBP - REFP
     - 0.062
     - -0.957
     - -1.579
     - 0.837
   * - REFP - REFN less FBP - FBN
     - -0.433
     - 0.616
     - 1.220
     - -1.201

With their own references, and ``refbuf_rfp`` with the 13.6 uA it sends into
the divider, the replicas draw 233.6 uA (``refbuf_rfn``) and 501.9 uA
(``refbuf_rfp``) at tt, against 455.2 uA and 776.8 uA for the followers. That
is about 120 uA more than half of the followers, mostly the whole M4 and M5
branch of ``refbuf_rfp``, so the buffer's estimate under Current above rises
to about 2.3 mA at tt.
