Reference buffer
================

The reference buffer turns a 0.7 V differential input (``VREFIN``) and a 1.65 V common-mode input (``VCMIN``) into ``REFP`` = 2.0 V and ``REFN`` = 1.3 V for a 12-bit 60 MS/s pipelined ADC. It follows the paper "A reference buffer used in high-speed high-precision pipelined ADC" (section 2.1): a folded-cascode main amplifier, replica source followers, enhanced output followers (section 2.2), a passive RC filter between amplifier and output stage, and a common-mode loop. The bias generator is inside the block.

The buffer is not built yet. Its specification is locked in ``signoff/refbuf.limits.toml``, and every row of it stands open in ``signoff/pending``.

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
     - 0.7 V against VSS, sinks about 3 uA, source resistance at most 330 Ohm
   * - VCMIN
     - input
     - 1.65 V
   * - REFP
     - output
     - 2.0 V
   * - REFN
     - output
     - 1.3 V

Note that ``VREFIN`` is not a high-impedance input. The divider resistors R1 and R2 (100 kOhm each) run from ``FBN`` at 1.3 V to ``VREFIN`` at 0.7 V, so about 3 uA flows out of the pin into its source. A source resistance Rs moves ``REFP - REFN`` by about 3 uA times Rs, so 330 Ohm costs about 1 mV of the 7 mV accuracy row. A bandgap whose output is a mirror current into a resistor must therefore be buffered, or its resistor kept below that value. The dc bench drives ``VREFIN`` through 330 Ohm.

Enhanced follower sizing
------------------------

The mirror ratio n, the sensing ratio k, the quiescent current I1 and the overdrive of the sink device M2 are derived together from three conditions, and no start value is used that misses one of them:

* the pole wX of the chain node that drives M2 is at least 2 gm1 (1 + n k) / CL, with CL = 2 pF and with 4 pF, for a damping ratio of about 0.7,
* the peak pull-down current n IFIX slews the load within the settling window,
* the total supply current stays below 3.3 mA at ss_3v6_hot, where a constant-gm bias gives about 1.8 times its typical current.

The start values of the plan (n = 8, k = 3/8 with gm1 near 1.5 mS) place wX near 345 MHz against the 949 MHz that the first condition asks at 2 pF, so they are not used as drawn.
