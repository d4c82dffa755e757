Extracted latch too slow at ss_hot
==================================

Every comparator of the drawn core decides 6 mV either side of its tap within the
strobe window at tt, ss_hot and ff_cold (row core_decision of the core's configuration
in sign-off run 11). Since the power pass each StrongARM is drawn as one group, and the
wiring bench reads 26.7 fF on the worst latch node and 17.5 fF on the worst StrongARM
output, against the design's 15 fF and 10 fF; both rows stand on the pending list
(design note "Power above the limit").

History
-------

Once the latch tracks were symmetric, the core decision bench at ss_hot
(``signoff sim signoff/zebsel_core.toml decision --corner ss_hot``) still counted 6
wrong decisions on the extraction and none on the schematic.

Failure
~~~~~~~

With vh 6 mV below tap 4, the reset output of the coarse comparator had reached only
0.23 V when the 2.08 ns strobe window ended, where the schematic's had reached 3.0 V
1.2 ns after the strobe fell. Regeneration started about 0.5 ns later than on the
schematic, and the buffer that follows latn (2 um PMOS, 1 um NMOS) then took over a
nanosecond to pull its output down.

Cause
~~~~~

The latch nodes carried 45 fF of wiring each against about 50 fF of gate and
junction, mostly side coupling between Metal3 drops at 0.6 um pitch and between
Metal2 tracks 0.3 um apart, several of them to the opposite latch node.

Fix
~~~

The Metal3 drops moved to a 0.9 um pitch and the channel tracks to 0.7 um spacing.
The latch nodes then carried 33 fF and their buffers 17 fF (from 28 fF), and every
comparator decided 6 mV either side of its tap within the window at ss_hot. The slice
grew from 90.6 to 99.3 um wide.
