Simulation run time
===================

The ramp is the longest bench. Its first run at tt on the schematic, with
`signoff sim signoff/zebsel.toml ramp --corner tt`, took 22 minutes of one thread
(1.7 us of transient, 133 conversions) while three other decks ran beside it. A
150 ns piece of the same deck, run alone, took 102 s for 4600 time points, so the
whole ramp costs about 19 minutes of one thread by itself. The step is set by the
local truncation error, not by the output step: 50 ps and 100 ps output steps gave
4600 and 4000 time points. This is above the 15 minutes that the plan allows a ramp,
so the ramp benches carry `minutes = 30`.

The decks run with reltol 1e-3. A taps run at tt with reltol 1e-3 and 1e-4 gave the
same figures within 0.2 mV (tap error, decision error and vh change) and took 7.0 and
8.6 minutes. At reltol 1e-3 the operating point failed with a comparator input on a
ladder tap, and a 1 Gohm shunt on every node (`rshunt`) lets it converge. The shunt
drains the 1.35 pF hold capacitor by less than 10 uV in a conversion.
