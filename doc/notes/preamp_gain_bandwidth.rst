Preamplifier gain and bandwidth
===============================

The preamplifier runs a fixed 40 uA tail into rppd loads of 1 um x 108 um per side
(about 28 kohm), with an input pair of 48 um x 0.5 um under 62 fF. After the equalizer
opens, its output settles as A (1 - exp(-t/tau)). The preamp bench gives the settled
gain A, the time constant tau, the output common mode and the input capacitance at each
corner (`signoff sim signoff/zebsel.toml preamp --corner CORNER` at commit b50f5fd,
5 mV step at 0.6 V). The last column is the gain at the strobe, A (1 - exp(-t/tau))
with t = 1.87 ns, the shortest time from connect to the fine strobe on the taps bench
at ss_hot.

=========  =====  ========  ===============  ================  ==================
corner     A      tau (ns)  common mode (V)  input cap. (fF)   gain at the strobe
=========  =====  ========  ===============  ================  ==================
tt         7.63   1.55      0.589            59.0              5.34
ss_hot     7.02   1.76      0.649            56.6              4.60
ss_cold    9.08   1.75      0.632            59.2              5.96
ff_cold    7.88   1.36      0.536            61.8              5.88
=========  =====  ========  ===============  ================  ==================

The design's budget asks for a gain of at least 4 at the strobe, which holds at every
corner. It also asks for a time constant of at most 0.7 ns at ss_hot, an aim that was
not reached: the bench reads 1.76 ns. The gain at the strobe is what sets the
input-referred share of the StrongARM's offset, and a faster, lower-gain preamplifier
would give up more of it than the extra settling buys, so the design carries the time
constant. The model takes the time constant from the preamp bench at each corner.

rppd has a temperature coefficient of about 170 ppm/K and little capacitance to the
substrate for its resistance, so the common mode stays at 0.54 to 0.65 V over the
corners and the time constant at 1.36 to 1.76 ns. rsil, with about 3100 ppm/K, loses a
fifth of its resistance at -40 C, and its capacitance grows with its length.

History
-------

Until the power pass every preamplifier ran 60 uA into rsil loads of 1.34 mm per side,
lengthened for the offset at ff_cold (design note "Comparator offset at ff_cold"). The
same bench then read:

=========  =====  ========  ===============
corner     A      tau (ns)  common mode (V)
=========  =====  ========  ===============
tt         6.39   2.10      0.58
ss_hot     7.60   2.94      0.85
ss_cold    6.30   1.94      0.52
ff_cold    5.05   1.44      0.40
=========  =====  ========  ===============

Its gain at the strobe was 3.6 to 3.9 over the corners. The rsil load's capacitance grew
with its length, so the time constant grew roughly with the square of the load
resistance, and a longer load bought gain at a large cost in speed. The 40 uA
preamplifier with rppd loads replaced it, first in the fine comparators and then in all
six (design note "StrongARM offset").

An input pair at L = 0.4 um gave a gain of 4.05 with 1.04 ns in an earlier
preamplifier (80 uA, 0.84 mm loads) but failed the offset budget (design note
"Preamplifier pair at minimum length").
