Preset gate charge at hold
==========================

The first multiplexer preset each fine tap input to vin through a full-size
transmission gate (38 um NMOS) that opened together with the track switch. Its channel
charge pulled the vin pin down through the 50 ohm source while the track switch was
still closing, so vh held 48 to 75 mV below the input, and it kicked each fine tap
input 320 to 540 mV below vh, which undid the preset (taps bench at tt, first
converter run, and scratch runs of the track-and-hold with real comparators).

The preset is now a cell of its own, zebsel_preset: a 3 um NMOS with a 1.6 um dummy on
the tap side, driven through a pair of slow local inverters so that it opens about 0.3
ns after the track switch. Its charge then reaches vin only once vh is held. The held
error fell to -2.5 to +6.8 mV and the tap input to within 15 mV of vh at every corner
(scratch runs of the held input at tt, ss_hot, ss_cold and ff_cold).
