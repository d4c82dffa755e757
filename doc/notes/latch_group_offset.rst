StrongARM group leaning in the drawn core
=========================================

Each StrongARM is drawn as one group: its NMOS devices centred under its PMOS devices,
its reset side left and its set side right of the input pair, and each output leaving
near the group, set at its own end. Every comparator of the core decides 6 mV either
side of its tap at tt, ss_hot and ff_cold (row core_decision in sign-off run 11), with
26.7 fF of wiring on the worst latch node and 17.5 fF on the worst output (wiring bench
at commit b50f5fd). Both wiring figures miss the design's 15 fF and 10 fF and stand on the
pending list.

History
-------

Failure
~~~~~~~

The layout tries that brought the latch wiring lower each set a lean into the
comparators. The core decision bench (``signoff sim signoff/zebsel_core.toml decision
--corner CORNER``) counted:

- set's exit drawn at the reset end of the group: 8 wrong decisions at tt, all towards
  set;
- the StrongARM's channel lanes shared with the preamplifier's, with the StrongARM tail
  beside one preamplifier output: a lean towards reset at tt; with the preamplifier's
  lanes below its outputs: a lean towards set;
- a channel of the StrongARM's own, which reached 24.1 fF on the worst latch node and
  14.5 fF on the worst output: 4 wrong decisions at ss_hot.

Cause
~~~~~

Each try changed the neighbours of the two preamplifier outputs on one side more than
on the other, and the comparators' offset in place moved with it by several millivolts.
The StrongARM's strobe edge, its tail and its pair drains swing by the supply, so a wire
of theirs beside one preamplifier output couples into that output alone. This coupling
was read from the extracted capacitances of the tries; it was not isolated by a run of
its own.

Fix
~~~

The kept layout draws both sides of the group in mirror order and keeps the
preamplifier outputs' neighbours alike, at the price of the longer latch wiring. The
StrongARM's own channel, which met both wiring targets but not the decisions at ss_hot,
was not kept (design note "Power above the limit").
