Multiplexer select edges kicking the ladder
===========================================

The multiplexer gates were first sized for 150 ohm (38 um NMOS). When a coarse decision
changed the quarter, each select edge moved the channel charge of several such gates
into the ladder taps, and the taps jumped by up to 0.5 V at tt. The whole ladder then
recovered with its slowest time constant, about 1.5 ns, so the selected taps were still
50 to 200 mV off at the fine strobe (taps bench at tt). The coarse SR latch also drove
about 0.3 pF of select gates through 4 um devices, so the selects settled only as
connect rose.

The gate is now a 10 um NMOS with a 2 um PMOS, which moves a quarter of the charge, and
the SR latch has output inverters sized for the select load. Half-size NMOS dummies on
both sides of each gate, driven by the complement, were tried as well. They made the
fine taps worse, because the complementary edges of a select pair and of connect do not
arrive together, so each dummy first adds its own kick (taps bench at tt, scratch runs
with and without dummies). They were not kept.
