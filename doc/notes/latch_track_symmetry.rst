Extracted latch leaning towards reset
=====================================

The drawn comparators decide every case of the core decision bench right at tt, ss_hot
and ff_cold (row core_decision in sign-off run 11). The StrongARM is drawn as one group,
its reset side left and its set side right of the pair, with its tracks in mirror
order, and the slots of the input pairs keep the order that this note arrived at.

History
-------

The first drawn core passed DRC and LVS, but on its extraction every comparator
needed vh 50 to 90 mV above its tap before it set. The core decision bench at tt
(``signoff sim signoff/zebsel_core.toml decision --corner tt``) counted a wrong
decision at each tap, while the same deck on the schematic (``--schematic``) decided
every case right.

Failure
~~~~~~~

With vh 21 mV above tap 4 at tt, the preamplifier outputs stood 62 mV apart when the
strobe fell, as on the schematic. On the schematic the pair drain on the low input
side (dn) rose first and latp won. On the extraction latn rose first and the latch
reset.

Cause
~~~~~

Every net of a slice runs on its own Metal2 track in the channel between the PMOS
and NMOS rows. The latch's tracks were in the order latp, latn, adp, adn, so latn ran
beside the pair drain adp (10.5 fF) while latp ran beside a gap. When the strobe
pulls the pair drains up by the supply, adp kicks latn upwards and latp stays, which
is a systematic offset at the latch of the order of the preamplifier's whole output.
The latch's other tracks were in no order either (bufn beside adn, 7.5 fF).

Fix
~~~

The latch's tracks are in mirror order (set, setb, bufn, latn, adp, adn, latp, bufp,
resetb, reset), and its devices are placed in mirror order around the input pair, so
each side couples to its own half alike. The latch's tail track moved away from the
preamplifier outputs, to which it had coupled 3.7 fF on one side and 1.1 fF on the
other. In the extraction latn and latp then carried 32.7 and 33.3 fF, and each
coupling had its mirror within 0.6 fF. The decision bench then decided every case
right at tt and ss_hot on the extraction.

A later step ordered the slots of both input pairs symmetrically as well (drain, gate,
tail, gate, drain), so that each pair's two gate lines would sit between like
neighbours. The core decision bench at ss_hot then set every comparator with vh 6 mV
below its tap, while the previous order decided every case right
(``signoff sim signoff/zebsel_core.toml decision --corner ss_hot``). In that order the
latch's outp gate line runs from the far side of the pair over the whole device,
between the rising drain and tail lines, while outn leaves from the near side, so the
strobe edge reached the two inputs unequally. The pairs keep their first order. Only
the equalizers put their gate's slot between the two outputs, which leaves the connect
edge's kick on both preamplifier outputs equal (0.7 fF each).
