First code of a quarter narrow on the extracted core
====================================================

On the schematic the ramp at ss_hot read DNL 0.47 LSB (sign-off run 4). With the drawn
core in the benches it read 0.60 LSB, over the 0.5 LSB limit, with code 4 or code 8
three conversions wide against about eight for the others. The other corners read
0.19 to 0.32 LSB.

Failure
-------

A narrow first code of a quarter means that the fine comparators decide on a higher
input than the coarse ones, the mechanism of the design note "First code of each
quarter too narrow at ss_hot". On the extraction the selected tap at the fine strobe
was further from its final value: the taps bench read a tap error of 5.4 mV at ss_hot
and 4.4 mV at tt, against 2.1 mV and 0.6 to 0.9 mV on the schematic. The fine inputs
rise from vin towards their taps from below, so the fine comparators saw vh further
above their taps.

Cause
-----

The drawn coarse latches decide later. From the coarse strobe to connect, which rises
with the selection, the taps bench at tt measured 1.7 to 2.2 ns on the extraction
against 1.1 to 1.5 ns on the schematic. The latch nodes carry 33 fF of wiring that the
schematic does not have, and the latch outputs about 40 fF each. The multiplexer
gates close that much later, and the fine inputs lose about 0.65 ns of the time
before the fine strobe.

Attempts
--------

Each attempt was run with ``signoff sim signoff/zebsel.toml ramp --corner ss_hot``
and the taps bench at the same corner.

.. list-table::
   :header-rows: 1

   * - attempt
     - DNL at ss_hot
     - tap error at ss_hot
   * - first drawn core, ladder at the left end, fine inputs 50, 150 and 250 um
       outside the core
     - 0.60 LSB
     - 5.8 mV
   * - ladder between the first two fine slices, first slice mirrored, fine inputs
       50, 50 and 150 um outside the core
     - 0.60 LSB
     - 4.3 mV
   * - phase lines only over their own slices (connect from 134 to 79 fF) and the
       equalizers' gate slots between the outputs (sign-off run 5)
     - 0.60 LSB
     - 5.4 mV
   * - a second sg13g2_dlygate4sd3_1 in the fine strobe, about 0.4 ns more at tt and
       0.7 ns more at the slow corner
     - 0.47 LSB
     - 2.7 mV

Fix
---

The fine strobe passes two delay cells. The fine inputs get back the time that the
drawn coarse latches take, and the fine latch still decides within its window at
ss_hot. The run that the README names gives the figures at every corner.
