Track-and-hold edge charge at ff_cold
=====================================

The track_settling row is met at every corner and at both crossings, and the pedestal
change over the input range meets the design's 5 mV budget. The track bench on the
extracted core reads, in mV:

=================================== ============ ============ ============== ============
case                                step_error   pedestal     pedestal       held_error
                                                              change
=================================== ============ ============ ============== ============
tt                                  4.91         8.37         1.74           3.46
ss_hot                              6.80         6.31         1.57           2.82
ss_cold                             3.95         6.13         1.17           2.18
ff_cold                             6.21         10.08        1.55           3.88
ss, -40 C, AVDD 3.6 V, DVDD 1.08 V  3.84         5.87         0.11           2.10
ff, 125 C, AVDD 3.0 V, DVDD 1.08 V  5.07         8.87         2.43           4.14
=================================== ============ ============ ============== ============

The four corners are sign-off run 11 (commit be8a99c). The crossings are ``signoff sim
signoff/zebsel.toml track --corner ss_cold --at vdd=3.6`` and ``--corner ff_cold --at
temp=125 --at vdd=3.0 --at dvdd=1.08`` on the same commit. The pedestal change was
last recorded above its budget on the schematic of the resized cell with the first
preamplifiers (history below); the coarse preamplifiers, whose equalizers kicked vh at
hold, have since been changed twice, and which change brought the pedestal change under
its budget was not isolated. The switch, its dummy and the hold capacitor are those of
the fix below.

History
-------

The track-and-hold is an hv NMOS switch with a small hv PMOS beside it, a half-size
NMOS dummy on vh driven by sampleb, and a cap_cmim hold capacitor.

====== ================ ========================= ==========================================
device first cut        now                       reason
====== ================ ========================= ==========================================
MN     20 um, 2 fingers 16 um, 2 fingers, 0.6 um  settles the up step at ss_hot with the least edge charge
MP     1 um, 0.5 um     unchanged                 hardly conducts between 0.2 and 1.0 V
MND    10 um            8 um, 0.6 um              half of MN
CH     25.8 um (1.0 pF) 30 um square (1.35 pF)    divides the edge charge and the equalizer kick
====== ================ ========================= ==========================================

Failure
~~~~~~~

The first cut met the 12.5 mV limit of the track_settling row at every corner but
read 10.7 mV at ff_cold and 8.5 mV at tt, above the 8 mV that the schematic must
keep so that the drawn layout has margin. At every corner vh was within 1.5 mV of
the input when sample began to fall (99% of AVDD), so the step itself had settled.
The rest appeared between 99% and 90% of AVDD, where the bench reads vh.

.. figure:: track_edge_ff_cold.png

   vh, vin, sample and sampleb around the hold edge after the up step (left) and
   the down step (right), made by ``signoff sim signoff/zebsel.toml track --corner
   ff_cold`` on the first cut and on the resized cell. The grey lines mark 99% and 90%
   of AVDD on sample.

.. figure:: track_edge_tt.png

   The same edges, made by ``signoff sim signoff/zebsel.toml track --corner tt``.

Cause
~~~~~

At ff_cold sample falls from 99% to 90% of 3.6 V in 39 ps. The NMOS is still in
strong inversion, and its channel and overlap charge leave through vh far faster
than the 50 ohm source and the switch (about 0.2 ns) can replace them. The dummy
gives nothing back in that window, because sampleb starts to rise only as sample
passes half of AVDD, and because the dummy forms its channel only once sampleb is a
threshold above vh. The dummy cancels the total charge after hold, never the charge
of the first 10% of the edge. The drop is largest at ff_cold, where the edge is
fastest and the capacitor is at 0.9 of its nominal value.

The rise of about 2 mV on vh just before the edge comes from sample itself, which
overshoots AVDD by 70 to 80 mV as the up-shifter output stage switches, while sampleb
dips 60 mV below ground. It is not part of the failure.

Neither the presets nor the coarse comparators take part. With the sample inputs of
the three presets and the three coarse equalizers tied to fixed levels, the bench at
ff_cold still read 10.6 mV (scratch run).

Fix
~~~

The drop scales with the switch width over the total capacitance on vh, and the
settling time constant with the total capacitance over the width. The slow case is
the up step at ss_hot, where the NMOS has 2.0 V of gate drive at vin = 1.0 V. The
sizes were swept by hand runs of the track bench with the cell replaced
(step_error_mv in mV):

============== ======= =======
MN, CH side    ff_cold ss_hot
============== ======= =======
20 um, 25.8 um 10.7    6.6
14 um, 25.8 um 7.7     6.2
20 um, 32 um   8.0     6.6
16 um, 28 um   7.8     6.3
16 um, 30 um   7.1     7.4
18 um, 32 um   7.2     7.5
14 um, 30 um   6.3     9.5
12 um, 32 um   4.9     18.8
============== ======= =======

16 um on a 30 um square balances the two corners. Below 16 um the up step at ss_hot
no longer settles, and the error there rises steeply. The dummy stays at half of the
switch. A 6 um dummy brought the pedestal change to 3.2 to 5.0 mV but left a held error
of 9.1 to 11.5 mV, and a 10 um dummy raised both. A wider PMOS (6 to 20 um) did not help
the up step, as it is still off at 1.0 V, and it raised the pedestal at both ends.

A series resistor of 2 kohm in the gate of the first-cut switch gave 1.6 mV at ff_cold
and 2.1 mV at ss_hot, but only because it delays the switch edge behind the sample
port, past the instant at which the bench reads vh. The charge still lands on vh after
that, and the held error at ss_hot grew from 7.2 to 7.7 mV, so it was not kept.

Results
~~~~~~~

Each figure comes from ``signoff sim signoff/zebsel.toml track --corner CORNER``, the
crossings with ``--at vdd=3.6`` on ss_cold and with ``--at temp=125 --at vdd=3.0 --at
dvdd=1.08`` on ff_cold. Figures are in mV, first cut and then resized.

=================================== ============ ============ ============== ============
case                                step_error   pedestal     pedestal       held_error
                                                              change
=================================== ============ ============ ============== ============
tt                                  8.5 / 5.6    15.6 / 9.5   9.8 / 6.7      7.1 / 3.9
ss_hot                              6.6 / 7.4    13.7 / 8.4   10.0 / 6.6     7.2 / 5.6
ss_cold                             7.0 / 4.6    12.6 / 7.8   8.1 / 5.5      5.6 / 3.1
ff_cold                             10.7 / 7.1   17.4 / 10.4  9.4 / 6.2      6.7 / 3.3
ss, -40 C, AVDD 3.6 V, DVDD 1.08 V  7.8 / 5.1    13.2 / 8.5   7.1 / 5.3      5.4 / 3.4
ff, 125 C, AVDD 3.0 V, DVDD 1.08 V  8.3 / 5.6    17.1 / 10.5  11.6 / 7.9     8.8 / 5.0
=================================== ============ ============ ============== ============

The larger capacitor also lowers the kT/C noise to about 67 uV rms in the worst case
(0.9 of nominal capacitance at 125 C).

Effect on the taps bench
~~~~~~~~~~~~~~~~~~~~~~~~

The resized cell leaves the up step at ss_hot about 4 mV below the input as sample
starts to fall, against 1.2 mV before, and its smaller pedestal no longer lifts vh.
On the taps bench at ss_hot, vh at the coarse strobe lies 3 to 4 mV lower after a jump
up, so the two inputs 3 mV above tap 8 and tap 12 that follow quarter 0 are decided
into the quarter below (coarse_flips 2, against 0 before). Such a decision lies inside
the coarse error band and should cost at most 1 LSB, but both read 2 LSB low.

The first cut and the resized cell both read 25 of 25 codes at tt. At ss_hot they
read 23 and 21 of 25, and both show tap errors near 300 mV, so the fine path sets
those codes (``signoff sim signoff/zebsel.toml taps --corner tt``, then ss_hot).

Pedestal change of the first cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the resized cell and the coarse preamplifiers of that time, the pedestal change
over the input range was 5.3 to 7.9 mV, above its 5 mV budget. It came from the coarse preamplifiers, which release their equalizers at hold and kick
vh in a direction set by the sign of vh against their taps. With the coarse equalizers
tied to fixed levels, the resized cell alone gave a pedestal change of 0.2 to 0.6 mV
and a held error of 0.4 to 1.0 mV at ff_cold and at the hot fast crossing (scratch
runs). The remedy was sought in the coarse preamplifier, for example neutralising capacitors
across its input pair, and was not built; the 40 uA preamplifier of the power pass
is what the bench now runs (figures at the top of this note).

The plots are redrawn from the records that the track bench writes into its run folder::

    python3 meas/plot_track.py "first cut=OLD/track.dat" "resized=NEW/track.dat" \
        --output doc/notes/track_edge_ff_cold.png \
        --title "signoff sim signoff/zebsel.toml track --corner ff_cold"
