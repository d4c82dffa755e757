StrongARM offset
================

The PMOS input pair of the StrongARM sits with its gates at 0.3 to 0.7 V and its
sources near AVDD, so it runs at about 2 V of overdrive, where width and length
mismatch set the offset rather than threshold mismatch. The first sizing gave about 18
mV at the latch input, 5 to 8 mV at the comparator input (offset bench, 30 samples,
scratch runs). A 12 um by 1 um pair brought the worst corner (ff_cold) to 5.7 mV. A
current-limited tail gave 3.8 mV but failed to decide within the 2.08 ns strobe at
ss_hot, so it was not kept.
