Up-shifter delay
================

The up-shifters miss the 0.6 ns delay rows at every corner. The worst edge of either
shifter on the shifter bench is given below, each from ``signoff sim
signoff/zebsel.toml shifter --corner CORNER``, whose run at ss_cold also gives the
crossing at AVDD 3.6 V and whose run at ff_cold gives the fast crossing (125 C, AVDD
3.0 V, DVDD 1.08 V).

==========================  =============  ==================
condition                   worst edge ns  edge
==========================  =============  ==================
tt                          0.85           strobeb rise
ss_hot                      1.35           strobeb rise
ss_cold                     1.05           strobeb rise
ff_cold                     0.58           strobeb rise
ss_cold, AVDD 3.6 V         0.97           strobeb fall
ff_cold, fast crossing      1.02           strobeb rise
==========================  =============  ==================

The slow edge of each output waits for its rising latch node, which starts only after
the falling node has dropped by one PMOS threshold, and then passes two hv inverters
into its phase line. The hv pull-downs see only DVDD on their gates. Because all four
phases pass through identical shifters, the delay moves them together and the windows
keep their width. The rows are not met, and they stand on the pending list with these
figures.

History
-------

The first cell, with 57 um pull-downs against a 4 um cross-coupled PMOS pair, took
0.96 ns at ss_hot without any load.

A version with two 3 um assist devices, whose sources were the DVDD inputs and whose
gates were the opposite latch node, reached 0.94 ns at ss_hot on the shifter bench
while an ideal source drove the input. In the converter the input came from the control
logic. At ss_cold the assist device tied the rising input to ground through the other
57 um pull-down, which its complement still held on, so the logic output stopped at
0.43 V, the sample phase never rose again and the converter read one code (ramp and
taps at ss_cold in the first whole ``signoff run``). The assist devices were removed.

The self-timed cell with 30 um pull-downs and 6 um pull-ups then gave worst edges of
0.92 ns at tt, 1.45 ns at ss_hot, 1.12 ns at ss_cold, 0.63 ns at ff_cold, 1.02 ns at
the ss_cold crossing and 1.10 ns at the fast crossing, each on the strobe shifter's
strobeb rise (same commands as above). Its re-sizing for the real loads, described in
the note on the self-timed pull-ups, cut every one of these figures.

A pull-down of lv devices cascoded under an hv device whose gate is held at DVDD would
need a DVDD pin on the cell and a check of the lv devices' rating, and is not built.
