Multiplexer select edges kicking the ladder
===========================================

The multiplexer gates were first sized for 150 ohm (38 um NMOS). When a coarse
decision changed the quarter, each select edge moved the channel charge of several
such gates into the ladder taps, and the taps jumped by up to 0.5 V at tt. The whole
ladder then recovered with its slowest time constant, about 1.5 ns, so the selected
taps were still 50 to 200 mV off at the fine strobe (taps bench at tt). The coarse SR
latch also drove about 0.3 pF of select gates through 4 um devices, so the selects
settled only as connect rose.

The gate is now a 4 um NMOS with a 1 um PMOS, about 1.35 kohm at ss_hot instead of the
planned 150 ohm, which moves a tenth of the charge. Each ladder tap carries a 0.5 pF
cap_cmim, so the charge that the gates still move shifts a tap by millivolts, and the
SR latch has output inverters sized for the select load. With the smaller gates and no
tap capacitors the connect edge alone still raised the selected tap by about 20 mV at
the fine strobe, and the fine comparators read 0 with vh 25 mV above their tap
(polarity bench at tt, scratch runs). With both changes the taps bench at tt read
every code right. Half-size NMOS dummies on both sides of each gate, driven by the
complement, were tried as well. They made the fine taps worse, because the
complementary edges of a select pair and of connect do not arrive together, so each
dummy first adds its own kick (taps bench at tt, scratch runs with and without
dummies). They were not kept.
