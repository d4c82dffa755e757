Up-shifter input inverter
=========================

Each up-shifter takes its input and its complement from DVDD logic. The complement
first came from an sg13g2_inv_1, which needed about 2.5 ns to pull down the 80 um
pull-down gate of the shifter at ss_hot, and the hold edge lagged the clock edge by 2
ns at tt (taps bench at tt, first converter run). The top level now uses sg13g2_inv_16
for the complement, as the shifter bench does.
