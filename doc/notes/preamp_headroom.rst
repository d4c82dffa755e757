Preamplifier headroom at vin = 0.2 V
====================================

The preamplifier's cascodes (MC1, MC2, 48 um x 0.5 um) have their gates on avss and
their bodies on avdd. The pair's VSD is therefore roughly vin plus the difference
between the pair's and the cascode's VSG, and the tail current barely moves it. At
vin = 0.2 V the input pair sits at the edge of triode. The design's budget asks for
VSD - VDSsat of at least 0.1 V from vin = 0.2 V to 1.0 V at every corner, an aim that
was not reached: the pair has that margin only from vin = 0.33 V (tt), 0.39 V (ss_hot),
0.31 V (ss_cold) and 0.30 V (ff_cold) upwards (a DC sweep of the preamp bench's deck with
inn tied to inp, 0.2 V to 1.0 V).

Operating point
---------------

The preamp bench prints the operating point at vin = 0.2 V after its step response
(`signoff sim signoff/zebsel.toml preamp --corner CORNER --out DIR`). It runs .op with
the equalizer open and the StrongARM load in reset, once with both inputs at 0.2 V and
once with inn at 0.25 V. Each line reads `op 0.2 INN DEVICE VSG VSD VDSSAT MARGIN` in
mV, where VSG, VSD and VDSsat are PSP's vgs, vds and vdss of the device (magnitudes for
a PMOS) and the margin is VSD - VDSsat. A last line per row gives the cascode sources
(dn, dp) and the output common mode. The bench also prints the smallest pair margin of
both rows as preamp_pair_margin_v and the smallest cascode margin at equal inputs as
preamp_cascode_margin_v.

All voltages in mV:

=========  =======  ========  ====  ====  ======  ======
corner     inn (V)  device    VSG   VSD   VDSsat  margin
=========  =======  ========  ====  ====  ======  ======
tt         0.2      MP1, MP2  1362  165   164     1
tt         0.2      MC1, MC2  1397  817   161     656
tt         0.25     MP1       1379  165   175     -10
tt         0.25     MP2       1329  201   151     50
tt         0.25     MC1       1414  692   171     521
tt         0.25     MC2       1378  940   150     790
ss_hot     0.2      MP1, MP2  1299  162   199     -37
ss_hot     0.2      MC1, MC2  1337  490   195     295
ss_hot     0.25     MP1       1315  161   209     -48
ss_hot     0.25     MP2       1265  196   187     9
ss_hot     0.25     MC1       1354  342   204     138
ss_hot     0.25     MC2       1319  637   186     451
ss_cold    0.2      MP1, MP2  1381  161   141     20
ss_cold    0.2      MC1, MC2  1420  902   139     763
ss_cold    0.25     MP1       1398  162   153     9
ss_cold    0.25     MP2       1348  198   128     70
ss_cold    0.25     MC1       1437  776   150     626
ss_cold    0.25     MC2       1400  1024  127     897
ff_cold    0.2      MP1, MP2  1392  168   142     26
ff_cold    0.2      MC1, MC2  1424  1018  140     878
ff_cold    0.25     MP1       1410  169   155     14
ff_cold    0.25     MP2       1360  206   128     78
ff_cold    0.25     MC1       1441  922   151     771
ff_cold    0.25     MC2       1403  1112  128     984
=========  =======  ========  ====  ====  ======  ======

=========  ================  ==================  =================
corner     dn, dp (inn 0.2)  dn, dp (inn 0.25)   output common mode
=========  ================  ==================  =================
tt         1397, 1397        1414, 1378          580
ss_hot     1337, 1337        1354, 1319          847
ss_cold    1420, 1420        1437, 1400          518
ff_cold    1424, 1424        1441, 1403          405
=========  ================  ==================  =================

MP1 takes inp (0.2 V) and, with inn at 0.25 V, the larger current, so it is the device
nearest to triode.

Move of vh
----------

The taps bench on the schematic at ss_hot (`signoff sim signoff/zebsel.toml taps
--corner ss_hot --schematic`) gives the change of vh from hold to the fine strobe for
each previous quarter (rows) and current quarter (columns), in mV:

========  =====  ====  ====  ====
previous  0      1     2     3
========  =====  ====  ====  ====
0         21.61  5.06  1.28  7.04
1         21.46  5.08  1.31  7.06
2         21.46  5.08  8.05  7.23
3         21.64  4.98  8.06  7.25
========  =====  ====  ====  ====

Its tap_error_mv reads 0.43 mV. The design's budget asks for under 15 mV in every
quarter and the same move for every previous quarter within 1 mV. Both aims were not
reached: quarter 0 moves by 21.6 mV, and quarter 2 moves by 1.3 mV after quarters 0 and 1
but by 8.1 mV after quarters 2 and 3. These measured moves are the design's budget for
the kick on vh, which the model carries.

Own-well cascodes with a gate bias
----------------------------------

The cascodes were moved into their own n-wells with the body on their source and given
a small positive gate bias, vcas, so that their sources sit near 1.1 V at ss_hot. The
pair then kept its margin at every corner, but vh moved more, not less, and the change
was not kept.

vcas came from a new branch in zebsel_bias that starts with ibias and forms no loop:

======  ===================  ================================================
device  size                 reason
======  ===================  ================================================
MP2     hv PMOS 1/2 um       a quarter of the vbp diode, 2.7 to 3.0 uA
R1      rppd 0.5 x 290 um    about 150 kOhm, nearly flat over temperature
C2      cmim 30 x 30 um      holds vcas against the twelve cascode gates
======  ===================  ================================================

A first R1 of 330 um gave vcas of 0.47 to 0.52 V and left the pair 53 mV (ss_cold) and
70 mV (ss_hot) above VDSsat with inn at 0.25 V. With 290 um, the preamp bench (same
command, cells changed) read in mV:

=========  ====  ================  ===============  ===============  ===========
corner     vcas  dn, dp (inn 0.2)  pair, inn 0.2    pair, inn 0.25   cascode,
                                   (margin)         (MP1 margin)     inn 0.2
=========  ====  ================  ===============  ===============  ===========
tt         417   1152              243              226              421
ss_hot     448   1143              152              122              111
ss_cold    455   1307              131              115              659
ff_cold    388   1116              330              314              582
=========  ====  ================  ===============  ===============  ===========

With inn at 0.25 V and the equalizer open, MC1 at ss_hot ran 56 mV into triode, because
its output rose to about 1.0 V. The gain, time constant and input capacitance moved
little, and the offset stayed under 6 mV at every corner. Each cell gives the value
before and after the change:

=========  ===============  ===============  ================  =============
corner     gain             tau (ns)         input cap. (fF)   offset, 30
                                                               samples (mV)
=========  ===============  ===============  ================  =============
tt         6.39 to 6.44     2.10 to 1.96     60.6 to 61.1      4.02 to 3.96
ss_hot     7.60 to 7.71     2.94 to 2.79     58.5 to 59.5      3.08 to 3.34
ss_cold    6.30 to 6.32     1.94 to 1.80     60.5 to 61.1      3.13 to 3.15
ff_cold    5.05 to 5.08     1.44 to 1.35     63.1 to 63.5      5.53 to 5.16
=========  ===============  ===============  ================  =============

At ff_cold with 300 samples the offset read 4.42 mV (4.82 mV before). vcas reached 90 %
of its value 0.56 us (tt) and 0.70 us (ss_hot) after ibias switched on, and until then
the cascodes work as before with their gates near avss.

The new pin on the preamplifier and on zebsel_bias reaches the offset and taps benches
only through the comparator and the core, so these two figures were taken from
signoff's composed decks with the vcas pin added to the comparator, the core and the
converter's bias instance. The taps bench at ss_hot then read, in mV:

========  =====  ====  =====  ====
previous  0      1     2      3
========  =====  ====  =====  ====
0         27.21  7.96  3.53   8.68
1         27.07  7.92  3.47   8.64
2         27.03  7.89  10.50  8.78
3         27.25  7.83  10.62  9.03
========  =====  ====  =====  ====

tap_error_mv rose from 0.43 to 1.96 mV. Two more runs of the same deck separate the
causes. With vcas held by an ideal 0.448 V source in place of R1, to isolate the shared
bias net, quarter 0 moved by 24.7 to 25.0 mV and the other quarters by 1.9 to 9.1 mV
(tap_error_mv 1.25). With the own-well cascodes and their gates on avss, quarter 0
moved by 26.2 to 26.5 mV and the other quarters by 4.2 to 12.7 mV (tap_error_mv 3.22).
A saturated pair therefore does not remove the move of vh in quarter 0. The own-well
cascodes add about 3 mV to it, and the shared vcas net, which couples the six
preamplifiers, adds about 2 mV more. Every run kept the same 6 coarse decisions off their
ideal quarter that the schematic shows today at ss_hot.
