Preamplifier gain and bandwidth
===============================

With a fixed 80 uA tail, rsil loads and an input pair under 80 fF, the preamplifier
gives a gain of 4.51 at tt, 5.55 at ss_hot, 4.43 at ss_cold and 3.54 at ff_cold, and
an output time constant of 0.82, 1.21, 0.77 and 0.56 ns (preamp bench, plain ngspice
at each corner). The plan asks for a gain of at least 4 and at most 0.7 ns at ss_hot.
The rsil load's own capacitance to the substrate, about 25 fF at 840 um, makes the
time constant grow roughly with the square of the load resistance, so a longer load
buys gain at a large cost in speed. An input pair at L = 0.4 um gave a gain of 4.05
with 1.04 ns but failed the offset budget. Both budgets stay open.
