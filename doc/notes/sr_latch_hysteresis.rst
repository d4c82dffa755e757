SR latch hysteresis
===================

The first comparator drove the NOR2 SR latch straight from the StrongARM outputs. The
latch loaded its two inputs with a capacitance that depended on the state it held, so
the StrongARM saw an input-referred imbalance that followed the previous decision. A
comparator with an input below about 3 mV toggled q on every strobe, whatever the sign
of the input (offset bench, scratch runs at tt).

The StrongARM cell now ends in a pair of inverters on each output, so both latch nodes
see the same load whatever the SR latch holds. The outputs still reset low while the
strobe is low.
