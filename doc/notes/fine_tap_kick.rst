Connect edge and held-input drift
=================================

With the 4 um multiplexer gates and the tap capacitors, every code of the taps bench
is right at tt, but the selected fine tap is still 10 to 19 mV above its final value
at the fine strobe, highest after a jump down to quarter 0 (taps bench at tt). The
connect gate forms its channel at the start of cycle C and takes about 16 fC from the
tap input and the ladder. A 2 um NMOS dummy on the tap input side, driven by connectb,
brought the worst case to 15.9 mV (scratch run), so most of the remainder is the
ladder side and the fine preamplifier settling.

The held input also rises by 3 to 13.5 mV between hold and the fine strobe, against
the 5 mV budget, because the coarse preamplifiers release their equalizers at hold and
the fine ones at connect. With the input 25 mV above tap 7 the held input came within
a few mV of tap 8, the coarse decision read quarter 2, and the polarity bench counted
one wrong fine level (polarity bench at tt). A 2 pF hold capacitor halved the drift
but slowed the T/H, and three conversions of the taps bench read wrong (scratch run),
so it was not kept. Both items stay open.
