Preamplifier headroom at vin = 0.2 V
====================================

The preamplifier runs 40 uA from MP0 (16 um x 2 um) through the input pair MP1, MP2
(48 um x 0.5 um) and the cascodes MC1, MC2 (48 um x 0.5 um) into two rppd loads of
1 um x 108 um. The cascodes have their gates on avss and their bodies on avdd. The
pair's VSD is therefore roughly vin plus the difference between the pair's and the
cascode's VSG, and the tail current barely moves it. At vin = 0.2 V the input pair sits
at the edge of triode, and at ss_hot 20 mV inside it. The design's budget asks for
VSD - VDSsat of at least 0.1 V from vin = 0.2 V to 1.0 V at every corner, and for the
cascode source at about 1.05 to 1.2 V at ss_hot. Both aims were not reached: the
cascode source sits at 1.31 V at ss_hot, and the pair has its 0.1 V margin only from
vin = 0.32 V (tt), 0.37 V (ss_hot), 0.29 V (ss_cold) and 0.28 V (ff_cold) upwards. The
thresholds come from a DC sweep of the preamp bench's deck of ``signoff sim
signoff/zebsel.toml preamp --corner CORNER`` at commit b50f5fd, with inn tied to inp
and both stepped from 0.2 V in 10 mV steps (scratch deck, not kept). The design carries
the move of vh that the low inputs give instead, as measured below, and the model takes
it from the transistor benches.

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

The table is the bench at each corner at commit b50f5fd, all voltages in mV:

=========  =======  ========  ====  ====  ======  ======
corner     inn (V)  device    VSG   VSD   VDSsat  margin
=========  =======  ========  ====  ====  ======  ======
tt         0.2      MP1, MP2  1334  163   147     16
tt         0.2      MC1, MC2  1371  782   146     636
tt         0.25     MP1       1351  163   157     6
tt         0.25     MP2       1301  201   136     65
tt         0.25     MC1       1389  625   155     470
tt         0.25     MC2       1350  935   135     800
ss_hot     0.2      MP1, MP2  1266  161   181     -20
ss_hot     0.2      MC1, MC2  1305  655   178     477
ss_hot     0.25     MP1       1282  161   190     -29
ss_hot     0.25     MP2       1232  196   171     25
ss_hot     0.25     MC1       1322  516   186     330
ss_hot     0.25     MC2       1286  792   170     622
ss_cold    0.2      MP1, MP2  1356  159   125     34
ss_cold    0.2      MC1, MC2  1397  764   124     640
ss_cold    0.25     MP1       1373  159   136     23
ss_cold    0.25     MP2       1323  197   113     84
ss_cold    0.25     MC1       1414  572   134     438
ss_cold    0.25     MC2       1376  953   113     840
ff_cold    0.2      MP1, MP2  1367  166   126     40
ff_cold    0.2      MC1, MC2  1401  865   125     740
ff_cold    0.25     MP1       1384  165   137     28
ff_cold    0.25     MP2       1334  205   113     92
ff_cold    0.25     MC1       1419  701   135     566
ff_cold    0.25     MC2       1379  1025  113     912
=========  =======  ========  ====  ====  ======  ======

=========  ================  ==================  =================
corner     dn, dp (inn 0.2)  dn, dp (inn 0.25)   output common mode
=========  ================  ==================  =================
tt         1371, 1371        1389, 1350          589
ss_hot     1305, 1305        1322, 1286          650
ss_cold    1397, 1397        1414, 1376          633
ff_cold    1401, 1401        1419, 1379          536
=========  ================  ==================  =================

MP1 takes inp (0.2 V) and, with inn at 0.25 V, the larger current, so it is the device
nearest to triode. Against the 60 uA preamplifier with rsil loads that the design had
before the power pass (history below), the pair is 17 mV further from triode at ss_hot
(-20 against -37 mV), because its smaller current needs a smaller VDSsat.

Move of vh
----------

The taps bench gives the change of vh from hold to the fine strobe for each previous
quarter (rows) and current quarter (columns), with the input 3 mV above a coarse tap.
At ss_hot on the extracted core in sign-off run 11 (commit be8a99c), in mV:

========  =====  ====  ====  =====
previous  0      1     2     3
========  =====  ====  ====  =====
0         12.66  6.21  5.83  5.51
1         12.68  6.23  5.76  5.51
2         12.65  6.16  5.73  10.12
3         12.63  6.20  5.71  10.34
========  =====  ====  ====  =====

The design's budget asks for under 15 mV in every quarter and the same move for every
previous quarter within 1 mV. The first aim holds: quarter 0, where
the input pair is nearest to triode, moves by 12.7 mV, against 27.7 mV for the design of
sign-off run 10 on the same bench (commit 5f65b9a, run on 2026-12-26). The second aim was
not reached: quarter 3 moves by 5.5 mV after quarters 0 and 1 but by 10.1 to 10.3 mV after
quarters 2 and 3, a spread of 4.83 mV (vh_change_spread_mv). At tt, ss_cold and ff_cold
the largest moves are 6.87, 6.97 and 5.51 mV and the spreads 0.22, 0.14 and 0.23 mV. These measured moves are the design's budget
for the kick on vh: the model takes each comparator's level in place from the levels
deck, which runs the taps deck on the extracted core, so it carries them.

History
-------

The note was first written for the 60 uA preamplifier with rsil loads of 1.34 mm per
side. There the pair at vin = 0.2 V ran 37 mV into triode at ss_hot (48 mV with inn at
0.25 V), +1 mV at tt, +20 mV at ss_cold and +26 mV at ff_cold, the cascode sources sat
at 1.34 V at ss_hot, the 0.1 V margin began at vin = 0.33 V (tt), 0.39 V (ss_hot),
0.31 V (ss_cold) and 0.30 V (ff_cold), and on the schematic at ss_hot (`signoff sim
signoff/zebsel.toml taps --corner ss_hot --schematic`) vh moved by 21.5 to 21.6 mV in
quarter 0, by 1.3 mV in quarter 2 after quarters 0 and 1 and by 8.1 mV after quarters
2 and 3. The attempt below was made on that preamplifier.

Own-well cascodes with a gate bias (60 uA preamplifier)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
