Power above the limit
=====================

The converter draws 5.26 mW at tt with the extracted core, against the specification's
4.5 mW (5.2582 mW in sign-off run 15 at commit 354d4c3): 4.41 mW from AVDD, 0.23 mW
from DVDD, 0.59 mW for the reference and 0.03 mW for the bias current. The power row
stays on the pending list with this figure. The power pass ended at 5.23 mW
(``signoff sim signoff/zebsel.toml power --corner tt`` at commit b50f5fd, and the same
5.2325 mW in sign-off run 11 at commit be8a99c), and the output register's three more
flip-flops and their multiplexers added 0.026 mW from DVDD since (design note "Fine
decisions too late for the output register at ss_hot"), the logic's share going from
0.18 to 0.22 mW. The design's aim of
about 4.7 mW for the power pass was not reached either: the measured steps below stop
0.5 mW above it, and the charge floors at the end of this note show where the rest lies. Sign-off run 10 read
6.57 mW. The power bench gives each block's share from the kit's device terminal currents,
which leave out the charge of fast edges, so the shares add up to about 8 % more than the
supplies deliver.

==================================  ======================  ========================
block                               sign-off run 10 (mW)    commit b50f5fd (mW)
==================================  ======================  ========================
StrongARM and SR latches            2.59                    1.87
up-shifters with their phase lines  1.77                    1.62
preamplifiers                       1.28                    0.84
ladder (reference current)          0.59                    0.59
select and connect                  0.52                    0.43
logic                               0.19                    0.18
bias                                0.07                    0.07
multiplexers, down-shifters, rest   0.08                    0.08
sum of the shares                   7.10                    5.69
from the supplies                   6.57                    5.23
==================================  ======================  ========================

Charge per conversion
---------------------

The charge bench (``signoff sim signoff/zebsel.toml charge --corner tt``) runs three
coarse comparators with the select and the multiplexers as their loads, one fine
comparator with its SR latch and down-shifter, and every wire estimate, each block on a
supply of its own, at 80 MS/s on the schematic. It integrates each supply from one hold
to the next over eight conversions, and meas/charge_table.py splits the charge into node
groups: the capacitance comes from the device sizes, the swing and the activity (upward
travel over the swing in one conversion) from the saved waveforms. The table is for an
input 3 mV from the tap in a conversion whose quarter changes, at commit b50f5fd. The
last column is for six comparators, or one select, at 3.3 V and 80 MS/s.

==============================  =============  ===========  =========  ========  ===========  =========  ==============
node group                      C coarse (fF)  C fine (fF)  swing (V)  activity  coarse (pC)  fine (pC)  mW, six or one
==============================  =============  ===========  =========  ========  ===========  =========  ==============
tail and pair drains            178.3          178.3        2.69       1.13      0.542        0.491      0.818
latch nodes                     91.1           91.1         2.44       1.03      0.230        0.229      0.364
output inverters and NAND2      62.4           62.4         1.76       1.02      0.112        0.111      0.177
set and reset with their loads  73.9           27.4         1.69       1.01      0.126        0.047      0.137
SR latch                        37.8           37.8         3.38       0.51      0.065        0.066      0.104
select internal nodes           156.4                       0.97       1.04      0.157                   0.041
select and connect outputs      699.0                       1.18       1.02      0.844                   0.223
StrongARM, sum of groups                                                         1.010        0.879      1.496
StrongARM, from its supply                                                       0.923        0.783      1.351
SR latch, from its supply                                                        0.081        0.081      0.128
select, sum of groups                                                            1.001                   0.264
select, from its supply                                                          1.006                   0.266
==============================  =============  ===========  =========  ========  ===========  =========  ==============

The groups over-read the StrongARM's own supply by about 9 %, because the tail group
counts the pair's whole gate charge, which a saturated pair does not draw. Before the
power pass the same deck read 1.43 pC for a coarse StrongARM with its SR latch and
1.21 pC for the select. The select's charge does not depend on whether the quarter
changes, because the StrongARM outputs reset in every conversion, so one select, connect
and their complements switch every time. On the extracted core the StrongARM and SR
latches take 1.87 mW against the 1.48 mW of this table, the difference being the drawn
wiring (26.7 fF on the worst latch node and 17.5 fF on the worst output, wiring bench).

The up-shifters' own table is in the design note "Self-timed up-shifter pull-ups". Of
the sample shifter's 1.71 pC per conversion at tt, 0.82 pC charges the phase lines and
the gates that they drive, and of each strobe shifter's 1.43 pC, 0.85 pC.

Attempts of the power pass
--------------------------

Each figure is the power bench at tt with the extracted core, ``signoff sim
signoff/zebsel.toml power --corner tt``, on the commit named. The steps are cumulative.

==  ===============================================================  ==========  =======
#   change                                                           commit      mW
==  ===============================================================  ==========  =======
0   sign-off run 10                                                  5f65b9a     6.57
1   up-shifters sized for their loads (24 um pull-downs, 5 um        8b518ac     6.41
    self-timed pull-ups, smaller drive and output devices)
2   StrongARM drawn as one group, NMOS under PMOS, set and reset     a569127     6.23
    sides mirrored, its exits above it; phase lines 2.8 um apart
    instead of shielded
3   StrongARM output gates (1 to 3 um), SR latch (1.5/1 um) and      f2ce341     5.89
    select drivers (6/3 um) sized for their loads
4   fine preamplifiers at 40 uA with rppd loads                      cc44fce     5.64
5   every preamplifier at 40 uA with rppd loads                      24ff692     5.41
6   StrongARM pair 16 um x 1 um instead of 24 um                     b50f5fd     5.23
==  ===============================================================  ==========  =======

Step 3 kept the coarse decision and connect no later than before at ss_hot: on the
schematic with a 1 mV input, the coarse decision went from 1.52 to 1.38 ns and strobe to
connect from 2.43 to 2.15 ns. Steps 5 and 6 gave some of that back (connect 2.25 ns at
step 6, charge bench at ss_hot with ``--at small=1m``). The 40 uA preamplifier with
1 um x 108 um rppd loads keeps its gain at the strobe at 4.2 to 5.5 over the corners,
because rppd has little capacitance and a flat temperature coefficient, where the
60 uA preamplifier with 1.34 mm of rsil had 3.6 to 3.9. With that gain the 16 um pair
reads 3.63 mV of offset at ff_cold with 300 samples, against 3.71 mV for the 24 um pair
and 4.82 mV for the design of sign-off run 10 (design note "StrongARM offset").

Attempts not kept:

- Ladder of sixteen 4 um x 6 um rppd segments (about 400 ohm) instead of 4 um x 4 um
  (about 277 ohm), on a copy of commit 2e72bd3: 5.05 mW at tt, the ladder's share 0.41 mW
  against 0.59 mW, and a tap error of 0.98 mV at ss_hot (1.86 mV at tt, 1.52 mV at
  ff_cold), inside the 2.7 mV that the design allows for a ladder change. But the ramp at
  ss_hot read a DNL of 0.47 LSB against 0.33 LSB with the kept ladder (INL 0.30 against
  0.27 LSB), which leaves 0.03 LSB to the limit, and the slowest fine decision at ss_hot
  moved from 1.63 to 1.67 ns. The core stayed clean in DRC and LVS and its configuration
  passed. Each figure is ``signoff sim signoff/zebsel.toml BENCH --corner CORNER`` on that
  copy.
- Up-shifters: a strobe output stage taken from the latch node drew more charge, and 20 um
  pull-downs slowed the crossing at AVDD 3.6 V back to the old figure (design note
  "Self-timed up-shifter pull-ups").
- StrongARM output gates: a 1 um output NMOS delayed the select's opening by 0.29 ns,
  and a fine-only StrongARM with lighter outputs saved 0.04 mW for three but decided
  30 to 70 ps later, so one cell serves both kinds.
- Fine StrongARM with a tail limited to 400 or 800 uA, or a 12 um pair on the switched
  tail: the decision at ss_hot took 1.84 to 2.42 ns against the 2.08 ns strobe (design
  note "StrongARM offset").
- A 30 uA preamplifier: its gain at the strobe fell to 3.76 at ss_hot.
- A 16 um StrongARM tail switch with the 16 um pair: 0.03 pC less per comparator and a
  lighter strobe load, but the coarse decision at ss_hot 57 ps and the fine one 61 ps
  later, which leaves the fine decision 0.1 ns inside its 1.78 ns row.
- Core layout, to bring each latch node under 15 fF and each output under 10 fF. The
  core decision bench (``signoff sim signoff/zebsel_core.toml decision``) judged each
  try: first the StrongARM group with the set output's exit at the reset end (8 wrong
  decisions at tt, a lean towards set), then the StrongARM's lanes shared with the
  preamplifier's (reset lean at tt with the tail beside one preamplifier output, set lean
  with the preamplifier's lanes below its outputs), and last a channel of the StrongARM's
  own (24.1 fF and 14.5 fF, but 4 wrong decisions at ss_hot). Each change of the
  neighbours of the preamplifier outputs moved the offset in place by several mV. The
  kept layout has 26.7 fF and 17.5 fF.

Charge floors
-------------

A block's charge floor is the capacitance that its function needs, charged once from
AVDD in every conversion, or the static current that its function needs. The floors
below take the sizes that the rows of the specification set, and the layout
targets of 15 fF on a latch node and 10 fF on an output for the wiring.

==================================  ==============================================================  ==========  ==========
block                               what sets the floor                                             floor (mW)  kept (mW) 
==================================  ==============================================================  ==========  ==========
preamplifiers and bias              40 uA each for a gain of 4 at the strobe at ss_hot              0.86        0.91
StrongARM and SR latches            pair and tail for offset and speed, latch nodes, real loads     1.70        1.87
                                    (charge bench), wiring at the layout targets
up-shifters with their phase lines  phase lines and gate loads, 2.52 pC a conversion on the         0.87        1.62
                                    shifter bench, scaled by 1.3 as the power bench reads
                                    the shifters against that bench
ladder                              277 ohm segments for the ramp's DNL at ss_hot (attempt above)   0.59        0.59
select and connect                  three gates and their wire on each select and on connect        0.25        0.43
logic                               synthesised stdcells                                            0.18        0.18
multiplexers, down-shifters, rest   gate channel charge and the down-shifters' inputs               0.08        0.08
sum of the shares                                                                                   4.53        5.69
from the supplies                   the sum less the 8 % over-read of the shares                    about 4.2   5.23
==================================  ==============================================================  ==========  ==========

The limit is within the floors only with every block at its floor. The largest gaps are
the up-shifters' own nodes, whose cross-coupled latches, self-timed pull-ups and
two-inverter output stages draw about as much as their loads, and the StrongARM and
select wiring. A shifter with less internal charge would also have to meet its delay
row, which it misses, and a layout that shortens the latch wiring must keep the
preamplifier outputs' neighbours alike, which the attempts above did not.

History
-------

The first whole design drew 5.87 mW at tt against the 4.5 mW limit: 5.22 mW from AVDD,
0.29 mW from DVDD, 0.32 mW for the reference and 0.03 mW for the bias current (second
whole sign-off run). The design's budget was then 3.6 mW. The excess came from two
blocks. The StrongARM latches with their output inverters and the SR latches drew about
0.25 mW each, 1.5 mW for six against a budget of 0.4 mW. Each up-shifter drew about
0.5 mW, because its wide pull-downs fought the cross-coupled PMOS pair on every edge,
against 0.5 mW budgeted for all four with the T/H drive.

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

Every remaining block drew C V^2 f at 3.3 V on nodes that switch in every conversion.
At 3.3 V and 80 MS/s the latches' 1.95 mW was about 0.37 pF charged and discharged by
each StrongARM with its SR latch in each conversion, and the up-shifters' 1.55 mW about
1.8 pF for the three with their phase lines and gate loads. The note concluded then that
4.5 mW needed a lower supply for the latches and shifters or fewer latches strobed a
conversion. The power pass above found the loads that the function does not need
instead, and the charge floors show where the rest lies.

Drawn core
----------

With the core's first extraction in the power bench the total at tt was 6.57 mW
(sign-off run 6). The latches took 2.59 mW against 1.95 mW on the schematic, because
their nodes and outputs carried 17 to 45 fF of wiring each, and the up-shifters 1.77 mW
against
1.55 mW for the phase lines over the slices. The phase lines run only over the slices
that use them, which saved about 0.2 mW against full-length lines on the first drawn
core (6.78 mW, `signoff sim signoff/zebsel.toml power --corner tt`).
