Up-shifter input inverter
=========================

Each up-shifter takes its input from the logic's phase buffer and its complement from
an sg13g2_inv_16, both on DVDD. The input drives the gate of the 24 um pull-down MN1
and the complement that of MN2. The shifter bench gives each inverter its own DVDD
source, and at tt each draws 0.109 pC per conversion (10.4 uW at 80 MS/s, ``signoff sim
signoff/zebsel.toml shifter --corner tt``, sample_dvdd_uw and strobe_dvdd_uw). Because
the complement starts the fall of the latch node on one edge of every phase, the
inverter sits in the slow path of the strobe shifter's strobeb rise.

History
-------

The complement first came from an sg13g2_inv_1, which needed about 2.5 ns to pull down
the 80 um pull-down gate of the first shifter at ss_hot, and the hold edge lagged the
clock edge by 2 ns at tt (taps bench at tt, first converter run). The top level and the
shifter bench then took the sg13g2_inv_16. With the 30 um pull-downs of the next cell it
drew 12.4 uW at tt on the same bench.
