Up-shifter delay and the stuck sample phase
===========================================

The cross-coupled up-shifter misses its 0.6 ns budget with slow devices. Its hv NMOS
pull-downs see only DVDD on their gates and give about 16 uA per um at ss_hot, against
about 107 uA per um for the hv PMOS at full drive, so the pull-down must be wide (57 um),
and the weak PMOS then charges a node that carries that wide drain. Without any load
the first cell took 0.96 ns at ss_hot.

A version with two 3 um assist devices, whose sources were the DVDD inputs and whose
gates were the opposite latch node, reached 0.94 ns at ss_hot on the shifter bench,
where an ideal source drives the input. In the converter the input comes from the
control logic. At ss_cold the assist device tied the rising input to ground through
the other 57 um pull-down, which its complement still held on, so the logic output
stopped at 0.43 V, the sample phase never rose again and the converter read one code
(ramp and taps at ss_cold in the first whole `signoff run`, and a scratch run of the
shifter nodes). This is the stuck phase that the crossing case of the design review
warns of. The assist devices were removed.

The shifter without them gives 0.63 ns at tt, 1.03 ns at ss_hot, 1.04 ns at ss_cold,
1.04 ns with slow devices at -40 C, AVDD 3.6 V and DVDD 1.08 V, and 0.42 ns at
ff_cold (shifter bench, `signoff sim`, each corner and the crossing). Because all four
phases pass through identical shifters, the delay moves them together and the windows
keep their width. The 0.6 ns rows stay open.
