Self-timed up-shifter pull-ups
==============================

The up-shifters (zebsel_upshift for the sample phase, zebsel_strobeshift for the coarse
and fine strobes) are cross-coupled latches whose strong hv PMOS pull-ups are switched
off once their node has settled high. Each latch node has:

- an hv NMOS pull-down driven from DVDD (MN1, MN2, 24 um),
- a weak keeper PMOS whose gate is the other node (MK1, MK2, 0.5/1 um),
- a strong pull-up of two 5 um PMOS in series (MP, MS). MP takes the other node on its
  gate, and MS takes a delayed copy of its own node (out, outb or the strobe shifter's
  delay inverter).

While a node is low, its MS is on, so the node rises at full PMOS strength as soon as the
other node falls. Two inverter delays later MS opens, so the next pull-down fights only
the keeper.

Output stages
-------------

Each output passes two hv inverters from its latch node. Every output edge either
follows a falling latch node, pulled down directly by MN, or a rising one, which waits
for the pull-up. The devices that serve the fast path are kept small, and those of the
slow path carry the load, so the two edges of each phase come out balanced.

=========  ================  =============  ===================================
cell       device            W/L um         reason
=========  ================  =============  ===================================
both       MN1, MN2          24/0.6, ng 2   fight only the keepers
both       MP, MS            5/0.5          self-timed pull-up of the latch node
both       MK1, MK2          0.5/1          lose to MN at the slow corners
upshift    MA1P, MA1N        3, 3.5         MA1N pulls drive down on sample rise
upshift    MA2P, MA2N        20.5, 5        MA2P drives sample (about 0.25 pF)
upshift    MB1P, MB1N        2.5, 1.2       light load on latchb
upshift    MB2P, MB2N        7, 2           sampleb rises just after sample falls
strobe     MB1P, MB1N        2.5, 1.8       MB1N pulls driveb down on strobeb rise
strobe     MB2P, MB2N        10, 4          MB2P drives strobeb (about 0.26 pF)
strobe     MD1P, MD1N        1, 0.5         delay inverter for MS2
=========  ================  =============  ===================================

Testbench
---------

The shifter bench drives each shifter input from the logic's phase buffer
(sg13g2_buf_4) and its complement from the sg13g2_inv_16 on its own DVDD source. It
loads the sample shifter with the sample phase's loads and the strobe shifter with three
StrongARM latches and 60 fF of wire. It reports every edge, and upshift_delay_ns is the
worst of them.

Results
-------

Each column comes from ``signoff sim signoff/zebsel.toml shifter --corner CORNER``; the
run at ss_cold also gives the crossing at AVDD 3.6 V and the run at ff_cold the fast
crossing (125 C, AVDD 3.0 V, DVDD 1.08 V). Delays are in ns and powers in uW at 80 MS/s
over the bench's one conversion period.

===================  =====  ======  =======  =======  =============  =============
figure               tt     ss_hot  ss_cold  ff_cold  ss_cold 3.6 V  fast crossing
===================  =====  ======  =======  =======  =============  =============
sample rise          0.74   1.18    0.98     0.49     0.91           0.86
sample fall          0.70   1.15    0.94     0.46     0.93           0.84
sampleb fall         0.68   1.10    0.91     0.44     0.90           0.79
sampleb rise         0.78   1.26    1.01     0.52     0.94           0.93
strobeb fall         0.74   1.19    0.97     0.49     0.97           0.87
strobeb rise         0.85   1.35    1.05     0.58     0.95           1.02
sample AVDD power    452    370     364      550      549            375
strobe AVDD power    379    306     303      463      451            318
===================  =====  ======  =======  =======  =============  =============

The slow edge of each output waits for the rising latch node, which starts only after
the falling node has dropped by one PMOS threshold, and then passes two hv inverters
into the phase line. The 0.6 ns rows are not met, and they stand on the pending list
with these figures.

Charge per conversion
---------------------

The table below splits the AVDD charge of one shifter at tt by the node group that it
charges. Every device group was given its own supply and ground source in a copy of the
shifter bench's deck at tt, which was run over ten conversions, and the charges are the
average over eight of them. The charged capacitance of a node is the supply charge while
the node rises less the ground current in the same half-period. The rest is through
current, and a negative rest is charge that the next node's edge couples back into the
supply through the gate-source capacitance. The sum of the rows gives 1.711 pC (sample)
and 1.431 pC (strobe), against 452 and 379 uW on the bench's own supply sources.

Sample shifter:

============================  ======  =====  =====  =======  ======  ======  ======
group                         C fF    V      CV pC  rest pC  Q pC    uW      share
============================  ======  =====  =====  =======  ======  ======  ======
input inverter (DVDD)         79      1.2    0.095  0.013    0.109   10.4
latch nodes with pull-downs   88      3.3    0.290  0.036    0.326   86.1    19 %
self-timed pull-ups           9       3.3    0.029  0.000    0.029   7.5     2 %
drive inverters               105     3.3    0.347  -0.017   0.330   87.0    19 %
output stage                  88      3.3    0.290  -0.082   0.208   55.0    12 %
phase lines and gate loads    248     3.3    0.819  0.000    0.819   216.1   48 %
AVDD total                                                   1.711   451.7
============================  ======  =====  =====  =======  ======  ======  ======

Strobe shifter:

============================  ======  =====  =====  =======  ======  ======  ======
group                         C fF    V      CV pC  rest pC  Q pC    uW      share
============================  ======  =====  =====  =======  ======  ======  ======
input inverter (DVDD)         80      1.2    0.095  0.013    0.109   10.4
latch nodes with pull-downs   71      3.3    0.235  0.034    0.268   70.8    19 %
self-timed pull-ups           8       3.3    0.026  0.000    0.026   6.7     2 %
drive and delay inverters     52      3.3    0.170  0.015    0.185   48.9    13 %
output stage                  42      3.3    0.138  -0.032   0.106   27.9    7 %
phase line and tail gates     256     3.3    0.846  0.000    0.846   223.4   59 %
AVDD total                                                   1.431   377.7
============================  ======  =====  =====  =======  ======  ======  ======

Each node rises once and falls once per conversion. The phase buffer in the logic also
draws 0.177 pC from DVDD per conversion for the gate of MN1 and the inverter input,
which the power bench counts in the logic share. The three shifters of the converter
(one sample, two strobes) draw about 1.21 mW from AVDD at tt on these figures. Half of
that is the phase lines and gate loads, which the shifters cannot change.

History
-------

The first cell's 57 um pull-downs fought a 4 um PMOS at full drive, and their drains
loaded both latch nodes. It missed the 0.6 ns delay row at every corner but ff_cold and
drew about 1.6 mW with its phase lines at tt.

The self-timed cell was first built with 30 um pull-downs, 6 um pull-ups and output
stages sized alike for both edges (MA1 6/3 um, MA2 20.5/9.5 um, MB1 4/2 um, MB2 10/3 um,
strobe MB2 10/8 um). On the shifter bench at tt the sample shifter drew 1.960 pC and the
strobe shifter 1.570 pC per conversion (517 and 414 uW), 0.129 pC each from DVDD, and
the power bench at tt gave 6.57 mW in all, with the up-shifters and their phase lines at
1.77 mW. Its charge split as follows (same method as above):

============================  =============  =============  =============  =============
group                         sample C fF    sample Q pC    strobe C fF    strobe Q pC
============================  =============  =============  =============  =============
input inverter (DVDD)         96             0.129          96             0.129
latch nodes with pull-downs   111            0.406          86             0.323
self-timed pull-ups           14             0.045          10             0.033
drive inverters               141            0.432          69             0.232
output stage                  108            0.258          49             0.133
phase lines and gate loads    248            0.819          257            0.848
AVDD total                                   1.960                         1.570
============================  =============  =============  =============  =============

Its sample edges were unbalanced (rise 0.84 ns, fall 0.51 ns at tt) and its strobeb
rise, which passed the inverter, the pull-down, the pull-up and both output inverters,
was the worst edge at every condition (0.92 ns at tt, 1.45 ns at ss_hot). The re-sizing
took the fast-path devices down (MA1P, MA2N, MB1, the strobe's MB2N and the sample's
MB2), which unloaded the latch and drive nodes, and shrank the pull-downs to 24 um and
the pull-ups to 5 um, which unloaded the latch nodes further.

The following variants were run on the six conditions of the shifter bench, each with
its tt power, before the kept cell:

1. Sample output stage only, MA2N 6 um, MA1P 4 um, MB1 3/1.5 um, MB2 8/2.5 um: 481 uW,
   every edge at or below the old worst edge, and sample rise 0.78 ns at tt.
2. Strobe MB2N 5 um and MB1 3/1.5 um: 398 uW, worst edge 0.91 ns at tt.
3. Strobe output inverter taken straight from the latch node (MO 10/8 um), with two
   small inverters for the delayed copy of latchb: 428 uW, more than before, because
   the output gate loads the latch node, and strobeb fall 0.80 ns at tt. Not kept.
4. Pull-downs at 20 um: 455 and 383 uW, but strobeb fall at the ss_cold crossing reached
   1.017 ns, equal to the old worst edge. Not kept.
5. Pull-downs at 24 um with 6 um pull-ups: 460 and 387 uW. Then 5 um pull-ups with 30 um
   pull-downs: 459 and 385 uW. Both together gave the kept cell.
6. The kept cell with the strobe's old MB1 and MB2 (4/2 and 10/8 um): 400 uW, strobeb
   fall unchanged, but the fast crossing read 1.100 ns against 1.099 ns. Not kept.

The re-sizing moves the edges against each other. At ss_hot the hold edge (sample fall)
comes 0.29 ns later and the strobe's active edge (strobeb fall) 0.23 ns later than with
the old cell, while sample rise comes 0.15 ns earlier.
