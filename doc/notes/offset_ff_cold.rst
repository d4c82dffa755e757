Comparator offset at ff_cold
============================

The offset row is met at ff_cold: the comparator reads 3.63 mV with 300 samples and
3.98 mV on the locked 30 samples of sign-off run 11, against 6 mV. Every comparator
has a 40 uA preamplifier with rppd loads of 1 um x 108 um and a StrongARM with a 16 um x
1 um input pair; the design note "StrongARM offset" gives the 300-sample sigma at every
corner. With 300 samples ff_cold is the worst of the four corners
(3.06, 2.82 and 2.37 mV at tt, ss_hot and ss_cold).

History
-------

The faster coarse StrongARM of the fine-window fix (24 um tail, 16 um x 0.7 um input
pair) raised the comparator's offset sigma at ff_cold to 7.41 mV against the 6 mV limit
(offset bench, 30 samples, `signoff sim` at every corner), while tt, ss_hot and ss_cold
read 5.12, 3.73 and 4.06 mV. The offset follows the inverse of the preamplifier gain
over the corners, and ff_cold has the lowest gain, because rsil is at its lowest there,
so the StrongARM's own offset dominates.

Each change below was run on the offset bench at ff_cold with 30 samples:

===============  ===========  =============  =========  =======
StrongARM pair   preamp tail  rsil per side  cascode    sigma
===============  ===========  =============  =========  =======
16 um x 0.7 um   80 uA        0.84 mm        no         7.41 mV
16 um x 0.7 um   60 uA        1.12 mm        no         6.86 mV
12 um x 1 um     60 uA        1.12 mm        no         5.87 mV
16 um x 1 um     60 uA        1.12 mm        no         5.73 mV
16 um x 1 um     60 uA        1.12 mm        yes        6.46 mV
24 um x 1 um     60 uA        1.12 mm        yes        6.08 mV
16 um x 1 um     60 uA        1.34 mm        yes        5.82 mV
24 um x 1 um     60 uA        1.34 mm        yes        5.53 mV
===============  ===========  =============  =========  =======

The comparator kept then had a 24 um x 1 um StrongARM pair and preamplifier loads of
1.34 mm of rsil at 60 uA, which raised the gain at the strobe. Note that adding or
removing devices changes which fixed-seed draw each device receives, so two runs that
differ by less than the 13 % uncertainty of a 30-sample sigma do not rank the circuits.
The longer loads and the larger pair slowed the coarse decision, which the delayed fine
strobe more than paid for (see the note on the first code of each quarter).

In the power pass the fine comparators took a preamplifier with rppd loads at 40 uA,
whose gain at ff_cold was 5.35 at the strobe against 3.63 for the rsil loads. The fine
comparator read 3.77 mV with 300 samples at ff_cold and 4.22 mV on the locked 30,
against 4.82 and 5.53 mV for the coarse comparator, and the coarse comparators then
took the same preamplifier (design note "StrongARM offset").
