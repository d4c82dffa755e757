SR latch hysteresis
===================

Each StrongARM output is a NAND of one latch node with the other node inverted, so
both latch nodes see the same load whatever the SR latch holds, and set and reset are
never high together. The SR latch is one device on each side of its output node, set by
set and reset by resetb, with a weak keeper.

History
-------

The first comparator drove the NOR2 SR latch straight from the StrongARM outputs. The
latch loaded its two inputs with a capacitance that depended on the state it held, so
the StrongARM saw an input-referred imbalance that followed the previous decision. A
comparator with an input below about 3 mV toggled q on every strobe, whatever the sign
of the input (offset bench, scratch runs at tt).

The StrongARM cell then ended in a pair of inverters on each output, so both latch nodes
saw the same load whatever the SR latch held. The outputs reset low while the
strobe is low.
