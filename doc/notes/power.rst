Power above the limit
=====================

The power bench at tt gives 5.87 mW against the 4.5 mW limit: 5.22 mW from AVDD, 0.29
mW from DVDD, 0.32 mW for the reference and 0.03 mW for the bias current (second whole
sign-off run). The plan's budget was 3.6 mW. The excess comes from two blocks. The
StrongARM latches with their output inverters and the SR latches draw about 0.25 mW
each, 1.5 mW for six against 0.4 mW planned. Each up-shifter draws about 0.5 mW,
because its wide pull-downs fight the cross-coupled PMOS pair on every edge, against
0.5 mW planned for all four with the T/H drive. The row stays open.

The second round of the design worked on the power row as follows, each figure from
the power bench at tt (`signoff sim`), which prints each block's share from the kit's
device terminal currents:

1. The connect up-shifter and the two unused strobe outputs went, and the SR latch lost
   its output inverters: 5.66 mW (preamps 1.58, StrongARM and SR latches 1.36,
   up-shifters 1.63, select 0.46, ladder 0.58, logic 0.22).
2. Self-timed pull-ups in the up-shifters, so that the pull-downs fight only a keeper:
   5.41 mW (up-shifters 1.40).
3. The preamplifier runs at 60 uA instead of 80 uA, with loads a third longer, which
   keeps the output common mode and raises the gain: the preamps fell from 1.58 to
   1.27 mW. The faster coarse StrongARM that the fine window needs at ss_hot (24 um
   tail, 16 um x 1 um pair) raised the latches from 1.52 to 1.82 mW and the strobe
   up-shifters with their heavier load to 1.55 mW, so the total is 5.50 mW. The longer
   preamplifier loads and the 24 um x 1 um StrongARM pair that the offset at ff_cold
   needs, and the fine strobe's delay cell, then gave 5.65 mW in the clean-clone
   sign-off run (sign-off run 4), with the latches at 1.95 mW.

The row stays open. Every remaining block draws C V^2 f at 3.3 V on nodes that switch
in every conversion. At 3.3 V and 80 MS/s the latches' 1.95 mW is about 0.37 pF charged
and discharged by each StrongARM with its SR latch in each conversion, and the
up-shifters' 1.55 mW about 1.8 pF for the three with their phase lines and gate loads. Reaching 4.5 mW needs either
a lower supply for the latches and shifters, which the specification's single analog
supply does not give, or fewer latches that strobe each conversion, which is a change of
the architecture. The ladder (0.59 mW) is set by the fine-tap settling at ss_hot.

Drawn core
----------

With the core's extraction in the power bench the total at tt is 6.57 mW (sign-off run
6). The latches take 2.59 mW against 1.95 mW on the schematic, because their nodes and
outputs now carry 17 to 45 fF of wiring each, and the up-shifters 1.77 mW against
1.55 mW for the phase lines over the slices. The phase lines run only over the slices
that use them, which saved about 0.2 mW against full-length lines on the first
drawn core (6.78 mW, `signoff sim signoff/zebsel.toml power --corner tt`). The limit stays
out of reach for the reasons above.
