Laret primitives
================

Laret draws analog layout for the IHP SG13G2 3.3 V devices (sg13_hv_nmos,
sg13_hv_pmos, rppd and cap_cmim) in Magic. Every primitive is a Tcl procedure
in the namespace ``laret`` that draws into the current cell. The guard ring,
the mirror and the pair have xschem symbols whose netlists list the same
devices. A string has as many pins as it has taps, so its schematic repeats
the PDK's rppd symbol, one instance for each unit and each dummy, and a
capacitor array is drawn with the PDK's cap_cmim symbol in the same way.
Devices are drawn with the generators of the PDK (``magic::gencell``), so
every device is the PDK's own. The library has six primitives:
``laret::guard_ring``, ``laret::cascode_mirror``, ``laret::diff_pair``,
``laret::rppd_string``, ``laret::cmim_array`` and ``laret::device_row``. A
device row, like a string, is drawn in a schematic with the PDK's own device
symbols. Layout scripts join the primitives with the helpers described under
`Helpers for layout scripts`_, and ``laret::size`` gives the size of a
primitive before it is drawn.

Loading the package
-------------------

Start Magic with the SG13G2 technology from the project root, then load the
package:

.. code-block:: tcl

   lappend auto_path [file normalize lib]
   package require laret

Every primitive takes one dict of parameters, which is merged over its
defaults. All sizes and coordinates are in um.

Guard ring
----------

``laret::guard_ring`` draws a closed ring around a clear box. A ptap ring
connects the substrate, and an ntap ring is drawn in NWell, which also covers
the inside of the ring and extends 0.62 um beyond it. Contact strips run along
all four sides, with Metal1 over the whole ring. The procedure returns the
outer box (llx lly urx ury), which includes the NWell of an ntap ring.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Key
     - Default
     - Meaning
   * - type
     - required
     - ``ptap`` (substrate) or ``ntap`` (NWell)
   * - box
     - required
     - Clear area inside the ring (llx lly urx ury)
   * - width
     - 0.78 (ptap), 1.0 (ntap)
     - Ring width. The default is also the least value accepted. The ntap
       minimum follows the PDK rule NBL.a.
   * - label
     - none
     - Net name, without spaces, labelled on the Metal1 at the middle of the
       lower side

The following call places a substrate ring labelled VSS around a 10 um by
6 um area:

.. code-block:: tcl

   set outer [laret::guard_ring {type ptap box {0 0 10 6} label VSS}]

Cascode mirror
--------------

``laret::cascode_mirror`` draws a wide-swing cascode current mirror whose
cascode gates are biased from outside. The mirror row holds the reference and
output fingers, and the cascode row is placed above it in the same columns,
with the routing tracks between the rows. For a 1:4 mirror each row reads
dummy, out, out, ref, out, out, dummy. Every dummy is tied to the rail. The
mirror has its own guard ring (ptap for type n, ntap for type p), which
carries the rail. The procedure returns the outer box of the ring. A mirror
can also be drawn without its cascode row, with several reference fingers
and with output fingers of another width, as described under `Ratios and
mirrors without cascode`_, and with its gate bar above the row, as described
under `Gate bar above the row`_.

.. figure:: images/laret_mirror_n.png
   :width: 60 %

   The test cell laret_mirror_n (type n, ratio 4), with the mirror row at the
   bottom and the cascode row at the top.

For type n the devices are connected as follows. Type p exchanges every device
type and rail (VDD in place of VSS).

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15

   * - Device
     - Drain
     - Gate
     - Source
     - Fingers
   * - M1, reference
     - A
     - IIN
     - VSS
     - 1
   * - M2, output
     - B
     - IIN
     - VSS
     - N
   * - M3, reference cascode
     - IIN
     - VCASC
     - A
     - 1
   * - M4, output cascode
     - IOUT
     - VCASC
     - B
     - N

The ports are labelled on metal (IIN and IOUT on Metal2, VCASC on Metal1).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Function
   * - IIN
     - Reference current input (drain of M3, gates of M1 and M2)
   * - IOUT
     - Output current (drain of M4)
   * - VCASC
     - Cascode gate bias, supplied from outside
   * - VSS or VDD
     - Rail of the mirror (VSS for type n, VDD for type p), also the guard
       ring

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Key
     - Default
     - Meaning
   * - type
     - required
     - ``n`` (sg13_hv_nmos) or ``p`` (sg13_hv_pmos)
   * - w
     - required
     - Width of one finger, at least 0.3 um
   * - l
     - required
     - Length of the mirror devices M1 and M2, at least 0.45 um (type n) or
       0.40 um (type p)
   * - ratio
     - required
     - Whole number N of a 1:N mirror, A:B with A reference and B output
       fingers, or A:B:C... with one output for each count after the first,
       each a whole number of 1 or more
   * - lc
     - required with a cascode
     - Length of the cascode devices M3 and M4, with the same minimum as l
   * - cascode
     - 1
     - 1 draws the cascode row, 0 leaves it out
   * - wout
     - w
     - Width of one output finger (M2 and M4), at least 0.3 um
   * - ring
     - as guard_ring
     - Width of the guard ring
   * - origin
     - 0 0
     - Lower left corner of the outer box (x y)
   * - labels
     - none
     - Dict from the drawn labels (IIN, IOUT, VCASC and VSS or VDD) to nets of
       the enclosing cell. A label renamed to an empty name is not written.
   * - ports
     - all
     - Drawn labels, by their names in the table above, that are made ports.
       The others are written as plain labels.
   * - ring_name
     - none
     - Plain text on the Metal1 of the ring that names the ring
   * - gate
     - bottom
     - Side of the row on which the mirror gates are joined, ``bottom`` or
       ``top``. ``top`` needs ``cascode 0``.

Note that the finger width has a higher minimum than the PDK's 0.15 um because
the routing relies on the straight contacts of the generator and not on its
dogbone shapes. The following call draws the NMOS test mirror:

.. code-block:: tcl

   laret::cascode_mirror {type n w 6 l 1 ratio 4 lc 1}

Ratios and mirrors without cascode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A ratio A:B places A reference and B output fingers between the two
dummies, and a plain N is read as 1:N. The fingers are ordered as a mirror
image about the middle column. Each kind with an odd count puts one finger
in the middle (the reference first when both counts are odd), and the
columns on either side of the middle hold half of the remaining fingers of
each kind, with the reference fingers spread evenly among the output
fingers. Because the order reads the same from both ends, each kind has its
x centroid on the middle column. Only when both counts are odd is this not
possible. The reference centroid then lies 1/(2A) of a column pitch left of
the middle and the output centroid 1/(2B) right of it, which keeps the
earlier order of a 1:N mirror with an odd N. The following orders result:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Ratio
     - Order between the dummies
   * - 4 or 1:4
     - out out ref out out
   * - 5 or 1:5
     - out out ref out out out
   * - 2:1
     - ref out ref
   * - 2:2
     - ref out out ref
   * - 8:4
     - ref out ref ref out ref ref out ref ref out ref
   * - 3:5
     - out ref out ref out out ref out

With ``wout`` the output fingers (and their cascodes) have their own width,
for example 2 x 10 um : 1 x 11 um for k = 0.55. The mirror fingers are
aligned at their gate side and the cascode fingers at theirs, so the x
centroids stay in the middle but the y centroid of the wider kind is higher
in the mirror row. Each dummy takes the width of the finger beside it.

With ``cascode 0`` the cascode row, the tail track and VCASC are left out.
Each reference drain is joined to the gates as the diode at IIN, and each
output drain goes to IOUT. The mirrors in the chain of an enhanced source
follower are drawn in this way, because each node of the chain adds a pole
to the follower's feedback loop and a cascode node would add one more.
``lc`` is then not needed. The devices of a mirror without cascode are connected as follows,
for type n:

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15

   * - Device
     - Drain
     - Gate
     - Source
     - Fingers
   * - M1, reference
     - IIN
     - IIN
     - VSS
     - A
   * - M2, output
     - IOUT
     - IIN
     - VSS
     - B

Several mirrors can be drawn into one cell. ``labels`` then names each
mirror's nets after the nets of that cell, and ``ports`` keeps the labels
that are not pins of the cell as plain labels, for example:

.. code-block:: tcl

   laret::cascode_mirror {type n w 1 l 0.45 ratio 1:5 cascode 0
       labels {IIN x7 IOUT OUT} ports {IOUT VSS} ring_name M2M7 origin {0 20}}

``ring_name`` writes a plain label on the upper side of the ring, and the
rail label stays on its lower side. The guard-ring check reads both from the
Metal1 text layer and prints both (``named M2M7,VSS``), so a later step can
find that ring by its name. Magic's extraction keeps the rail name for the
ring's net, whether the rail label is a port or a plain label. This was
found with ``extract all`` and ``ext2spice`` in Magic on mirrors with the
ring names M3M4 and A, and the test cell laret_mirror_simple passes LVS
with its ring named M3M4 and the port VSS. A ring name must differ from the
mirror's nets, and a label renamed to an empty name is not written.

To route to a mirror from the cell around it, you can name a variable as a
second argument. The variable receives a dict with the following keys, in
which each rectangle is given as llx lly urx ury in um:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Key
     - Contents
   * - outer
     - Outer box of the ring, as returned
   * - in
     - Metal2 rectangle of the IIN track
   * - out
     - Metal2 rectangle of the IOUT track, or of IOUT1 with several outputs
   * - outs
     - List of the Metal2 rectangles of every output track, in the order of
       the ratio
   * - rail_y
     - Height of the rail track, empty with ``gate top``
   * - bar_y
     - Height of the via1 on the mirror gate bar
   * - bar
     - Metal1 rectangle of the mirror gate bar
   * - riser
     - Metal2 rectangle of the riser from the gate bar up to the IIN track,
       empty with ``gate top``
   * - vcasc
     - Metal1 rectangle of the cascode gate bar, empty without the cascode
       row

A track shorter than two track widths is lengthened equally at both ends, so
the drain of a single output finger lies at the middle of the out rectangle.
``laret::track_y`` gives the height of a track from its rectangle, for
example:

.. code-block:: tcl

   laret::cascode_mirror {type n w 1 l 0.45 ratio 1:5 cascode 0
       labels {IIN x7 IOUT OUT} ports VSS} m72
   set out_y [laret::track_y [dict get $m72 out]]

Besides the test cells, the following mirrors passed the kit's DRC in
``signoff run signoff/laret.toml --only drc``, with the layout script of
laret_mirror_simple changed for each run (library as at commit c497812).
They were not run through LVS.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Mirror
     - Use
   * - type p, w 2 um, l 0.4 um, ratio 8:4, cascode 0
     - M3 to M4 of refbuf_efn
   * - type n, w 1.5 um, l 0.45 um, ratio 1:1, cascode 0
     - M5 to M6 of refbuf_efn
   * - type n, w 1 um, l 0.45 um, ratio 1:5, cascode 0
     - M7 to M2 of refbuf_efn
   * - type p, w 0.35 um, l 0.7 um, ratio 1:14, cascode 0
     - sizes of MB0 and MB1 of refbuf_efn
   * - type n, w 10 um, l 0.45 um, ratio 2:1, wout 11 um, lc 0.45 um
     - 2:1 with wout and its cascode row
   * - type p, w 4 um, l 0.45 um, ratio 2:2, cascode 0
     - M5 to M6 of refbuf_efp
   * - type p, w 6 um, l 0.45 um, ratio 1:3, cascode 0
     - M7 to M2 of refbuf_efp
   * - type n, w 2 um, l 1 um, ratio 1:29, cascode 0
     - MB0 to MB1 of refbuf_efp
   * - type p, w 4 um, l 1 um, ratio 3:5, wout 2 um, lc 1 um
     - both counts odd, with a cascode row
   * - type n, w 0.3 um, l 0.45 um, ratio 1, cascode 0
     - smallest mirror without cascode

Several outputs
~~~~~~~~~~~~~~~

A ratio A:B:C... gives A reference fingers and one output for each further
count, for example 15:15:7:7:7:7 for a reference diode and five outputs. The
outputs are labelled IOUT1, IOUT2 and so on, in the order of the ratio, and
each has its own output track and, with the cascode row, its own tail track.
With several reference fingers and the cascode row, the cascode sources of the
references (A) share a track as well. Without that track each reference
column kept a node A of its own, which does not match the single net A of
the table above, so a mirror with several references and a cascode row is
drawn differently from the library of commit c497812 that the DRC list above
names. Without the cascode row each output has only its output track. The
channel then holds, from the bottom up, the rail, IIN, the reference tail,
the output tails and the output tracks, so the ring grows by 0.6 um for each
added track. Each half of the row spreads
half of every kind evenly, always placing the kind that is furthest behind its
share, and one finger of each kind with an odd count goes into the middle
block. A kind with an even count therefore has its centroid on the middle
column, and one with an odd count is off it by at most half the middle block
over its count. The ratio 2:2:1:3 reads ref out1 out3 out2 out3 out3 out1 ref.
The devices of output k are connected as M2 and M4 in the table above, with
IOUTk for IOUT and an internal node of their own for B.

The test cell laret_mirror_multi draws type n, w 2 um, l 1 um, lc 1 um and
ratio 2:2:1:3, and passes DRC and LVS in ``signoff run signoff/laret.toml``.
Its schematic lists each output's pair of devices and the four dummies.

.. figure:: images/laret_mirror_multi.png
   :width: 50 %

   The test cell laret_mirror_multi, with the reference tail, three output
   tails and three output tracks in the channel between the rows.

Gate bar above the row
~~~~~~~~~~~~~~~~~~~~~~

With ``gate top`` a mirror without cascode is drawn so that its gate net
carries less wiring. Use it where that net is a node of a fast loop, as in
the chain of an enhanced source follower. The columns, the dummies and the
ring are those of the drawing above, but the fingers have their gate pads on
the upper side, and the gates are joined by a Metal1 bar above the row. Each
reference drain runs up into the bar, each source runs straight down into
the ring, and each output drain runs down to its output track under the row.
There is no rail track, so the gate net runs beside neither the rail nor an
output on Metal2. The bar lies on the upper part of the gate pads, 0.33 um
from the ends of the other strips, and 1 um from the ring. The output tracks
lie one pitch apart under the row, the first 0.45 um below it, and the row
keeps at least 1 um from the lower side of the ring.

IIN is labelled on a short Metal2 landing on the bar, beside the reference
nearest the middle, and ``in`` gives that landing. ``bar`` and ``bar_y`` give
the bar and the height of the landing's via1, and ``rail_y`` and ``riser``
are empty. You can also land a via stack from ``laret::stack_at`` anywhere on
the bar at least 0.21 um inside its ends, for example:

.. code-block:: tcl

   laret::cascode_mirror {type p w 2 l 0.4 ratio 8:4 cascode 0 gate top
       labels {IIN d1 IOUT x5} ports VDD} m34
   laret::check_on $x [dict get $m34 bar] "the M3:M4 gate bar" 0.21
   laret::stack_at $x [dict get $m34 bar_y]

The cascode row would lie where the bar goes, so a call with ``gate top`` and
the cascode row stops with ``laret::cascode_mirror: parameter gate must be
bottom with the cascode row``. ``laret::size`` gives the outer box of this
drawing as of any other. For the M7:M2 mirror of refbuf_efn, ``{type n w 1 l
0.45 ratio 1:5 cascode 0 gate top}``, it gives 15.300 5.120, against 15.300
6.210 with ``gate bottom``, because one output track under the row takes the
place of the three tracks of the channel. The extracted wiring of the three
chain mirrors of refbuf_efn in both drawings is given in doc/followers.rst
under Chain node wiring.

The following mirrors passed the kit's DRC in ``signoff run --only drc``,
each drawn alone into a scratch cell with the library of the working tree on
commit eea4058. The first three also pass LVS as parts of refbuf_efn.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Mirror, all with cascode 0 and gate top
     - Use
   * - type n, w 1 um, l 0.45 um, ratio 1:5
     - M7 to M2 of refbuf_efn
   * - type n, w 1.5 um, l 0.45 um, ratio 1:1
     - M5 to M6 of refbuf_efn
   * - type p, w 2 um, l 0.4 um, ratio 8:4
     - M3 to M4 of refbuf_efn
   * - type n, w 1 um, l 0.45 um, ratio 2:3
     - references at both ends of the row
   * - type n, w 2 um, l 1 um, ratio 3:1:2, wout 1 um
     - two output tracks, narrower outputs
   * - type n, w 10 um, l 2 um, ratio 2:2:1, wout 5 um
     - long fingers with two outputs
   * - type p, w 6 um, l 0.45 um, ratio 1:3
     - sizes of M7 to M2 of refbuf_efp
   * - type p, w 0.35 um, l 0.7 um, ratio 1:14
     - sizes of MB0 and MB1 of refbuf_efn
   * - type n, w 0.3 um, l 0.45 um, ratio 1
     - smallest mirror

Differential pair
-----------------

``laret::diff_pair`` draws a common-centroid differential pair from unit
fingers. Each side (A and B) has ``fingers`` fingers of width w and length l,
spread over two rows. Row 1 reads A B B A A B B A and so on, cut off after
``fingers`` columns, and row 2 is row 1 with A and B exchanged. A dummy finger
is placed at both ends of each row and tied to the ring. All sources are
joined in S. The pair has its own guard ring (ptap for type n, ntap for
type p), and for type p the NWell of every finger is the ring net, which is
then the body of the pair. The procedure returns the outer box of the ring.

.. figure:: images/laret_pair_n.png
   :width: 60 %

   The test cell laret_pair_n (type n, 4 fingers a side), with row 1 at the
   bottom, row 2 at the top and the drain and source tracks between them.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Device
     - Drain
     - Gate
     - Source
     - Body
     - Fingers
   * - Side A
     - DA
     - GA
     - S
     - ring net
     - fingers
   * - Side B
     - DB
     - GB
     - S
     - ring net
     - fingers
   * - Dummies
     - ring net
     - ring net
     - ring net
     - ring net
     - 4

The ports are labelled on Metal2, except the ring net, which is labelled on
the Metal1 of the ring.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Function
   * - GA, GB
     - Gates of side A and side B
   * - DA, DB
     - Drains of side A and side B
   * - S
     - Common source, for the tail current
   * - ring net
     - Guard ring and dummies, and the body of the pair (VSS by default for
       type n, VDD for type p)

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Key
     - Default
     - Meaning
   * - type
     - required
     - ``n`` (sg13_hv_nmos) or ``p`` (sg13_hv_pmos)
   * - w
     - required
     - Width of one finger, at least 0.3 um
   * - l
     - required
     - Length of every finger, at least 0.45 um (type n) or 0.40 um (type p)
   * - fingers
     - required
     - Fingers a side, an even whole number of 2 or more. Each row holds
       ``fingers`` active fingers, half of them of each side.
   * - ring
     - as guard_ring
     - Width of the guard ring
   * - origin
     - 0 0
     - Lower left corner of the outer box (x y)
   * - label
     - VSS (type n), VDD (type p)
     - Name under which the ring label is drawn, without spaces and not one
       of GA, GB, DA, DB and S
   * - labels
     - none
     - Dict from the drawn labels (GA, GB, DA, DB, S and the ring label) to
       nets of the enclosing cell. A label renamed to an empty name is not
       written.
   * - ports
     - all
     - Drawn labels, by their drawn names, that are made ports. The others
       are written as plain labels, the ring label at the same place on the
       ring.
   * - ring_name
     - none
     - Plain text on the upper side of the ring that names it

The following calls draw the two test cells:

.. code-block:: tcl

   laret::diff_pair {type p w 20 l 0.5 fingers 4 label B}
   laret::diff_pair {type n w 5 l 1 fingers 4}

Inside a larger cell you name the pair's nets after the nets of that cell,
as for a mirror. ``labels`` renames the drawn labels, and ``ports`` keeps
those that are not pins of the cell as plain labels. No two labels may name
one net, and a ring name must differ from every net of the pair. The
common-mode amplifier refbuf_ota2 draws its pair as follows, with the gates
and the ring as ports and the drains and the source as plain labels:

.. code-block:: tcl

   laret::diff_pair {type n w 5 l 1 fingers 6
       labels {GA VCMIN GB VCMS DA d1 DB d2 S s} ports {GA GB VSS}} pair

The main amplifier refbuf_ota1 writes only the gate labels. Its ring is
drawn as ``label tail`` and renamed to an empty name, because the tail
mirror already names that net.

.. code-block:: tcl

   laret::diff_pair {type p w 20 l 0.5 fingers 4 label tail
       labels {GA INP GB INM DA "" DB "" S "" tail ""} ports {GA GB}} pair

To route to the pair from the cell around it, you can name a variable as a
second argument. The variable receives a dict with the following keys, in
which each rectangle is given as llx lly urx ury in um:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Key
     - Contents
   * - outer
     - Outer box of the ring, as returned
   * - ga, gb
     - Metal2 rectangles of the gate risers, which carry the GA and GB labels
   * - da, db
     - Metal2 rectangles of the drain risers, which carry the DA and DB labels
   * - s
     - Metal2 rectangle of the source track, which carries the S label

Placement and wiring
~~~~~~~~~~~~~~~~~~~~

Every finger has its source on the left strip and its drain on the right
strip, in both rows, so the strips of a column line up. The gate contacts of
row 1 face down and those of row 2 face up. Metal1 runs vertically and Metal2
horizontally, apart from the Metal2 risers, which stand outside the active
columns. Every crossing is therefore between Metal1 and Metal2.

The channel between the rows holds five Metal2 tracks, from row 1 upward DA1,
DB1, S, DA2 and DB2. A row 1 drain runs up in Metal1 to DA1 (side A) or DB1
(side B), and a row 2 drain runs down to DB2 (side B) or DA2 (side A). The two
source strips of a column are one Metal1 strip across the channel. The gate
channel below row 1 holds GA1 (near) and GB1 (far), and the channel above
row 2 holds GB2 (near) and GA2 (far). Each gate contact has a Metal1 stub to
its track. Every drain, source and gate stub ends in exactly one via1.

The tracks are joined by Metal2 risers. Side A has its risers on the left,
the drain riser (DA1 to DA2) inside the gate riser (GA1 to GA2), and side B
has its risers on the right in the same order. Each track runs from its
riser to its farthest tap and ends short of every other riser.

The two sides share one centroid. Each row holds half the fingers of each
side, so both sides have their y centroid in the middle of the channel. In
every column one row holds A and the other B, so across both rows each side
has one finger in every column and its x centroid is the middle column.

The two sides also have the same metal lengths and via counts:

* Each finger has one via1 on its drain stub and one on its gate stub, so
  each side has ``fingers`` vias on its drain and on its gate.
* The channel is symmetric about the S track. In row 1 side A takes the near
  drain track and side B the far one, and in row 2 the roles are exchanged.
  Each side thus has ``fingers`` / 2 near and ``fingers`` / 2 far drain
  stubs. The gate stubs follow the same pattern (GA1 near row 1, GB2 near
  row 2).
* The DA riser spans DA1 to DA2 and the DB riser DB1 to DB2, three track
  pitches each. The GA riser spans GA1 to GA2 and the GB riser GB1 to GB2,
  which are equal because the two gate channels are mirror images.
* Every pair of columns holds one A and one B finger in each row. The
  farthest A taps from the left risers are therefore in the last two columns,
  one in each row, and the farthest B taps from the right risers are in the
  first two. The drain risers stand at the same distance from the outermost
  drain taps, and the gate risers from the outermost gate contacts, so the
  two tracks of each net have the same total length on both sides.

The test group ``tests/group_pair.tcl`` measures these quantities in the GDS
with KLayout (``tests/wiring_balance.py``). For both test cells, both pairs at
the minimum sizes and pairs of 6 and 8 fingers, side A and side B must have
the same Metal1 and Metal2 area, the same number of via1 and the same gate
area and centroid. A drain riser lengthened by 0.3 um on either side must be
found. Note that the argument covers lengths, not coupling. In the
extraction of laret_pair_p the wiring capacitance is 14.83 fF on DA and
14.79 fF on DB, and 16.07 fF on GA and 16.33 fF on GB (sums of the wiring
capacitors in ``build/signoff/laret/netlists/laret_pair_p.spice`` after
``signoff run signoff/laret.toml`` at commit a6da99f).

Besides the test cells, the following pairs passed the kit's DRC in
``signoff run signoff/laret.toml --only drc``, with the layout scripts of the
test cells changed for the run (library as at commit dc91edb): type n with
w 0.3 um, l 0.45 um and 2 or 8 fingers, w 2 um, l 0.45 um and 6 fingers, and
w 5 um, l 3 um, 2 fingers and ring 2 um, and type p with w 0.3 um, l 0.4 um
and 2 or 6 fingers, w 3 um, l 0.4 um and 8 fingers, and w 10 um, l 2.5 um,
6 fingers and ring 1.5 um. They were not run through LVS.

Resistor string
---------------

``laret::rppd_string`` draws N matched rppd units of equal width and length
in one row. The units are joined in series at alternate ends, so the string
zigzags from T0 at the bottom of the first unit to TN at the free end of the
last one (the bottom for an even N, the top for an odd N). A dummy unit of
the same size is placed at each end of the row, with both heads tied to the
ring. Every unit is drawn by the PDK generator (``sg13g2::rppd``) with
``bar 0``, so the heads carry single contacts and no bar contacts (CntB.h1),
and with the generator's own guard ring off. One ptap ring from
``laret::guard_ring``, labelled VSS, surrounds the row. It ties the dummies
and the substrate, which is the third terminal of every rppd. The procedure
returns the outer box of the ring. In a schematic, draw the string with the
PDK's symbol ``sg13g2_pr/rppd.sym``, one instance for each unit and each
dummy, with the body on VSS and both ends of each dummy on VSS, as in
``xschem/laret/laret_string.sch``.

.. figure:: images/laret_string.png
   :width: 45 %

   The test cell laret_string (eight units of w 0.5 um and l 16 um), with a
   dummy at each end of the row and the joins alternating between the top
   and the bottom.

Every join carries a Metal1 bridge between the two heads that it connects,
and each end has a Metal1 pad over its head contact. The bridges and pads
reach 0.2 um past the poly, because the generator's Metal1 over one head
(0.46 um by 0.16 um at w 0.5 um) is under the Metal1 minimum area of
0.09 um2 (M1.d).
A join listed in ``taps`` is labelled as a pin on its bridge.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Function
   * - T0
     - First end of the string, bottom head of the first unit
   * - T1 to TN-1
     - Join k between units k and k + 1, a pin only when k is in ``taps``
   * - TN
     - Last end of the string
   * - VSS
     - Guard ring, dummies and substrate

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Key
     - Default
     - Meaning
   * - w
     - required
     - Width of one unit, at least 0.5 um (the PDK's rppd minimum)
   * - l
     - required
     - Length of one unit body, at least 0.5 um (the PDK's rppd minimum)
   * - units
     - required
     - Whole number N of units in series, 1 or more
   * - taps
     - none
     - Joins to label as pins, each a whole number from 1 to N - 1
   * - ring
     - 0.78
     - Width of the ptap ring, with 0.78 um also the least value accepted
   * - origin
     - 0 0
     - Lower left corner of the outer box (x y)
   * - labels
     - none
     - Dict from the drawn labels (T0, the tapped joins, TN and VSS) to nets
       of the enclosing cell. A label renamed to an empty name is not written.
   * - ports
     - all
     - Drawn labels that are made ports. The others are written as plain
       labels, the VSS label at the same place on the ring.

The units are placed 0.48 um apart, the spacing of the generator's own
arrays, and 0.6 um of clearance is kept between the poly and the inside of
the ring. That clearance keeps the ring's pSD 0.31 um away from the EXTBlock
(EXTB.c). The following call draws the test string:

.. code-block:: tcl

   laret::rppd_string {w 0.5 l 16 units 8 taps {1 2 3 4 5 6 7}}

Inside a larger cell you name the ends after that cell's nets and keep them
as plain labels, for example for the string of the bias generator:

.. code-block:: tcl

   laret::rppd_string {w 0.5 l 16 units 6 labels {T0 "" T6 ref} ports VSS}

EXTBlock step
~~~~~~~~~~~~~

Magic writes rppd without the EXTBlock layer (GDS 111/0), which the mask set
needs over every poly resistor. The KLayout script
``layout/add_extblock.py`` adds it to the GDS after Magic has written it,
and the Makefile runs it for every cell in ``RPPD_CELLS`` (so far only
laret_string) with the Python of ``$PYTHON_EXE``:

.. code-block:: sh

   $PYTHON_EXE layout/add_extblock.py build/gds/laret_string.gds

The script finds every rppd body (PolyRes with pSD and SalBlock, clear of
Activ) and takes the whole poly of each resistor, heads included. It draws
EXTBlock 0.18 um around that poly, which is the enclosure that the PDK's
rule Rppd.d asks for and that the PDK's KLayout PCell for rppd draws around
the heads. Gaps of up to 0.31 um between neighbouring shapes are filled
(EXTB.b) by the same grow and shrink of 0.155 um as in the EXTBlock rule of
Magic's GDS output style, so a row of units spaced 0.48 um apart gets one
shape. The script stops with a message and a non-zero exit when it
cannot read the file or finds no rppd body, and the Makefile then deletes
the GDS.

Note that the PDK's DRC deck passes a layout with no EXTBlock at all,
because Rppd.d only measures EXTBlock that is present. A GDS built with the
step left out is therefore clean in sign-off and still wrong for the mask
shop. With the enclosure set to 0.10 um in place of 0.18 um, the deck
reports Rppd.d at 22 places on the test string (``signoff run
signoff/laret.toml --only drc`` on commit 63aea19, with the script edited
for that run only).

Capacitor array
---------------

``laret::cmim_array`` draws a matched pair of capacitors from cap_cmim units
of equal size, set out in ``rows`` rows and ``columns`` columns and split into
two halves A and B of equal count. Every unit is drawn by the PDK generator
(``sg13g2::cap_cmim``) and flattened, and the procedure stops if the Metal5
plate that the generator drew is not w + 1.2 um by l + 1.2 um. The
generator's guard ring stays off, because with ``guard 1`` the kit draws a
cap_rfcmim in place of a cap_cmim. By default a ring of dummy units of the
same size surrounds the array. Both plates of every dummy are tied to the
net ``label`` (VSS by default). The array has no substrate tap of its own.
The procedure returns the outline (llx lly urx ury), which is the outer edge
of the dummy plates, or of the outer channels without dummies.

.. figure:: images/laret_cmim.png
   :width: 60 %

   The test cell laret_cmim (4 by 4 units of 30 um by 30 um in a ring of
   dummies), with the collectors of A under the active rows and those of B
   over them.

In the schematic, draw the array with the PDK's symbol
``sg13g2_pr/cap_cmim.sym``, as in ``xschem/laret/laret_cmim.sch``. Pin c0 is
the top plate and comes first, as in the extracted netlist. The dummies are
drawn with both pins on the ring net, which LVS drops as shorted devices.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Function
   * - TA, TB
     - Top plates (TopMetal1) of half A and half B
   * - BA, BB
     - Bottom plates (Metal5) of half A and half B
   * - label (VSS)
     - Both plates of every dummy, labelled on TopMetal1 only when
       ``dummies`` is 1

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Key
     - Default
     - Meaning
   * - w
     - required
     - Width of one unit in x, from 7 um to 75 um in steps of 0.01 um
   * - l
     - required
     - Length of one unit in y, with the same range as w
   * - rows
     - required
     - Number of rows, an even whole number of 2 or more
   * - columns
     - required
     - Number of columns, an even whole number of 2 or more
   * - dummies
     - 1
     - 1 for a ring of dummy units, 0 for none
   * - label
     - VSS
     - Net of the dummies, without spaces and not one of TA, BA, TB and BB
   * - origin
     - 0 0
     - Lower left corner of the outline (x y)

The upper end of the range is the side of the largest MIM that rule MIM.g
allows (5625 um2). The lower end is the default size of the PDK's cap_cmim
model and the lower end of the range that the PDK states for its MIM models.
The 0.01 um step keeps every plate edge on the 5 nm grid, because the
generator draws each plate about its centre. The following call draws the
test cell:

.. code-block:: tcl

   laret::cmim_array {w 30 l 30 rows 4 columns 4}

Common centroid
~~~~~~~~~~~~~~~

Row 0 reads A B B A A B B A and so on, cut off after ``columns`` units, and
each row above is the row below it with A and B exchanged. For the test cell
the rows read ABBA, BAAB, ABBA and BAAB from the bottom. Every row then holds
``columns`` / 2 units of each half, so both halves have their y centroid on
the middle row. Because the number of rows is even, every column holds
``rows`` / 2 units of each half, so both halves also have their x centroid on
the middle column. This is why rows and columns must both be even. An odd
count cannot be split at all, and a shape such as 2 by 3 could be split but
not in this way.

When ``columns`` is a multiple of 4, a half turn about the centre of the
array exchanges A and B. The routing below has the same half-turn symmetry,
so in the test cell every wire of half A has an image of the same shape in
half B, and the extraction gives both halves exactly the same capacitances.

Routing
~~~~~~~

Each plate stays on its own layer, so the active nets have no vias. A channel
9.12 um wide runs on the left of every column, with one more on the right of
the last column, and the rows are 4.74 um apart. From left to right a channel holds the Metal5
bus of B, the TopMetal1 bus of B, the TopMetal1 bus of A and the Metal5 bus
of A. Every unit of A connects to the channel on its left and every unit of B
to the channel on its right. The bottom plate joins its Metal5 bus along the
whole side of the plate, and the top plate joins its TopMetal1 bus through a
tab 1.64 um wide at half height, which crosses the Metal5 bus of the same
half. The buses of A start at the collectors of A under row 0 and end at the
top edge of the last row. The buses of B start at the collectors of B over
the last row and end at the bottom edge of row 0. Under row 0 the TopMetal1
collector lies below the Metal5 collector, and over the last row the order is
reversed, so each TopMetal1 bus crosses the Metal5 collector of its own half.
The pins TA, BA, TB and BB are labelled on the four collectors.

For every shape the two halves therefore have the same wiring:

* one Metal5 bus and one TopMetal1 bus in each of ``columns`` channels, all
  of the same length,
* one Metal5 collector and one TopMetal1 collector, of the same length,
* one identical pair of tabs for each unit,
* one crossing of TopMetal1 over its own Metal5 at each tab and each bus end,
  and no vias.

The dummies are tied to each other across every gap of the ring by a Metal5
strap and a TopMetal1 strap 2 um wide, with one TopVia1 in the middle of the
gap. Metal5 is kept 0.6 um from every other Metal5 (M5.f for plates wider
than 10 um), and TopMetal1 is 1.64 um wide and 1.64 um from other TopMetal1
(TM1.a, TM1.b).

The test group ``tests/group_cmim.tcl`` measures each half in the GDS with
KLayout (``tests/wiring_balance.py``). For the test cell, the minimum 2 by 2
array of 7 um units, a 2 by 4 array of 7 um units without dummies and a 4 by
6 array of 12.5 um by 9 um units, half A and half B must have the same
Metal5 and TopMetal1 area, the same number of TopVia1, and the same plate
area with its centroid at the middle of the outline. The TopMetal1 collector
of A or the Metal5 collector of B lengthened by one 5 nm grid step must be
found, and so must the centroids of an array drawn with A on the left of
every row.

Besides the test cell, the following arrays passed the kit's DRC in
``signoff run signoff/laret.toml --only drc``, with the layout script of the
test cell changed for each run (library as at commit 4ea229f): 2 by 2 units
of 7 um, 2 by 4 units of 7 um without dummies, 4 by 6 units of 12.5 um by
9 um, 2 by 2 units of 75 um and 2 by 4 units of 7 um by 75 um without
dummies. They were not run through LVS.

Device row
----------

``laret::device_row`` places a row of unrelated fingers of one type in one
guard ring and wires each finger to its own nets. It serves the small devices
of a bias circuit, such as start-up devices, diodes that set cascode gates and
capacitors made of MOS gates, which need no matching. Every finger has its
own diffusion and its gate contact below it. The gates reach Metal2 tracks
under the row, and sources and drains reach Metal2 tracks over it, one track
for each net. A net that is a gate and also a source or drain has a track on
both sides, and the two are joined by a Metal3 riser at the right end of the
row. A diode (a gate joined to its own drain or source) is joined under its
finger in Metal1 and needs only the gate track. A source, drain or gate on
the rail runs in Metal1 straight to the ring. The procedure returns the outer
box of the ring.

.. figure:: images/laret_row_n.png
   :width: 50 %

   The test cell laret_row_n, with the gate tracks under the row, the
   source and drain tracks over it and the two Metal3 risers at the right.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Key
     - Default
     - Meaning
   * - type
     - required
     - ``n`` (sg13_hv_nmos, ptap ring) or ``p`` (sg13_hv_pmos, ntap ring)
   * - devices
     - required
     - List of device dicts, placed from the left in this order, each with
       the keys name, w and l (um), fingers (default 1) and the nets gate,
       source and drain. The width is that of one finger.
   * - rail
     - VSS (type n), VDD (type p)
     - Net of the ring, which is also the body of every finger
   * - ports
     - none
     - Nets whose labels are made ports. Every track is labelled with its
       net, and the rail on the lower side of the ring.
   * - ring
     - as guard_ring
     - Width of the guard ring
   * - ring_name
     - none
     - Plain text on the upper side of the ring that names it
   * - origin
     - 0 0
     - Lower left corner of the outer box (x y)

The checks refuse a finger under the PDK's minimum w and l (0.3 um, 0.45 um
for type n and 0.40 um for type p), a finger count under 1, a net name with
spaces, a device whose source and drain are one net off the rail, and a
device dict that lacks a key or has one that is not listed above. A variable
named as the second argument receives a dict with the outer box (outer) and,
under tracks, a dict from each net to its Metal2 track rectangles, the gate
track first for a net on both sides. You route to a track from outside with
``laret::exit_track`` on Metal2 or with a via2 and Metal3 from above.

The following call draws the start-up and core devices of the bias
generator, with its test cell laret_row_n in ``layout/laret_row_n.tcl``:

.. code-block:: tcl

   laret::device_row {type n devices {
       {name MN1 w 4 l 2 gate ref source VSS drain drive}
       {name MN2 w 10 l 1 fingers 2 gate drive source ref drain pgate}
       {name MC1 w 4 l 4 gate drive source VSS drain VSS}
   }} core

Sizes before drawing
--------------------

``laret::size`` gives the width and height of the outer box that a
primitive would return, so that you can plan a floor before anything is
drawn. It takes the name of the primitive and the same params dict, runs
the same checks and draws nothing. A bad parameter stops it with the
primitive's own message, for example ``laret::cascode_mirror: parameter lc
is required``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Argument
     - Meaning
   * - primitive
     - One of guard_ring, cascode_mirror, diff_pair, rppd_string,
       cmim_array and device_row
   * - params
     - The params dict that the primitive would be called with

The result is a list of width and height in um, each on the 5 nm grid. An
origin on that grid does not change the size. The following call sizes the
bias mirror MB0:MB1 of refbuf_sfp before it is placed level with the top of
M2:MD, and gives 18.160 7.210:

.. code-block:: tcl

   set mb_params {type n w 2 l 2 ratio 1:2 cascode 0 labels {IIN IBIAS IOUT g2} ports VSS}
   lassign [laret::size cascode_mirror $mb_params] - mb_height
   set mb_origin [list [expr {[lindex $m2_ring 2] + $well_space}] [expr {[lindex $m2_ring 3] - $mb_height}]]
   laret::cascode_mirror [dict merge $mb_params [list origin $mb_origin]] mb

The size is that of the returned box, which is the outer edge of the ring
(of its NWell for an ntap ring) or, for a capacitor array, the outline.
Magic writes the thick-oxide layer (GDS 44/0) 0.27 um beyond a ptap ring, so
the GDS of laret_mirror_n measures 25.06 um by 30.80 um for a size of
24.52 um by 30.26 um. Allow for that margin when you place cells edge to
edge.

The size test in ``tests/primitive_errors.tcl`` asks for the size of every
good call before it draws it. The size must equal the width and height of
the drawn outer box and must leave its cell empty. Every bad parameter case
of a primitive must also stop ``laret::size`` with the same message.

Helpers for layout scripts
--------------------------

A layout script draws the primitives and wires them together with the
helpers below, which live in ``lib/laret`` beside the primitives. They take
plain arguments rather than a params dict and do not check them. Every
coordinate is in um and every rectangle is given as llx lly urx ury. Each
helper snaps what it paints to the 5 nm grid.

Painting and labels
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - Call
     - Action and result
   * - ``laret::rule name``
     - Value of a rule of the kit from the table in ``lib/laret/util.tcl``,
       such as track (0.30), track_pitch (0.60), ptap_width (0.78),
       ntap_width (1.0) and ntap_well (0.62)
   * - ``laret::set_box llx lly urx ury``
     - Sets Magic's box, for example under a plain ``label``
   * - ``laret::paint_rect layer rect``
     - Paints one rectangle of a Magic layer
   * - ``laret::port_label name layer rect``
     - Writes a label in the middle of the rectangle and makes it a port

.. code-block:: tcl

   set half [expr {[laret::rule track] / 2.0}]
   laret::paint_rect metal1 [list $strap_x $y 0.4 [expr {$y + 0.5}]]
   laret::port_label VG metal2 [list -0.75 $vg_low -0.15 $vg_high]
   laret::set_box {*}$m1_label
   label d1 c metal2

Fingers and rows
~~~~~~~~~~~~~~~~

A finger is one device from the kit's generator, flattened in place. Its
source strip is on the left and its drain strip on the right, and its gate
contact faces the side that ``gate_side`` names (top or bottom). A row is a
list of fingers that starts 0.6 um inside the left side of a ring and steps
by l + 1.18 um. The first and last finger of a row are usually tied to the
ring as dummies.

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - Call
     - Action and result
   * - ``laret::finger type w l gate_side x y``
     - Places one finger of type n or p with the lower left corner of its
       diffusion at x y, and gives a dict of its centre, diff (rectangle),
       left and right (x of the source and drain strips), strip_low and
       strip_high (ends of the strips) and pad (Metal1 of the gate contact)
   * - ``laret::strip_to finger side y``
     - Extends the left or right Metal1 strip of a finger to the height y
   * - ``laret::finger_row type w l gate_side llx y count``
     - Places count fingers in columns from the inner left edge llx of a
       ring and gives the list of fingers
   * - ``laret::row_end row l``
     - Inner right edge of a ring 0.6 um past the last finger of a row
   * - ``laret::tie_dummies row l llx urx low high``
     - Ties the first and last finger of a row to the ring sides at llx and
       urx with Metal1 from low to high
   * - ``laret::join_gates fingers l edge ?side?``
     - Joins the gate contacts of fingers with a Metal1 bar below (bottom,
       the default) or above (top) the diffusion edge, and gives the height
       at which a via1 lands on the bar
   * - ``laret::gate_bar row l edge ?side?``
     - As join_gates, over the fingers of a row between its dummies

.. code-block:: tcl

   set device [laret::finger p 1 0.45 top 0 0]
   laret::strip_to $device left -0.8
   set follower [laret::finger_row n 8 $l1 bottom $llx $row_low 6]
   set urx [laret::row_end $follower $l1]
   laret::tie_dummies $follower $l1 $llx $urx [expr {$row_low - 0.5}] [expr {$d1_y + 0.5}]
   set bar_y [laret::gate_bar $follower $l1 $row_low]
   laret::join_gates [lrange $upper 1 7] $lb [expr {$upper_low + $wb}] top

Vias, tracks and wires
~~~~~~~~~~~~~~~~~~~~~~

Metal1 runs vertically and Metal2 horizontally. Metal3 carries the risers
between tracks that Metal2 cannot join.

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - Call
     - Action and result
   * - ``laret::via1_at x y``
     - One via1 centred on the point, with its Metal1 and Metal2 pads
   * - ``laret::via2_at x y ?pads?``
     - One via2 with square Metal2 and Metal3 pads, or with pads cross, a
       Metal2 pad along x and a Metal3 pad along y as narrow as the cut
   * - ``laret::stack_at x y ?pads?``
     - A via1 and a via2 on a Metal1 strip, with a Metal2 square of
       0.42 um that can stand alone
   * - ``laret::track layer x0 x1 y``
     - A horizontal track of track width that reaches half a track width
       past x0 and x1, lengthened equally at both ends to at least two track
       widths, and gives its rectangle
   * - ``laret::wire layer points ?width?``
     - A Manhattan wire through a list of points x y x y ..., of track width
       unless given
   * - ``laret::track_y rect``
     - Centre line of a horizontal track from its rectangle
   * - ``laret::exit_track outer y x``
     - A Metal2 track at y from 1 um past the middle of a ring (outer box)
       out to x, and gives its rectangle
   * - ``laret::riser x from to``
     - A Metal3 riser at x between two heights, with a via2 at each end
   * - ``laret::bridge outer_a outer_b inset_a inset_b``
     - Joins two rings that face each other across a gap with Metal1. Each
       inset is the NWell margin of its ring, 0.62 um for an ntap ring and
       0 for a ptap ring.

.. code-block:: tcl

   laret::via1_at [dict get $finger right] $d1_y
   set vg [laret::track metal2 -0.6 $first $bar_y]
   laret::stack_at $link_x $mb_bar_y
   laret::via2_at $out_x $out_y cross
   laret::wire metal3 [list $link_x $mb_bar_y $link_x $upper_bar_y]
   laret::exit_track $mb_ring [laret::track_y [dict get $mb out]] $g2_x
   laret::riser $s_x $s_y $mt_out_y
   laret::bridge $mc_ring $m2_ring $well $well

Landing checks
~~~~~~~~~~~~~~

A riser that lands on a track must fall between its ends with room for its
pad, or the via is left hanging. These helpers test a landing before it is
drawn. The margin is half the Metal2 pad that lands, 0.15 um for a via2 by
default. Give 0.21 um for a stack from ``laret::stack_at``.

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - Call
     - Action and result
   * - ``laret::on_track x rect ?margin?``
     - 1 when x lies on the track at least margin inside its ends, else 0
   * - ``laret::check_on x rect what ?margin?``
     - Stops with ``laret: the riser at X misses WHAT RECT`` when x does not
       lie on the track
   * - ``laret::track_point rect x ?inset?``
     - The point nearest x that lies at least inset (1 um by default) inside
       the ends of a track, or the middle of a track too short for that

.. code-block:: tcl

   laret::check_on $x [dict get $m34 in] "the M3 input track"
   laret::check_on $gate_x $fold_vcn_bar "the cascode gate bar" 0.21
   if {![laret::on_track $x $target 0.21]} {
       laret::track metal2 $x [expr {$x < [lindex $target 0] ? [lindex $target 0] + $half
           : [lindex $target 2] - $half}] $y
   }
   set x [laret::track_point $rect [expr {$nbank_x + 6.0}]]

Channels
~~~~~~~~

A channel is a stack of Metal2 lines, one for each net, a track pitch apart.
Every net reaches its line on a Metal3 drop. The channel is kept as a dict of
the line heights (lines), the columns taken so far as net and x pairs (drops)
and the upper edge of the top line (high). A drop within 0.8 um of another is
refused, so that every drop has a column of its own. Each line is drawn last,
from its first to its last column, and a line without a column stops the
script. A column that meets its line without a drop, such as the Metal2 tie
from the VSS line of the bias generator down to a ring, is noted in drops by
hand.

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - Call
     - Action and result
   * - ``laret::channel nets low``
     - Gives a new channel with the first line half a track above low
   * - ``laret::channel_drop channel_name net x y``
     - Drops net from the point x y to its line and notes the column in the
       channel variable named
   * - ``laret::channel_lines channel``
     - Draws every line of the channel

The bias generator joins its rows and mirrors through one channel:

.. code-block:: tcl

   set channel [laret::channel {VSS ref kick drive ncas ngate pcas pgate} $channel_low]
   set channel_high [expr {[dict get $channel high] + 1.0}]
   laret::channel_drop channel ref $t6_x $t6_y
   dict lappend channel drops VSS $vss_x
   laret::channel_lines $channel

Small blocks
~~~~~~~~~~~~

These helpers draw a few devices in a ring of their own, for shapes that
the primitives do not cover. Unlike the primitives they do not check their
arguments.

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - Call
     - Action and result
   * - ``laret::rail_row type w l origin drains nets rail``
     - A row of single fingers between two dummies in a ring with its outer
       box at origin, one finger for each entry of drains. Every source and
       both dummies go to the rail track, and each drain to the track of its
       entry in drains.
       The tracks are stacked over the row as rail and then nets. The gates
       are left to you. Gives a dict of outer, row (the active fingers),
       tracks (net to Metal2 rectangle) and row_low (lower edge of the
       fingers).
   * - ``laret::diode_finger type w l llx lly drain_high label``
     - One diode-connected finger between two dummies in a ring whose inside
       starts at llx lly, labelled label. The gate bar is on top, the source
       runs down to the ring and the drain up to drain_high. Gives the outer
       box, the finger and the height of the bar.
   * - ``laret::cap_row type w l count origin headroom``
     - A row of MOS capacitor fingers in a ring with its outer box at
       origin, with headroom um between the fingers and the upper side of
       the ring. Sources and drains run up to that side, which is the rail,
       and the gates are joined on a bar below. Gives a dict of outer, bar_y
       and row.
   * - ``laret::mirror params``
     - ``laret::cascode_mirror`` with ``cascode 0`` and the rail as its only
       port, unless params says otherwise. Gives the outer box and the
       heights of the input and output tracks.

The following calls come from refbuf_ota1, refbuf_ota2, refbuf_efp and
refbuf_sfn:

.. code-block:: tcl

   set nbias [laret::rail_row n 0.5 4 [list $x0 [lindex $pair_origin 1]] \
       {pb vcn vcp vcn pb} {vcn pb vcp} VSS]
   lassign [laret::diode_finger n 2 1 $llx $ptap [expr {$ms_out_y + $half}] VSS] md_ring md md_bar_y
   set mc [laret::cap_row n $mc_width $lc $mc_fingers $mc_origin 1.0]
   lassign [mirror [list type p w 4 l 0.45 ratio 2:2 origin [list $m56_x $top_y] \
       labels {IIN x5 IOUT x7}]] m56 m56_in m56_out

``laret::mirror`` is exported from the namespace, so refbuf_efp imports it
with ``namespace import laret::mirror`` and calls it as ``mirror``. The
planted fault ``tests/faults/halve_n_followers.patch`` edits one of those
calls as it stands.

Errors
------

Every parameter is checked first. A bad parameter stops the procedure with a Tcl error of the form
``laret::PROC: parameter NAME REASON``, and nothing is drawn. The checks reject
an unknown type, a size under its minimum, a ratio or a number of units that
is not a whole number of 1 or more, a tap outside 1 to N - 1, a MIM unit
outside 7 um to 75 um or off the 0.01 um step, a number of rows or columns
that is not an even whole number of 2 or more, a missing required parameter,
an unknown key, a malformed box or origin, a label with spaces, a cascode
other than 0 or 1, and a label or port that the mirror, the pair or the
string does not draw. A params argument that is not a dict is reported as
parameter ``params``. ``laret::size`` reports a missing or unknown primitive
as parameter ``primitive`` and a missing or extra params argument as
parameter ``params``. For example, a mirror called without ``lc``
stops with ``laret::cascode_mirror: parameter lc is required``. You can catch
the error in a layout script:

.. code-block:: tcl

   if {[catch {laret::guard_ring {type pwell box {0 0 5 5}}} message]} {
       puts $message
   }

Every parameter case is listed in ``tests/cases/bad_parameters.txt``, which the
project's test driver (``tclsh tests/run.tcl``) runs in Magic. Each case must
stop with the error that names its parameter and leave its cell empty, and
``laret::size`` must stop on each case of a primitive with the same message.

After the checks, one more error can occur while a mirror, a pair, a string,
a capacitor array or a device row is drawn. If the PDK
generator returns a device whose outline differs from the one the routing
expects, the procedure stops with an error that starts ``laret:`` and names
the device cell. Part of the primitive is then already drawn, so you must
discard the cell.

Test cells
----------

Every primitive is checked through its test cells, which sign-off runs through
the DRC and LVS decks of the PDK and extracts for the testbench.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Cell
     - Contents
     - Ports
   * - laret_ring_p
     - One sg13_hv_nmos (w 1 um, l 0.45 um) in a ptap ring
     - D G S VSS
   * - laret_ring_n
     - One sg13_hv_pmos (w 1 um, l 0.45 um) in an ntap ring
     - D G S VDD
   * - laret_mirror_n
     - Cascode mirror, type n, w 12 um, l 2 um, ratio 4, lc 1 um
     - IIN IOUT VCASC VSS
   * - laret_mirror_p
     - Cascode mirror, type p, w 12 um, l 1 um, ratio 4, lc 1 um
     - IIN IOUT VCASC VDD
   * - laret_mirror_simple
     - Mirror without cascode, type n, w 10 um, l 0.45 um, ratio 2:1, wout
       11 um, ring named M3M4
     - IIN IOUT VSS
   * - laret_mirror_multi
     - Cascode mirror, type n, w 2 um, l 1 um, lc 1 um, ratio 2:2:1:3
     - IIN VCASC IOUT1 IOUT2 IOUT3 VSS
   * - laret_row_n
     - Device row, type n: two fingers, a diode, a device whose gate and
       source are also on the tracks of the other side, and one gated by the
       rail
     - A B C D VSS
   * - laret_pair_p
     - Differential pair, type p, w 20 um, l 0.5 um, 4 fingers a side, ring
       labelled B
     - GA GB DA DB S B
   * - laret_pair_n
     - Differential pair, type n, w 5 um, l 1 um, 4 fingers a side, ring
       labelled VSS
     - GA GB DA DB S VSS
   * - laret_string
     - rppd string, w 0.5 um, l 16 um, 8 units, every join a pin
     - T0 to T8, VSS
   * - laret_cmim
     - cap_cmim array, w 30 um, l 30 um, 4 rows and 4 columns (8 units a
       half), dummies tied to VSS
     - TA BA TB BB VSS

The NMOS mirror uses l = 2 um and w = 12 um so that its 30 mismatch
samples stay within the 3 % stretch row. With w = 6 um and l = 1 um the worst
sample reached 7.4 % (``signoff run signoff/laret.toml`` at commit e01ea45),
because each finger was only 6 um2. With l = 4 um and w = 6 um the worst
sample was within the row, but the cascode left saturation at 0.5 V at
ss_3v0_hot and the ratio error reached 0.96 % (``signoff sim
signoff/laret.toml mirror --samples 30`` on commit e01ea45 with l changed in
the layout script and the schematic).

laret_pair_p is the input pair of OTA1, which needs about 0.4 mS at 30 uA a
side. The start size of w 10 um and l 1 um gave 0.242 mS
(the operating point of ``tests/cases/pair_op.sp`` on the schematic netlist
of commit 022e842), so the pair
uses w 20 um and l 0.5 um, which gives 0.408 mS at the same gate area of
40 um2 a side and therefore the same threshold mismatch. Its ring B is a port,
so you can tie the well to the tail or to VDD. laret_pair_n is the input pair
of OTA2 at its start size. No testbench measures it yet.

Guard-ring check
----------------

The guard-ring check ``checks/guard_rings.py`` reads a GDS with KLayout and
requires that every MOS device group sits in a closed guard ring of its own,
of the right type. Run it from the project root with the Python of
``$PYTHON_EXE``, giving the GDS and its top cell:

.. code-block:: sh

   $PYTHON_EXE checks/guard_rings.py build/gds/laret_mirror_n.gds laret_mirror_n

``make check-guard-rings`` runs the check on every GDS under ``build/gds``,
and ``make test`` runs that target before the tests. The target does not
build the layouts, so run ``make`` first. It fails when ``PYTHON_EXE`` is
not set or when a cell of ``layout/`` has no GDS.

The check flattens the top cell and derives the following shapes. The ptap
and ntap derivations follow the kit's DRC deck, leaving out the block and
DigiSub layers that the deck also reads.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Shape
     - Derivation
   * - MOS group
     - A merged Activ region that carries a gate (Activ under GatPoly). An
       NMOS group lies outside NWell, a PMOS group inside it.
   * - ptap
     - Activ without a gate, under pSD and outside NWell
   * - ntap
     - Activ without a gate, not under pSD and inside NWell
   * - Ring
     - ptap or ntap under Metal1, merged, around a hole

A ring counts for a group when all of the following hold:

* The group lies in a hole of the ring. Because the ring is taken as the tap
  Activ under Metal1, both layers must be closed, and an opening of one
  database unit in either of them leaves no hole.
* The ring is ptap for an NMOS group and ntap for a PMOS group.
* Each straight side of the hole has at least one contact on the ring
  beside it. The corners need none.
* It is the innermost counted ring of that type around the group, and its
  hole contains no other closed ring of tap Activ, of either type and
  whether it counts or not.

The last rule makes each ring the group's own. In a block with an outer
ring, a group whose inner ring is missing fails, because the nearest ring
around it is the outer one, which also encloses the rings of its
neighbours. An outer ring that encloses one group and nothing else is that
group's own ring, so removing the inner ring there is not caught. Note that the contact rule asks for one contact a side, not for
a density. A hole with a jog has a short side that needs its own contact,
so draw rings as rectangles, as ``laret::guard_ring`` does. Ring width,
spacing and enclosures are left to the kit's DRC, and the net of the ring to
LVS.

The layer numbers are kept in ``checks/sg13g2_layers.txt``, one kit layer a
line, and the test group compares every entry with the kit's
``sg13g2.lyp``. You can give another map with ``--layers FILE`` before the
GDS. A map that lacks a layer or holds a line that is not a kit layer with
two numbers stops the check.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Kit layer
     - GDS
     - Use
   * - Activ.drawing
     - 1/0
     - Groups and taps
   * - GatPoly.drawing
     - 5/0
     - Gates
   * - Cont.drawing
     - 6/0
     - Contacts along the ring
   * - Metal1.drawing
     - 8/0
     - Metal over the ring
   * - Metal1.label, Metal1.text
     - 8/1, 8/25
     - Ring names
   * - pSD.drawing
     - 14/0
     - ptap and ntap
   * - NWell.drawing
     - 31/0
     - Group type, ptap and ntap

Output
~~~~~~

The check prints one line for each group, numbered from the bottom row up
and from left to right within a row, and a last line with the count. Boxes
are llx lly urx ury in um. The ring's name is printed when a text label on
Metal1 lies on the ring itself. A label elsewhere on the ring's net is not
used. A group that has no ring of its own is named on a line of its own,
and the check then exits with status 1.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Line
     - Meaning
   * - ``CELL: NMOS group N at (BOX) is in its own ptap ring at (BOX) named VSS``
     - The group has its ring
   * - ``CELL: NMOS group N at (BOX) has no ptap ring of its own``
     - No counted ring of the type is around the group
   * - ``CELL: NMOS group N at (BOX) has no ptap ring of its own, because the
       nearest, at (BOX), also encloses the ring at (BOX)``
     - The nearest ring is shared with another ring
   * - ``CELL: MOS group N at (BOX) straddles the edge of NWell 31/0, so it has
       no type``
     - The group is partly in NWell, which fails
   * - ``CELL: ptap ring at (BOX) is closed in Activ but not in Metal1, so it
       is not counted``
     - Note on a ring with an opening in Metal1 only
   * - ``CELL: ptap ring at (BOX) has no contact along the side from (X Y) to
       (X Y), so it is not counted``
     - Note on a side without a contact
   * - ``CELL: K of N MOS groups have a guard ring of their own``
     - Count, printed last

The check also stops with a message that starts ``guard_rings:`` and exit
status 1 whenever it cannot judge a layout. A layout without a MOS group
never passes, because a wrong layer number for Activ or GatPoly gives the
same result.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Message
   * - No MOS group
     - ``no MOS group in CELL of FILE (no Activ 1/0 under GatPoly 5/0)``
   * - No tap Activ at all, after the group lines
     - ``no tap Activ in CELL of FILE (no Activ 1/0 without a gate)``
   * - Missing GDS
     - ``cannot read FILE: no such file``
   * - GDS that KLayout cannot read
     - ``cannot read FILE: REASON``
   * - Top cell not in the GDS
     - ``FILE has no cell CELL``
   * - Missing or bad layer map
     - ``cannot read layer map FILE``, ``layer map FILE line N is not a known
       layer ...`` or ``layer map FILE lacks LAYER``
   * - No klayout module in the Python
     - ``no KLayout module in PYTHON (REASON)``

Wrong arguments print the usage and exit with status 2.

Cells without transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

A cell without transistors would stop the check on no MOS group. These
cells are listed in ``PASSIVE_CELLS`` in the Makefile (laret_string now, and
laret_cmim ahead of its layout). The target still runs the check on each of
them, requires that stop and prints
``CELL: no transistors (PASSIVE_CELLS), not checked for guard rings``. A
listed cell in which the check finds a group fails the target. Every other
GDS under ``build/gds`` is checked.

Guard-ring tests
~~~~~~~~~~~~~~~~

The test group ``tests/group_guard_rings.tcl`` draws its cases with
``tests/cases/guard_ring_cases.py`` into ``build/tests/guard_rings``. Every
case gave the expected result in ``tclsh tests/run.tcl`` at commit bb42e26
(56 items of the group).

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Case
     - Layout
     - Result
   * - two_groups
     - An NMOS group in a ptap ring (VSS) and a PMOS group in NWell in an
       ntap ring (VDD)
     - passes, both rings named
   * - two_groups_no_ptap, two_groups_no_ntap
     - The same with one ring removed
     - fails, naming that group
   * - opening_both, opening_activ, opening_metal1
     - A ptap ring with a 1 nm opening in Activ and Metal1, in Activ only or
       in Metal1 only
     - fails
   * - bare_side, one_contact_a_side
     - A ring without contacts on one side, and one with exactly one contact
       a side
     - fails, passes
   * - wrong_type_nmos, wrong_type_pmos
     - An NMOS group in an ntap ring, a PMOS group in a ptap ring
     - fails
   * - wrong_type_inner
     - An NMOS group in an ntap ring inside a ptap ring
     - fails
   * - nested, nested_inner_removed
     - Two NMOS groups each in a ptap ring, inside an outer ptap ring, and
       the same with the second inner ring removed
     - passes, fails naming group 2
   * - double_ring_inner_first, double_ring_outer_first
     - One NMOS group in two ptap rings, drawn in both orders
     - passes with the inner ring
   * - outer_ring_alone
     - One NMOS group in the outer ring of double_ring, its inner ring
       removed
     - passes (the limit noted above)
   * - straddle, no_taps, ring_only, empty
     - A group half in NWell, a group without any tap, a ring without a
       group, an empty cell
     - fails with its message

KLayout returns the two rings of double_ring in the same order however they
are drawn, so the group also calls the pick of the innermost ring directly
with a smaller and a larger hole in both orders. It runs the check on a
missing file, a garbled file, a wrong top cell name, layer maps with a wrong
number for Activ, GatPoly, Cont, Metal1 or pSD, a map without NWell, a
garbled map, a missing map and a Python started without its site packages
(no klayout module), and each fails with its message. Last, it runs
``make check-guard-rings`` on the built cells, which must pass, and again
without ``PYTHON_EXE`` and with laret_ring_p listed in ``PASSIVE_CELLS``,
which must both fail.

The fault ``mirror_n_ring_removed`` in ``signoff/laret.toml`` runs
``tests/faults/remove_mirror_n_ring.py`` in signoff's copy of the project.
The script deletes the ring of laret_mirror_n (its Activ, pSD, contacts,
Metal1, pin and label) from ``build/gds/laret_mirror_n.gds``, and
``make check-guard-rings`` must then print
``laret_mirror_n: NMOS group 1 at (1.380 1.780 4.060 13.780) has no ptap
ring of its own``. In ``signoff run signoff/laret.toml`` at commit bb42e26
the faults check passed with this fault caught.

Groups of the NMOS mirror
~~~~~~~~~~~~~~~~~~~~~~~~~

``laret::cascode_mirror`` places ratio + 3 columns, 7 for the test mirror
(ratio 4), and draws one mirror finger and one cascode finger in each column
with the kit's generator, each a single finger (nf 1) with its own Activ.
At l = 2 um a mirror finger's Activ is 2.68 um wide and the columns are
3.18 um apart, so neighbouring fingers are 0.5 um apart. The cascode fingers
(lc = 1 um) are 1.68 um wide and 1.5 um apart, and the two rows are 2.7 um
apart. No two fingers share Activ, so laret_mirror_n has 14 MOS groups, four
of them dummies, all NMOS inside one ptap ring.

The GDS agrees. Counted once with a short KLayout Python script that is not
committed, its 18 Activ shapes merge into 15 regions, of which 14
carry one GatPoly shape each (seven with their lower edge at 1.78 um and
seven at 16.48 um) and one, the ring from (0, 0) to (24.52, 30.26), carries
none. The check lists the same 14 groups, each in its own ptap ring named
VSS (``$PYTHON_EXE checks/guard_rings.py build/gds/laret_mirror_n.gds
laret_mirror_n`` at commit bb42e26).

Mirror testbench
----------------

The testbench ``benches/mirror.sch`` drives 10 uA into IIN of each mirror and
holds VCASC at 1.3 V (type n) or VDD - 1.3 V (type p). Each output is swept
by a DC source from 0.5 V to VDD - 0.5 V in 10 mV steps, and the AC current
into the output at VDD / 2 gives the output resistance. The script
``benches/mirror_figures.tcl`` reads both sweeps and the run log, checks that
every sweep covers the whole range in steps of at most 11 mV, and prints the
worst ratio error of both mirrors and the lower of the two output
resistances. It fails on a missing, empty or unparsed file. One run takes
about 0.2 s, and the whole sign-off of the bench (three corners and 30
mismatch samples on the extracted netlists) about 5 s.

.. list-table::
   :header-rows: 1
   :widths: 25 55 20

   * - Figure
     - Measure
     - Limit
   * - mirror.ratio_err_pct
     - abs(Iout / (4 Iin) - 1), worst over the output range and both mirrors
     - at most 1 %
   * - mirror.rout_mohm
     - Least output resistance at 40 uA with the output at VDD / 2
     - at least 1 MOhm
   * - mirror.ratio_err_pct, 30 mismatch samples
     - As above, with mismatch (stretch row, printed only)
     - at most 3 %

Results
-------

The figures below are from ``signoff run signoff/laret.toml`` at commit
024641f, on the extracted netlists. The ratio error of the NMOS mirror is
largest at the top of the range, where the finite output resistance adds to
it, and at 0.5 V, where the cascode nears the edge of saturation.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_3v0_hot
     - ff_3v6_cold
     - Limit
   * - mirror.ratio_err_pct
     - 0.21 %
     - 0.29 %
     - 0.35 %
     - at most 1 %
   * - mirror.rout_mohm
     - 41.3 MOhm
     - 45.7 MOhm
     - 37.6 MOhm
     - at least 1 MOhm

With mismatch, the worst of 30 samples at tt is 2.28 % (sample 25) against
the 3 % stretch row.

The bench was also run once outside CI at the crossings of process, supply
and temperature that the specification's ranges allow, on the same extracted
netlists (``tclsh benches/mirror_crossings.tcl`` at commit c0d8a38, after
``signoff run``). Every crossing holds both rows.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Crossing
     - mirror.ratio_err_pct
     - mirror.rout_mohm
   * - ss, 3.0 V, -40 C
     - 0.15 %
     - 30.8 MOhm
   * - ff, 3.0 V, 125 C
     - 0.51 %
     - 52.9 MOhm
   * - ff, 3.0 V, -40 C
     - 0.25 %
     - 34.8 MOhm
   * - sf, 3.3 V, 27 C
     - 0.19 %
     - 39.9 MOhm
   * - fs, 3.3 V, 27 C
     - 0.28 %
     - 42.6 MOhm
   * - sf, 3.0 V, 125 C
     - 0.34 %
     - 47.8 MOhm
   * - fs, 3.0 V, 125 C
     - 0.46 %
     - 51.4 MOhm
   * - sf, 3.6 V, -40 C
     - 0.41 %
     - 34.4 MOhm
   * - fs, 3.6 V, -40 C
     - 0.37 %
     - 36.7 MOhm

The test driver compares each figure at VDD / 2 with a hand calculation from
the operating point of the schematic at tt. The output resistance is
compared with ro2 + ro4 + (gm4 + gmb4) ro4 ro2. The ratio error is compared
with (Vds2 - Vds1) gds2 / Id2, because the output device M2 and the reference
device M1 differ only in their drain voltages. The test fails when the output
resistance is more than 10 % and the ratio error more than 25 % away from its
hand value. The figures below are from ``tclsh tests/run.tcl pair mirror`` at
commit ebefee3, with uncommitted changes in the working tree.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure at 1.65 V
     - NMOS bench
     - NMOS hand
     - PMOS bench
     - PMOS hand
   * - Output resistance
     - 41.3 MOhm
     - 41.31 MOhm
     - 247.6 MOhm
     - 247.6 MOhm
   * - Ratio error
     - 0.06742 %
     - 0.06678 %
     - 0.01043 %
     - 0.01036 %

With the PSP models an ``op`` at the default tolerance can stop short of the
true point. The test therefore runs the operating point deck
(``tests/cases/mirror_op.sp``) and the bench a second time with reltol set to
1e-7. Every value that the deck prints, and both output resistances and ratio
errors of the bench at 1.65 V, must lie within 0.01 % of the tight run.
Vds2 - Vds1 must lie within 1 %, because it is only 1.008 mV in the PMOS
mirror (7.853 mV in the NMOS mirror). At tt no value moves, so the deck keeps
the default reltol.

Note that a DC sweep at the default tolerance is no reference for this
comparison. A copy of the deck that swept VDD from 3.0 V to 3.3 V in 50 mV
steps read the reference current of the PMOS mirror as 9.927 uA to
10.022 uA, against 10.000 uA from ``op`` and from the same sweep at reltol
1e-7 (run once at commit ebefee3 and not committed).

Pair testbench
--------------

The testbench ``benches/pair.sch`` drives laret_pair_p with an ideal 60 uA tail
from VDD into S, and ties the ring B to S, so the well follows the tail and
the pair has no body effect (the tail sits at 1.69 V on the schematic at
tt). The gates are
held at 1.0 V plus and minus half of a differential input Vd, and two equal
16.7 kOhm resistors from DA and DB to ground put both drains at 0.50 V. A DC
sweep of Vd from -20.05 mV to 20.05 mV in 0.1 mV steps keeps every point off
0 V, where the nominal curves cross. The deck measures the input at which
V(DA) = V(DB) (``vcross``) and prints ``offset_mv`` as its magnitude in mV. The
sweep spans about 19 times the mismatch sigma, and a crossing outside it fails
the measure and voids the run. laret_pair_p is extracted with wiring
resistance (``parasitics = "rc"``) so that the offset row also sees the
routing.

One run on the extracted netlist takes about 0.25 s (the tt deck that
``signoff run`` wrote at commit a6da99f, run again by ngspice). The whole
bench (three corners and 30 mismatch samples on the extracted netlist) took
3.0 s and 3.2 s in two runs of ``signoff sim signoff/laret.toml pair`` at
commit a6da99f.

.. list-table::
   :header-rows: 1
   :widths: 25 55 20

   * - Figure
     - Measure
     - Limit
   * - pair.offset_mv
     - abs(Vd) at V(DA) = V(DB), without mismatch
     - at most 0.5 mV
   * - pair.offset_mv, 30 mismatch samples
     - As above, with mismatch (stretch row, printed only)
     - at most 6 mV

The figures below are from ``signoff run signoff/laret.toml`` at commit
6fd0611, on the extracted netlist. Without mismatch the fingers are identical
and both sides have the same wiring, so the offset is about 10 nV.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_3v0_hot
     - ff_3v6_cold
     - Limit
   * - pair.offset_mv
     - 1.02e-5 mV
     - 1.06e-5 mV
     - 1.00e-5 mV
     - at most 0.5 mV

With mismatch, the largest of 30 samples at tt is 2.45 mV (sample 13) against
the 6 mV stretch row. Their RMS is 1.063 mV, and the sigma of the signed
crossing that ``signoff sim signoff/laret.toml pair`` prints is 1.02 mV. The
30 values are kept in ``tests/cases/pair_mismatch_samples.txt``, where they
serve only to test the sample reader with a garbled or short file.

The test driver draws its own 30 samples. It runs the bench deck at tt with
the kit's mismatch models (section ``mos_tt_mismatch`` of
``cornerMOShv.lib``) and ``.option seed=N``, once for each seed N from 1 to
30, with the schematic netlist ``build/netlist/laret_pair_p.spice`` in place
of the deck's own copy of the cell. signoff uses the same seeds, so each
sample equals the sample of the same number that
``signoff sim signoff/laret.toml pair --schematic --corner tt`` prints. The
test fails unless every run measures a crossing, seed 1 gives the same
crossing when it is run again, and all 30 crossings differ.

The RMS of the 30 offsets is compared with a hand calculation from the kit's
mismatch coefficients (``sg13g2_moshv_mismatch.lib``), in which each side of
area A = n w l in n fingers, drawn as k device instances, contributes

.. code-block:: text

   sigma(Vt)       = 4.5 mV um / sqrt(A)
   sigma(beta)^2   = (0.4 % um)^2 / A + ((3 nm / l)^2 + (3 nm / w)^2) / k
   sigma(offset)   = sqrt(2) sqrt(sigma(Vt)^2 + (Id / gm)^2 sigma(beta)^2)

The kit scales the threshold and mobility terms with 1/sqrt(m l w), but it
varies l and w by 3 nm once for each instance, whatever its m. The schematic
draws each side as one instance with m = 4 (k = 1), while the extracted
netlist has one device for each finger (k = 4). The test reads A, n and k from
the schematic netlist and Id / gm from the operating point deck
(``tests/cases/pair_op.sp``). It passes when the ratio of the RMS to the hand
value lies inside the spread that 30 samples allow (chi-square, 95 %). The
figures below are from ``tclsh tests/run.tcl pair mirror`` at commit ebefee3,
with uncommitted changes in the working tree.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Quantity
     - Value
   * - Id / gm of one side at tt
     - 73.47 mV
   * - Hand sigma with k = 1
     - 1.186 mV (1.006 mV from the threshold alone)
   * - RMS of the 30 samples
     - 1.401 mV
   * - RMS / hand sigma
     - 1.181
   * - Allowed by 30 samples
     - 0.748 to 1.251

With the nominal section ``mos_tt`` in place of ``mos_tt_mismatch`` (a patched
copy of the test), every crossing is 7.6e-12 V, and both the check that the
samples differ and the sigma check fail.

Note that the hand value counts dl only through beta, although at l = 0.5 um
the threshold also depends on the gate length. A copy of the bench deck with
side A at l = 0.503 um moved the crossing by 0.88 mV, twice the 0.44 mV that
(Id / gm) dl / l gives (run once at commit ebefee3 and not committed). With
that sensitivity the expected sigma on the schematic is about 1.60 mV, so the
hand value is about a quarter low, which 30 samples cannot resolve.

The same test group runs the bench deck on the schematic with a 1 mV source in
series with one gate. It must read offset_mv = 1.000, with vcross at -1 mV for
a source before GA and +1 mV for one before GB. The operating point deck is
also run a second time with reltol set to 1e-7, because with the PSP models an
``op`` at the default tolerance can stop short of the true point. Every value
that it prints must lie within 0.01 % of the tight run. At tt the largest move
is 6.7e-5 % (id_a), so the deck keeps the default reltol. A patched copy of
the deck at reltol 1e-2 moves id_a by 0.14 % and fails.

String testbench
----------------

The testbench ``benches/string.sch`` drives the whole test string from a
source of VDD at T8, with T0 and VSS at ground, and runs one operating point.
Its ``.control`` block prints the voltages at T8 and T4, the source current
and the nominal resistance R(nominal), and the script
``benches/string_figures.tcl`` computes both figures from them. The script
checks that T8 is within 1 mV of VDD and that T4 lies between 0 V and V(T8),
and it fails on a missing, empty or unparsed value. One run takes well under
0.1 s, and ``signoff sim signoff/laret.toml string`` at the three corners
on the extracted netlist takes about 1.6 s.

.. list-table::
   :header-rows: 1
   :widths: 25 55 20

   * - Figure
     - Measure
     - Limit
   * - string.ratio_err_pct
     - 100 abs(2 V(T4) / V(T8) - 1), with T0 at 0 V
     - at most 0.2 %
   * - string.r_error_pct
     - 100 abs(R / R(nominal) - 1), with R = V(T8) / I
     - at most 12 %

R(nominal) is a fixed number that the bench computes from the drawn unit,
so each corner is compared with the same value. It is the string at the
PDK's nominal sheet resistance and head resistance at 27 C.

.. code-block:: text

   R(nominal) = N (260 Ohm l / (w + 0.012 um) + 2 x 35 Ohm um / w)

The width offset of 0.012 um is the sum of the 6 nm that the rppd subcircuit
adds to w (``weff``) and the 6 nm of the r3_cmc model (``xw``). Each head
is rzspec / w = 70 Ohm at w = 0.5 um. For the test string R(nominal) is
66120 Ohm.

Unit size
~~~~~~~~~

The string_value row cannot be met for every size, because the body and
the heads move in opposite directions at ss_3v0_hot. At 125 C with the
res_wcs sheet resistance of 286 Ohm/sq, the body rises by 12.26 % (286/260
with tc1 = 170 ppm/K and tc2 = 0.4 ppm/K2), which alone is over the limit.
The heads do not follow the sheet resistance and fall by 9.31 % (tc1rc =
-950 ppm/K), so only their share brings the string under 12 %. A longer unit
lowers that share. The same formula with the corner's sheet resistance and
temperature coefficients gives the following figures for eight units of
w 0.5 um, and it agrees with the simulation of the schematic within 0.01 %
(``tclsh tests/run.tcl`` at commit 582b04e).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Unit l
     - R(nominal)
     - Head share
     - ss_3v0_hot
     - ff_3v6_cold
   * - 10 um
     - 41.7 kOhm
     - 2.68 %
     - 11.68 %
     - 10.40 %
   * - 16 um
     - 66.1 kOhm
     - 1.69 %
     - 11.89 %
     - 10.57 %
   * - 20 um
     - 82.4 kOhm
     - 1.36 %
     - 11.96 %
     - 10.63 %
   * - 24 um
     - 98.6 kOhm
     - 1.14 %
     - 12.01 %
     - 10.67 %

The string of about 100 kOhm asked for first needs 24 um units and misses the
row at ss_3v0_hot. The test string was first drawn with l = 20 um, and on
the extracted netlist it gave 0.0006 % at tt, 11.96 % at ss_3v0_hot and
10.63 % at ff_3v6_cold (``signoff run signoff/laret.toml`` at commit
e4db3e3). That meets the row by only 0.04 %, which a head resistance
about 13 % lower would use up. The units are therefore 16 um long, which gives
66 kOhm and leaves 0.11 % at ss_3v0_hot. A string that must be longer is
built from more units, not from longer ones, because each unit brings its
own heads.

String results
~~~~~~~~~~~~~~

The figures below are from ``signoff run signoff/laret.toml`` at commit
63aea19, on the extracted netlist of laret_string. The eight units are
drawn and extracted alike (l 16 um, w 0.5 um each), so the small ratio
error that remains comes from the model and not from the layout.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_3v0_hot
     - ff_3v6_cold
     - Limit
   * - string.ratio_err_pct
     - 0.00026 %
     - 0.00023 %
     - 0.00028 %
     - at most 0.2 %
   * - string.r_error_pct
     - 0.0006 %
     - 11.89 %
     - 10.57 %
     - at most 12 %

The test driver compares the string with a hand calculation from
``resistors_mod.lib`` and ``cornerRES.lib`` (``tclsh tests/run.tcl`` at
commit 582b04e). It runs the bench on the schematic netlist at the three
corners. At tt the string is 66120.4 Ohm against 66120.0 Ohm by hand, at
ss_3v0_hot 73982 Ohm against 73982 Ohm and at ff_3v6_cold 59130 Ohm against
59130 Ohm. The test fails when the resistance is more than 1 % from its hand
value, when r_error_pct is more than 0.1 from the hand figure, or when T4 is
more than 0.1 % from half of V(T8). No mismatch row is set for the string,
so no mismatch samples are run.

MIM array testbench
-------------------

The testbench ``benches/cmim.sch`` drives the top plates of laret_cmim from
two voltage sources at VDD, each with 1 V of AC, and holds both bottom plates
at 0 V with two more sources. VSS, and with it the dummies, is at ground, and
sign-off ties the untapped substrate of the extracted netlist to ground as
well. Its ``.control`` block runs three AC analyses at 1 MHz:

1. Both top plates driven, which gives the whole array.
2. TA driven and TB held at AC ground, which gives half A.
3. TB driven and TA held at AC ground, which gives half B.

Each capacitance is the imaginary part of the source current over 2 pi f. It
is the capacitance that the driven top plates see, so it holds the plates
and every wiring capacitance of the top plates to the nodes that are held,
the substrate included. The MIM model has no voltage dependence, so the DC
level of VDD only sets the operating point. The deck also prints
C(nominal), which is fixed by the drawn plates, so every corner is compared
with the same value:

.. code-block:: text

   C(nominal) = 16 x 1.5 fF/um2 x w l = 21.6 pF   (w = l = 30 um)

The script ``benches/cmim_figures.tcl`` reads the four values from the run
log and computes both figures. It fails on a missing, empty or unparsed
value, on a value that is not positive and on a half that is not 40 % to
60 % of the whole array, which would mean that the sources were not switched
as intended. One run takes about 0.2 s (the tt deck that ``signoff run``
wrote at commit 4ea229f, run again by ngspice), and ``signoff sim
signoff/laret.toml cmim`` at the three corners, extraction included, took
1.4 s and 1.6 s in two runs at the same commit.

.. list-table::
   :header-rows: 1
   :widths: 25 55 20

   * - Figure
     - Measure
     - Limit
   * - cmim.c_error_pct
     - 100 abs(C / C(nominal) - 1) of the whole array
     - at most 12 %
   * - cmim.ratio_err_pct
     - 100 abs(C(half A) / C(half B) - 1)
     - at most 0.5 %

Unit size
~~~~~~~~~

The PDK's model of one unit is 1.5 fF/um2 times the plate area plus 40 aF/um
of perimeter, with the area term 1.1 times larger at cap_wcs and 0.9 times at
cap_bcs, while the perimeter term stays the same. At ss_3v0_hot the area term
alone is 10 % over C(nominal), so the perimeter, the temperature (TC1 of
3.6 ppm/K) and the wiring must share the last 2 %. The perimeter and the
wiring fall relative to the area as the unit grows, so a larger unit keeps
more margin. The same test cell was extracted and simulated with 10 um to
50 um units (``signoff sim signoff/laret.toml cmim`` at commit 4ea229f, with
the unit size changed in the layout script, the schematic and the bench for
each run). The model column is the array without any wiring.

.. list-table::
   :header-rows: 1
   :widths: 14 16 22 16 16 16

   * - Unit
     - C(nominal)
     - Model alone, ss_3v0_hot
     - tt
     - ss_3v0_hot
     - ff_3v6_cold
   * - 10 um
     - 2.4 pF
     - 11.11 %
     - 4.63 %
     - 14.67 %
     - 5.39 %
   * - 20 um
     - 9.6 pF
     - 10.57 %
     - 1.99 %
     - 12.03 %
     - 8.03 %
   * - 30 um
     - 21.6 pF
     - 10.40 %
     - 1.25 %
     - 11.29 %
     - 8.77 %
   * - 40 um
     - 38.4 pF
     - 10.31 %
     - 0.91 %
     - 10.95 %
     - 9.11 %
   * - 50 um
     - 60.0 pF
     - 10.25 %
     - 0.72 %
     - 10.76 %
     - 9.31 %

Units of 20 um miss the row at ss_3v0_hot by 0.03 %, and most of their excess
over the model is wiring. The test cell uses 30 um units, which leave 0.71 %
of margin. Units of 40 um would add only 0.34 % more margin for 1.8 times the
plate area, and the reference buffer has little area to spare (DR-11).

MIM array results
~~~~~~~~~~~~~~~~~

The figures below are from ``signoff run signoff/laret.toml`` at commit
4ea229f, on the extracted netlist of laret_cmim.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_3v0_hot
     - ff_3v6_cold
     - Limit
   * - cmim.c_error_pct
     - 1.25 %
     - 11.29 %
     - 8.77 %
     - at most 12 %
   * - cmim.ratio_err_pct
     - 0 %
     - 0 %
     - 0 %
     - at most 0.5 %

The ratio error is exactly zero because the test cell maps onto itself under
a half turn with A and B exchanged, so Magic extracts the same wiring
capacitances for both halves. The extraction
(``build/signoff/laret/netlists/laret_cmim.spice``, same run) holds the
following capacitances of half A, and the same values for half B.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Between
     - Capacitance
     - Counted in
   * - TA and BA
     - 53.6 fF
     - both figures
   * - TA and the substrate
     - 24.7 fF
     - both figures
   * - TA and VSS
     - 12.6 fF
     - both figures
   * - TA and BB
     - 5.9 fF
     - both figures
   * - TA and TB
     - 73.1 fF
     - the halves only

Most of the capacitance between TA and BA is the fringe from the edge of each
top plate to the Metal5 around its MIM, about 6.7 fF for a 30 um unit, which
Magic extracts on top of the model's own perimeter term. At tt the whole
array is 21.870 pF, which is the 21.677 pF of the model and 193.6 fF of
wiring.

The test driver compares the array with a hand calculation from
``capacitors_mod.lib`` and ``cornerCAP.lib`` (``tclsh tests/run.tcl`` at
commit 4ea229f). It runs the bench on the schematic netlist at the three
corners. One unit is 1.5 fF/um2 x 900 um2 + 40 aF/um x 120 um = 1354.8 fF
at 27 C, so a half is 10838.4 fF, and the bench reads 10838.4 fF for each
half. At ss_3v0_hot (cap_wcs, 125 C) and ff_3v6_cold (cap_bcs, -40 C) the
halves are 11922.8 fF and 9756.1 fF by hand and in the bench. The test fails
when a half is more than 0.1 % from its hand value or when c_error_pct is
more than 0.01 from the hand figure (0.36 % at tt, 10.40 % at ss_3v0_hot and
9.67 % at ff_3v6_cold on the schematic). No mismatch row is set for the
array, so no mismatch samples are run.
