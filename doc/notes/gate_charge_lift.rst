Multiplexer gates lifting the ladder
====================================

With the one-level multiplexer and no tap capacitors, the three 4 um NMOS gates that
close at connect draw their channel charge from the fine inputs and from three
adjacent taps at once. In a short deck of the ladder, the three multiplexers and the
three fine comparators at ss_hot, with the held input driven from a source and an input
20 mV inside the top of quarter 2 (not kept in the project), the whole ladder rose by
about 90 mV as the gates closed, and the fine inputs were still 12 mV above their taps
1.8 ns later. The taps bench at ss_hot read 22 mV at the top of quarters 1 and 2. The
lift and the fine input's own step from vin add up at the top of a quarter and cancel
at its bottom, so the bottom inputs looked settled.

Each transmission gate now carries two half-size NMOS dummies, with drain and source
shorted, one on each side, driven by the complement of the select. The complement
follows the select through one inverter, so each dummy gives back its half of the
channel charge about 0.1 ns after the gate has taken it. The same deck gave 4 mV at
1.8 ns. A dummy that is on adds about 5 fF to its node, and three of the four gates on
each fine input are open, so the fine input carries about 15 fF more.

An earlier multiplexer tree had tried such dummies and dropped them, because the select
pair and connect arrived at different times and each dummy first added its own kick. In
the one-level multiplexer only one select closes each gate, and its complement comes
from it.

A neutralizing device on the tap-side input of the preamplifier (a half-width PMOS with
drain and source on the opposite output) was tried against the kick of the preamplifier
output on the fine input. It added about 55 fF to every fine input and coarse tap and
raised the tap error at ss_hot from 22 to 33 mV (taps bench at ss_hot), so it was
removed.
