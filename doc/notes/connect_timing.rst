Connect too late for the fine window
====================================

Connect rises 1.59 to 1.89 ns (tt), 2.47 to 3.30 ns (ss_hot), 1.74 to 2.04 ns (ss_cold)
and 1.09 to 1.25 ns (ff_cold) after the coarse strobe on the extracted core in sign-off run 11
(commit be8a99c, taps bench, from cstrobeb falling through AVDD/2 to connect rising
through AVDD/2, inputs 3 mV above a coarse tap the slowest). The design of sign-off run 10 gave 2.67 to
3.60 ns at ss_hot on the same bench (``signoff sim signoff/zebsel.toml taps --corner
ss_hot`` at commit 5f65b9a, run on 2026-12-26). The chain from the coarse
strobe to a select is two gates long behind the StrongARM: the StrongARM's NAND output
stage and the AND of the select cell, and connect is the OR of the four selects. The
coarse StrongARMs keep their full 24 um switched tail, because their decision opens the
fine window. In the power pass their input pair went from 24 um to 16 um x 1 um and
their output gates, the SR latch and the select drivers were sized for their real
loads. On the charge bench at ss_hot with a 1 mV input on the schematic (``signoff sim
signoff/zebsel.toml charge --corner ss_hot --at small=1m``) strobe to connect went from
2.43 ns before the power pass to 2.25 ns at commit b50f5fd.

History
-------

The first cut connected the fine inputs through a done detector on the three coarse
StrongARM latches, a connect latch that sample clears, and a one-hot decode of the
coarse SR latches gated by connect. Built that way, with the done detector waiting
for each SR latch to follow its StrongARM, the selected gate closed 2.2 ns after the
coarse strobe at tt and 3.5 ns after it at ss_hot, only 0.5 ns before the fine strobe
(taps bench at tt and ss_hot, `signoff sim`, first version of the select cell). The
fine inputs were still 40 mV or more from their taps at the fine strobe, and inputs at
the top of a quarter read one code low.

Half of the delay was the StrongARM with an input 3 to 6 mV from its tap: about 1.1 ns
from the strobe edge to its output at ss_hot. The other half was the chain behind it:
output stage, SR latch, local complement, done gate, NOR3, connect latch, buffers,
decode gate and select driver, each 0.15 to 0.3 ns at ss_hot. A 3 um strobe pull-down
also gave the StrongARM tails a 0.6 ns edge.

The chain was then cut to two gates, because the latch, the done detector and the decode
of the latch outputs are gone:

- The coarse strobe stays high to the end of C (cstrobe = late_b | phase_c in the
  logic), so each coarse StrongARM holds its decision on its own outputs until the next
  sample phase. A regenerated StrongARM draws no static current, so this costs nothing.
- The StrongARM output stage is a NAND of each latch node with the inverted other node,
  so set and reset are never high together and stay low until it decides.
- Each select is the AND of the two StrongARM outputs that name its quarter (for
  example sel1 = reset1 and set0). At most one select can close, and never on the
  previous quarter. A StrongARM that decides late delays its select but closes no wrong
  gate. connect, which releases the fine equalizers, is the OR of the four selects.
- The SR latch is one device on each side of its output node, set by set and reset by
  resetb, with a weak keeper, so the logic sees the same decision one gate later.
- The strobe up-shifter pulls strobeb down through 8 um, which gives a 0.2 ns edge.

The coarse StrongARM was made faster as well at that time, with a 24 um tail and 4 um NAND devices.
Its input pair went to 16 um x 0.7 um first, which reached set 1.01 ns after the strobe
at ss_hot with an input 6 mV from its tap, against 1.45 ns before, in a short deck of
one comparator (not kept in the project). That pair raised the offset at ff_cold to
6.5 to 6.9 mV, so the pair went to 24 um x 1 um (see the note on the offset at ff_cold).

In sign-off run 4, on the schematic core, connect rose 1.1 to 1.5 ns after the
coarse strobe at tt, 1.7 to 2.6 ns at ss_hot, 1.2 to 1.7 ns at ss_cold and 0.8 to
1.0 ns at ff_cold, the longest for inputs 3 mV above a coarse tap, and the fine inputs
then had 2.3 to 3.7 ns before the delayed fine strobe (taps bench). The coarse strobe
now ends with the sample phase, so the selects open as sample rises, and the preset
gates close about 1 ns later through a slower inverter in the preset cell, after every
select has opened.
