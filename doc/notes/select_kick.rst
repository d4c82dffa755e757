Multiplexer select edges kicking the ladder
===========================================

Every select edge still moves channel charge into the ladder, and the taps settle
within the limit of the tap_settling row at every corner: the taps bench reads a tap
error of 1.53, 0.43, 1.14 and 0.97 mV at tt, ss_hot, ss_cold and ff_cold on the extracted core in
sign-off run 11 (commit be8a99c), against 12.5 mV. Each multiplexer gate is a 4 um x
0.6 um hv NMOS with a 1 um hv PMOS, about 1.35 kohm at ss_hot and 1.0 V, with 2 um NMOS
dummies on both sides driven by the complement of its select. The ladder has no tap
capacitors and sixteen rppd segments of about 277 ohm (design note "First code of a
quarter narrow on the extracted core"), and the selects are driven from the StrongARM
outputs through the select cell, whose drivers are sized for the gate and wire loads
(design note "Power above the limit"). The dummies came back with the one-level
multiplexer, where one select closes each gate and its complement follows it through one
inverter (design note "Multiplexer gates lifting the ladder").

History
-------

The multiplexer gates were first sized for 150 ohm (38 um NMOS). When a coarse
decision changed the quarter, each select edge moved the channel charge of several
such gates into the ladder taps, and the taps jumped by up to 0.5 V at tt. The whole
ladder then recovered with its slowest time constant, about 1.5 ns, so the selected
taps were still 50 to 200 mV off at the fine strobe (taps bench at tt). The coarse SR
latch also drove about 0.3 pF of select gates through 4 um devices, so the selects
settled only as connect rose.

The gate then became a 4 um NMOS with a 1 um PMOS, about 1.35 kohm at ss_hot instead of the
150 ohm of the first cut, which moved a tenth of the charge. Each ladder tap took a 0.5 pF
cap_cmim, so that the charge that the gates still moved shifted a tap by millivolts, and
the SR latch took output inverters sized for the select load. With the smaller gates and no
tap capacitors the connect edge alone still raised the selected tap by about 20 mV at
the fine strobe, and the fine comparators read 0 with vh 25 mV above their tap
(polarity bench at tt, scratch runs). With both changes the taps bench at tt read
every code right. Half-size NMOS dummies on both sides of each gate, driven by the
complement, were tried as well. They made the fine taps worse then, because the
complementary edges of a select pair and of connect do not arrive together, so each
dummy first adds its own kick (taps bench at tt, scratch runs with and without
dummies). They were not kept at that time.
