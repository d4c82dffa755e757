StrongARM offset
================

All six comparators are one kind: a 40 uA preamplifier with rppd loads of 1 um x
108 um (zebsel_preamp), a StrongARM latch with a 16 um x 1 um PMOS input pair and a
24 um switched tail (zebsel_strongarm), and an SR latch. The coarse and the fine
comparators differ only in their place in the drawn core and in the phases that drive
them. Every StrongARM keeps its full switched tail: the coarse ones because their
decision opens the fine window, the fine ones because a limited tail decided too late at
ss_hot (below).

The offset bench builds one comparator from its leaf schematics, on which the
specification states the offset, and draws mismatch for every device. The sigma with
300 samples (``signoff sim signoff/zebsel.toml offset --corner CORNER --samples 300``
at commit be8a99c, run folders build/run_i/off300_CORNER) stands beside the locked
30-sample row of sign-off run 11, in mV:

=========  ============  ==================  =====
corner     300 samples   30 samples, locked  limit
=========  ============  ==================  =====
tt         3.06          3.30                6
ss_hot     2.82          3.03                6
ss_cold    2.37          2.41                6
ff_cold    3.63          3.98                6
=========  ============  ==================  =====

At the two crossings of the specification's ranges the locked 30 draws read 2.91 mV
with slow devices at -40 C and AVDD 3.6 V and 4.32 mV with fast devices at 125 C and
AVDD 3.0 V (``--at vdd=3.6`` on ss_cold, ``--at temp=125 --at vdd=3.0`` on ff_cold).

The fine decision is timed by the taps bench on the extracted core: from the fine
strobe to the first fine set or reset at mid-rail, the slowest of the run. At ss_hot in
sign-off run 11 it reads 1.63 ns against the project row fine_decision of
1.78 ns (the 2.08 ns strobe less 0.3 ns of margin). The slowest fine decision follows
the rise of the next sample phase by 0.95 ns, so the row
fine_decision_before_sample is not met and stands on the pending list (next section).

Fine decision at ss_hot
-----------------------

On the taps bench at ss_hot the fine strobe passes two delay cells more than the other
phases, which give the fine taps their settling time after a quarter change, so it
falls about 1.1 ns before the next sample phase rises. The fine decision therefore
follows that rise in the slowest conversions. The codes of those conversions are
right: the alternating-input bench, which runs the synthesised logic and puts fine
comparator 2 2 to 10 mV above its tap after a conversion that decided the other way,
reads no code outside the two beside the transition at any corner (row alternate_codes,
at every corner in sign-off run 14 and at ss_hot and ff_cold in sign-off run 15). The taps, ramp and decision benches run the logic from its RTL, and
until the RTL view took the input paths and the setup time into account they could not
show a decision that reached the logic too late (design note "Fine decisions too late
for the output register at ss_hot"). A faster fine StrongARM was sought with a limited
tail and with a smaller pair, and each decided later (history below). The fine strobe
could start earlier only at the cost of the fine taps' settling, which the
tap_settling row and the ramp's DNL at ss_hot need.

Ranking of the power pass
-------------------------

Each variant of the power pass was ranked with 300 samples at ff_cold, where the offset
is largest, and had to keep the locked 30-sample row under 6 mV at every corner:

==============================  ==============================  ===========
preamplifier                    StrongARM pair                  300 samples
                                                                at ff_cold
==============================  ==============================  ===========
60 uA, rsil 0.5 x 1344 um       24 um x 1 um                    4.82 mV
40 uA, rppd 1 x 108 um          24 um x 1 um                    3.71 mV
40 uA, rppd 1 x 108 um (kept)   16 um x 1 um                    3.63 mV
==============================  ==============================  ===========

The first row is the design of sign-off run 10. The 16 um pair draws about a tenth less
charge per conversion than the 24 um pair behind the same preamplifier (charge bench at
ss_hot with a 1 mV input: 0.85 against 0.96 pC for the StrongARM's own supply of a
coarse comparator). The 40 uA preamplifier's gain at the strobe is 4.6 to 6.0 over the
corners (design note "Preamplifier gain and bandwidth"), so the StrongARM's own offset
is a smaller part of the input-referred offset than behind the 60 uA preamplifier,
whose gain there was 3.6 to 3.9, and the smaller pair costs nothing at ff_cold. A
16 um tail switch with the 16 um pair saved another 0.03 pC per comparator but slowed
the coarse decision at ss_hot by 57 ps and the fine one by 61 ps, so it was not kept.

History
-------

The sections below record the variants in the order they were tried. Where they say
"today" they mean the design at the time of the section.

Fine comparator of the first power step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The coarse and the fine comparators used the same StrongARM latch, with a 24 um x 1 um
PMOS input pair and a 24 um switched tail. The fine comparators took a preamplifier of
their own, zebsel_preamp_fine, which ran at 40 uA instead of 60 uA and had rppd loads
in place of rsil. Its gain at the strobe was higher at every corner, so the fine
comparator read less offset than the coarse one while its preamplifier drew a third
less current. The coarse comparators took the same preamplifier in the next step, and
the cell zebsel_preamp_fine went.

First sizing
~~~~~~~~~~~~

The PMOS input pair of the StrongARM sits with its gates at 0.3 to 0.7 V and its
sources near AVDD, so it runs at about 2 V of overdrive, where width and length
mismatch set the offset rather than threshold mismatch. The first sizing gave about 18
mV at the latch input, 5 to 8 mV at the comparator input (offset bench, 30 samples,
scratch runs). A 12 um by 1 um pair brought the worst corner (ff_cold) to 5.7 mV. A
current-limited tail gave 3.8 mV but failed to decide within the 2.08 ns strobe at
ss_hot, so it was not kept.

Fine comparator
~~~~~~~~~~~~~~~

A fine variant is kept only if its decision at ss_hot falls inside the 2.08 ns strobe
with at least 0.3 ns to spare, its sigma with 300 samples at ff_cold is 5.0 mV or less,
and its 30-sample sigma stays under 6 mV at every corner. The preamplifier must also
reach a gain of 4 by the strobe at every corner.

The decision is timed from strobeb falling through mid-rail to set or reset rising
through mid-rail, with inputs of 1 mV and 3 mV of either sign, in a short deck of one
comparator (not kept in the project) on the schematic with 15 fF added on each latch
node and 10 fF on each output. These loads are the aim for the drawn core, so the
figures are an estimate for it. The charge is the StrongARM's supply current over ten
conversions at tt, with inputs that alternate between +3 mV and -3 mV, divided by ten.
The offsets come from `signoff sim signoff/zebsel.toml offset --corner ff_cold --samples
300 -j 3` for today's cells and from the same command on the offset_fine bench for the
fine kind.

=========  ======================  ==================  =========  =============  =========  ========
variant    fine preamplifier       StrongARM           sigma,     decision,      StrongARM  preamp
                                                       300 at     1 mV and       charge     current
                                                       ff_cold    3 mV, ss_hot   at tt      at tt
=========  ======================  ==================  =========  =============  =========  ========
today      60 uA, rsil 0.5 x 1344  24 um pair,         4.82 mV    1.64, 1.50 ns  1.32 pC    64.1 uA
           um                      switched tail
kept       40 uA, rppd 1 x 108 um  as today            3.77 mV    1.68, 1.54 ns  1.26 pC    42.7 uA
30 uA      30 uA, rppd 1 x 144 um  as today            3.84 mV    1.69, 1.55 ns  1.26 pC    32.1 uA
16 um      40 uA, rppd 1 x 108 um  16 um pair          not run    1.75, 1.60 ns  1.17 pC    42.7 uA
12 um      40 uA, rppd 1 x 108 um  12 um pair          not run    1.84, 1.67 ns  1.13 pC    42.7 uA
800 uA     40 uA, rppd 1 x 108 um  12 um pair, 800 uA  not run    2.04, 1.86 ns  1.10 pC    42.7 uA
                                   limited tail
400 uA     40 uA, rppd 1 x 108 um  12 um pair, 400 uA  not run    2.42, 2.14 ns  1.03 pC    42.7 uA
                                   limited tail
=========  ======================  ==================  =========  =============  =========  ========

The gain at the strobe is the preamplifier's output 1.87 ns after its equalizer opens,
over a 5 mV step, with the StrongARM held in reset as its load. 1.87 ns is the
shortest time from connect to the fine strobe on the taps bench at ss_hot
(`signoff sim signoff/zebsel.toml taps --corner ss_hot`, extracted core, 1.87 to 2.78
ns).

=====================  =====  ======  =======  =======  ===============
fine preamplifier      tt     ss_hot  ss_cold  ff_cold  time constant
=====================  =====  ======  =======  =======  ===============
60 uA, rsil (today)    3.79   3.71    3.92     3.63     1.45 to 2.92 ns
40 uA, rppd (kept)     4.87   4.21    5.46     5.35     1.65 to 2.05 ns
30 uA, rppd            4.40   3.76    4.93     4.93     2.27 to 2.77 ns
=====================  =====  ======  =======  =======  ===============

The kept fine comparator reads 3.52, 3.19, 2.42 and 4.22 mV on the locked 30 samples at
tt, ss_hot, ss_cold and ff_cold (`signoff sim` on the offset_fine bench at each corner).
The coarse comparator is unchanged and reads 4.02, 3.08, 3.13 and 5.53 mV, and 4.82 mV
with 300 samples at ff_cold.

Why rppd loads
~~~~~~~~~~~~~~

rsil has a temperature coefficient of about 3100 ppm/K, so today's loads lose a fifth
of their resistance at -40 C, and ff_cold has the lowest gain of all corners. Its
capacitance to the substrate is a large part of the output node, and the output time
constant reaches 2.9 ns at ss_hot, where the preamplifier is still far from settled at
the strobe. rppd has a coefficient of about 170 ppm/K and a small fraction of rsil's
capacitance for the same resistance. At 40 uA and about 28 kohm the common mode stays
at 0.54 to 0.65 V over the corners, the time constant falls to 1.65 to 2.05 ns and the
gain at the strobe rises at every corner. Note that the width is 1 um to keep the
width mismatch of the loads small.

At 30 uA the offset is as low, but the gain at ss_hot is 3.76 at the shortest fine
window, below 4, so that variant was not kept.

Smaller pair and limited tail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both levers failed on the decision time. With the switched tail, a smaller pair
integrates more slowly, so a 12 um pair decides 0.16 ns later than the 24 um pair at
1 mV, with 0.24 ns to spare in the strobe, and saves only 0.13 pC. The 16 um pair
leaves 0.33 ns and saves 0.09 pC, which is about 24 uW a comparator and was not worth
the margin.

A tail limited to a current was fed from the 10 uA ibias through its own mirror: two
copies of the 10 uA NMOS into a PMOS diode (2 um x 0.5 um) on a bias line of its own
with a 20 um x 20 um cmim, which draws 20 uA (66 uW at tt), and a PMOS current source
of 20 or 40 times the diode above the strobe switch. At 800 uA the decision came 2.04 ns after
the strobe at 1 mV, and at 400 uA it came after the strobe had ended, so neither was
run for offset. The charge falls only through the smaller pair, because after a
decision the tail, the pair's drains and the winning latch node end at AVDD whatever the
current.

Fine preamplifier in the converter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the core's netlist edited by hand so that its three fine slices take
zebsel_preamp_fine (the core's schematic and layout still use zebsel_preamp), the
converter on the schematic gives these figures (`signoff sim signoff/zebsel.toml taps
--corner ss_hot --schematic` and `signoff sim signoff/zebsel.toml power --corner tt
--schematic`):

==========================  ===========  ===========
figure                      today        fine preamp
==========================  ===========  ===========
fine_decision_ns, ss_hot    1.15 ns      1.18 ns
code_errors, ss_hot         0            0
tap_error_mv, ss_hot        1.12 mV      1.14 mV
total_mw, tt                5.66 mW      5.41 mW
block_preamp_mw, tt         1.27 mW      1.05 mW
block_latch_mw, tt          1.96 mW      1.93 mW
==========================  ===========  ===========

Fine decision at ss_hot, first power step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the taps bench at ss_hot the fine strobe stays low for 2.6 ns, but sample rises
1.07 to 1.14 ns after it falls, and the fine inputs start to move about 0.5 ns later
(about 10 mV on fin1 by then, 160 mV by 1 ns). That rise, not the end of the strobe, is
the practical deadline for the fine decision. With today's extracted core the fine
outputs rise 1.19 to 1.39 ns (set) and 1.31 to 1.60 ns (reset) after the strobe
(`signoff sim signoff/zebsel.toml taps --corner ss_hot`, fine_decision_ns = 1.60), so
every fine decision lands after sample has risen, and reset comes about 0.2 ns later
than set, where the schematic has 0.86 to 1.15 ns. The codes are still right because
the preamplifier output lags the moving input. Note that the taps bench puts the fine
comparators about 30 mV or more from their taps, so a 1 mV input at ss_hot decides later
still.
