Reference buffer
================

The reference buffer turns a 0.7 V differential input (``VREFIN``) and a 1.65 V common-mode input (``VCMIN``) into ``REFP`` = 2.0 V and ``REFN`` = 1.3 V for a 12-bit 60 MS/s pipelined ADC. It follows the paper "A reference buffer used in high-speed high-precision pipelined ADC" (section 2.1): a folded-cascode main amplifier, replica source followers, enhanced output followers (section 2.2), a passive RC filter between amplifier and output stage, and a common-mode loop. The bias generator is inside the block, so the top cell has no bias pin.

The buffer is not built yet. Its specification is locked in ``signoff/refbuf.limits.toml``, and every row of it that is not met stands open in ``signoff/pending``. The enhanced output followers are described in ``doc/followers.rst``.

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

A passive network cannot give ``VREFIN`` a high-impedance input, because FBP - FBN is not a weighted average of node voltages. The alternative is an input buffer, which adds its own offset and current. The dc bench drives ``VREFIN`` through 100 Ohm, and keeps a second case at 10 kOhm that shows the loading error and its sign (``REFP - REFN`` about 28 mV high). Neither bench is built yet.
