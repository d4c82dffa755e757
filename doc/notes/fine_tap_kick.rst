Connect edge and held-input drift
=================================

Both figures of this note now meet the limits of the specification, and the move of
vh does not meet the design's budget in quarter 0. In sign-off run 11 (commit be8a99c,
extracted core) the taps bench reads the selected fine tap within 1.53, 0.43, 1.14 and
0.97 mV of its final value at the fine strobe at tt, ss_hot, ss_cold and ff_cold, against the 12.5 mV
of the tap_settling row. The kick of the connect edge on the taps went with the
one-level multiplexer with half-size dummies on both sides of each gate, the preset that
starts each fine input from vin, and the 16 rppd segments of about 277 ohm without tap
capacitors (design notes "Multiplexer select edges kicking the ladder" and "First code
of a quarter narrow on the extracted core").

The held input still moves between hold and the fine strobe. The design's budget asks
for under 15 mV in every quarter at every corner and the same move for every previous
quarter within 1 mV. In sign-off run 11 the taps bench reads a largest move of 6.87,
12.68, 6.97 and 5.51 mV at tt, ss_hot, ss_cold and ff_cold, so the first aim is met, and a
spread over previous quarters of 0.22, 4.83, 0.14 and 0.23 mV, so the second aim was not
reached at ss_hot, where quarter 3 moves by 10.1 to 10.3 mV after quarters 2 and 3 and by
5.5 mV after quarters 0 and 1 (design note "Preamplifier headroom at vin = 0.2 V"). The model takes each comparator's
level in place from the taps deck on the extracted core, which carries this move, and
the ramp and the model rows are met with it.

History
-------

With the 4 um multiplexer gates and the tap capacitors, every code of the taps bench
was right at tt, but the selected fine tap was still 10 to 19 mV above its final value
at the fine strobe, highest after a jump down to quarter 0 (taps bench at tt). The
connect gate forms its channel at the start of cycle C and takes about 16 fC from the
tap input and the ladder. A 2 um NMOS dummy on the tap input side, driven by connectb,
brought the worst case to 15.9 mV (scratch run), so most of the remainder was the
ladder side and the fine preamplifier settling.

The held input also rose by 3 to 13.5 mV between hold and the fine strobe, against
the 5 mV budget of that time, because the coarse preamplifiers release their equalizers at hold and
the fine ones at connect. With the input 25 mV above tap 7 the held input came within
a few mV of tap 8, the coarse decision read quarter 2, and the polarity bench counted
one wrong fine level (polarity bench at tt). A 2 pF hold capacitor halved the drift
but slowed the T/H, and three conversions of the taps bench read wrong (scratch run),
so it was not kept. Neither figure met its budget with that cell.
