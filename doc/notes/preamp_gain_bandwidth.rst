Preamplifier gain and bandwidth
===============================

The preamplifier runs a fixed 60 uA tail into rsil loads of 1.34 mm per side, with an
input pair under 80 fF. After the equalizer opens, its output settles as
A (1 - exp(-t/tau)). The preamp bench gives the settled gain A, the time constant tau
and the output common mode at each corner (`signoff sim signoff/zebsel.toml preamp
--corner CORNER`, 5 mV step at 0.6 V):

=========  =====  ========  ===============
corner     A      tau (ns)  common mode (V)
=========  =====  ========  ===============
tt         6.39   2.10      0.58
ss_hot     7.60   2.94      0.85
ss_cold    6.30   1.94      0.52
ff_cold    5.05   1.44      0.40
=========  =====  ========  ===============

The design's budget asks for a gain of at least 4, which the settled gain meets at
every corner. It also asked for a time constant of at most 0.7 ns at ss_hot, an aim that
was not reached: the bench reads 2.94 ns. The rsil load's own capacitance to the
substrate grows with its length, so the time constant grows roughly with the square of
the load resistance, and a longer load buys gain at a large cost in speed. The loads were
lengthened for the offset at ff_cold (Comparator offset at ff_cold), and the design
carries the time constant that they set.

An input pair at L = 0.4 um gave a gain of 4.05 with 1.04 ns in an earlier
preamplifier (80 uA, 0.84 mm loads) but failed the offset budget (Preamplifier pair at
minimum length).
