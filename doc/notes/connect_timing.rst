Connect too late for the fine window
====================================

The plan connects the fine inputs through a done detector on the three coarse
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

The chain is now two gates long, because the latch, the done detector and the decode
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

The coarse StrongARM was made faster as well, with a 24 um tail and 4 um NAND devices.
Its input pair went to 16 um x 0.7 um first, which reached set 1.01 ns after the strobe
at ss_hot with an input 6 mV from its tap, against 1.45 ns before, in a short deck of
one comparator (not kept in the project). That pair raised the offset at ff_cold to
6.5 to 6.9 mV, so the pair is now 24 um x 1 um (see the note on the offset at ff_cold).

In the clean-clone sign-off run (sign-off run 4) connect rises 1.1 to 1.5 ns after the
coarse strobe at tt, 1.7 to 2.6 ns at ss_hot, 1.2 to 1.7 ns at ss_cold and 0.8 to
1.0 ns at ff_cold, the longest for inputs 3 mV above a coarse tap, and the fine inputs
then have 2.3 to 3.7 ns before the delayed fine strobe (taps bench). The coarse strobe
now ends with the sample phase, so the selects open as sample rises, and the preset
gates close about 1 ns later through a slower inverter in the preset cell, after every
select has opened.
