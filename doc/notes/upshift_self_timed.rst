Self-timed up-shifter pull-ups
==============================

The up-shifters (zebsel_upshift for the sample phase, zebsel_strobeshift for the coarse
and fine strobes) are cross-coupled latches whose strong hv PMOS pull-ups are switched
off once their node has settled high. Each latch node has:

- an hv NMOS pull-down driven from DVDD (MN1, MN2, 30 um),
- a weak keeper PMOS whose gate is the other node (MK1, MK2, 0.5/1 um),
- a strong pull-up of two 6 um PMOS in series (MP, MS). MP takes the other node on its
  gate, and MS takes a delayed copy of its own node (out, outb or the strobe shifter's
  delay inverter).

While a node is low, its MS is on, so the node rises at full PMOS strength as soon as the
other node falls. Two inverter delays later MS opens, so the next pull-down fights only
the keeper. The old cell needed 57 um pull-downs because they fought a 4 um PMOS at full
drive, and their drains loaded both latch nodes.

Failure
-------

The hv pull-downs see only DVDD on their gates (1.08 V at the slow corners), which gives
about 15 uA per um against about 92 uA per um for a fully driven hv PMOS at ss_hot. The
old cell missed the 0.6 ns delay row at every corner but ff_cold and drew about 1.6 mW
with its phase lines at tt.

Testbench
---------

The shifter bench now drives each shifter input from the logic's phase buffer
(sg13g2_buf_4) and its complement from the sg13g2_inv_16 on its own DVDD source. It
loads the sample shifter with the sample phase's loads and the strobe shifter with three
StrongARM latches and 60 fF of wire. It reports every edge, and upshift_delay_ns is the
worst of them. Because the input edge now comes from the buffer rather than an ideal
source, the old cell reads slower on this bench than in the converter notes before it.

Results
-------

Each column comes from ``signoff sim signoff/zebsel.toml shifter --corner CORNER`` (the
crossing with ``--at vdd=3.6`` at ss_cold). Delays are in ns and powers in uW at 80 MS/s.

===================  =====  ======  =======  =======  ============
figure               tt     ss_hot  ss_cold  ff_cold  ss_cold 3.6 V
===================  =====  ======  =======  =======  ============
sample rise          0.85   1.34    1.09     0.57     1.02
sample fall          0.52   0.86    0.74     0.34     0.75
sampleb fall         0.61   0.99    0.85     0.39     0.85
sampleb rise         0.74   1.19    0.96     0.49     0.89
strobeb fall         0.56   0.91    0.81     0.36     0.81
strobeb rise         0.84   1.32    1.03     0.57     0.94
sample AVDD power    520    424     415      636      630
sample DVDD power    12.4   9.5     9.1      16.5     9.4
strobe AVDD power    345    281     278      420      414
strobe DVDD power    12.4   9.6     9.1      16.6     9.4
===================  =====  ======  =======  =======  ============

The old cell on the same bench gave a worst edge of 0.80 ns at tt, 1.34 ns at ss_hot,
1.27 ns at ss_cold, 0.52 ns at ff_cold and 1.43 ns at the crossing, with 618 uW (sample)
and 425 uW (strobe) of AVDD power and 19.8 uW of DVDD power each at tt. The new cell is
faster at the slow corners and the crossing and draws about 16 % (sample) and 19 %
(strobe) less AVDD power at tt, but it is 0.04 ns slower at tt and ff_cold.

.. figure:: ../upshift_edges_ss_hot.png

   Inputs and outputs of both shifters at ss_hot
   (``signoff sim signoff/zebsel.toml shifter --corner ss_hot``).

The 0.6 ns rows stay open. The slow edge of each output waits for the rising latch node,
which starts only after the falling node has dropped by one PMOS threshold, and then
passes two hv inverters into the 0.2 pF phase line. At ss_hot every one of these five
steps takes about 0.25 ns with hv devices.

Attempts
--------

Each attempt was a run of the shifter bench at ss_hot with the cell replaced, and the
figure is its worst edge:

1. The first cell, 57 um pull-downs against 4 um PMOS: 1.34 ns.
2. A plain cross-coupled pair with 20 um pull-downs and series PMOS: 1.96 ns, because
   the pull-down still fights the PMOS.
3. Self-timed pull-ups with 8 to 16 um pull-downs: 1.5 to 1.65 ns, because the node
   then falls too slowly at about 15 uA per um.
4. Self-timed pull-ups with self-timed cross-coupled NMOS for regeneration: 1.56 to
   1.72 ns, because the added devices load the nodes more than they speed them.
5. Self-timed pull-ups with 30 um pull-downs and 6 um PMOS (the cell kept): 1.34 ns, and
   40 um pull-downs gave 1.36 ns.

The fast crossing (fast devices at 125 C, AVDD 3.0 V, DVDD 1.08 V) reads 1.10 ns on the
kept cell, the slowest case of all, and is a row of its own. The limit is the DVDD gate
drive of the hv pull-downs. A pull-down of lv devices cascoded under an hv device whose
gate is held at DVDD would need a DVDD pin on the cell and a check of the lv devices'
rating, and is not built.
