Simulation run time
===================

The long converter benches (ramp, ramp100 and taps) run the control logic from its
RTL through ngspice's d_cosim code model and Icarus Verilog. The analog blocks, the
level shifters and the output buffers of the logic stay transistors. The power,
polarity and reset benches keep the synthesised transistor netlist of the logic.

Logic views
-----------

A bench chooses the view of the control logic by the file that it includes. Both
files define the subcircuit ``zebsel_control`` with the ports that logic/synth.sh
writes.

.. list-table::
   :header-rows: 1

   * - file
     - view
     - used by
   * - build/logic/zebsel_control.spice
     - synthesised netlist, 542 MOSFETs
     - power, polarity
   * - spice/zebsel_control_rtl.spice
     - rtl/zebsel_control.sv in Icarus, 36 MOSFETs of output buffers
     - ramp, ramp100, taps

``make cells logic`` builds both. The reset and decision benches use the synthesised
netlist as well. The RTL view is written by logic/cosim_view.py
from the synthesised netlist, its Yosys JSON and the stdcell Liberty, so its port
list, d_cosim vectors and output buffers follow the RTL when a port is added or
removed. The Icarus file that d_cosim loads is build/cosim/zebsel_control.vvp
(``make cosim``). The RTL has no timescale of its own, so the build compiles
it behind a one-line file that sets a timescale of 1 ps.

Inside the RTL view:

- An adc_bridge turns each input into a digital signal at DVDD/2.
- d_cosim runs the RTL. Its output delay is the shortest clock-to-output delay of
  the outputs at the corner.
- A d_buffer on each output adds the rest of that output's delay, and a dac_bridge
  gives the edge.
- Each output then drives a real standard cell: sg13g2_buf_4 on sample, cstrobe and
  fstrobe (the cells that the synthesised netlist puts there), and sg13g2_buf_1 on
  dout3 to dout0 and drdy.

The delays are the Liberty delays from the clock edge (100 ps slew) through
sg13g2_dfrbpq_1 and, where the netlist has one, the gate behind it (sg13g2_inv_1 on
sample, sg13g2_or2_1 on the coarse strobe and sg13g2_and2_1 on the fine strobe), into
the input of the output buffer. The
bridge ramp is the Liberty 20 to 80 percent slew stretched to 0 to 100 percent, and
the bridge delay is shortened by half of that ramp so that the 50 percent point falls
at the Liberty delay. DVDD picks the Liberty corner.

.. list-table::
   :header-rows: 1

   * - DVDD
     - Liberty
     - connect, rise / fall (ps)
     - sample, rise / fall (ps)
     - strobes, rise / fall (ps)
   * - 1.08 V
     - slow, 1.08 V, 125 C
     - 264 / 267
     - 308 / 313
     - 377 / 363
   * - 1.2 V
     - typical, 1.2 V, 25 C
     - 180 / 181
     - 207 / 212
     - 251 / 242
   * - 1.32 V
     - fast, 1.32 V, -40 C
     - 126 / 128
     - 145 / 148
     - 174 / 169

These are the bridge delays from the clock crossing to the start of the ramp, read
when the logic still drove connect and both strobes through an AND2. The buffer adds
its own delay. Note that dout and drdy pass one more buffer than in the
synthesised netlist, where the flip-flop drives the port, so they arrive about
0.1 ns later.

Two ngspice behaviours shape the view:

- With any XSPICE device in the circuit, ngspice lowers the truncation tolerance
  ``trtol`` from 7 to 1 and prints "Reducing trtol to 1 for xspice 'A' devices".
  That doubles the time points of the analog blocks. The view sets ``xtrtol=7`` in a
  control block, so the transistors are integrated exactly as in the synthesised
  view. None of the view's code models integrates.
- d_cosim cuts the time step back whenever it has to report an output sooner than
  its own delay, so most of every delay is given to d_cosim rather than to the
  d_buffers.

Where the time goes
-------------------

A 150 ns piece of the ramp deck (the same deck with the transient stopped at 150 ns)
was run with ``signoff sim`` at tt, one simulation at a time, with each logic view.
The figures come from ngspice's ``rusage all``.

.. list-table::
   :header-rows: 1

   * - logic view
     - MOSFETs
     - accepted / all time points
     - time (s)
   * - synthesised netlist
     - 916 (542 in the logic)
     - 4568 / 5662
     - 113
   * - RTL, ngspice's trtol of 1
     - 410 (36 in the logic)
     - 8606 / 11446
     - 65
   * - RTL, trtol 7
     - 410 (36 in the logic)
     - 4884 / 5926
     - 41

With the synthesised logic, 93 s of the 113 s go to loading the device equations, so
the time follows the number of MOSFETs. The logic holds 59 percent of them, most in
its 13 flip-flops. The average step is 33 ps in both views once trtol is 7, and the
plotted steps of the two views lie on top of each other. The synthesised netlist with
a single adc_bridge on a grounded node added took 244 s for 8988 time points, which
showed that the lowered trtol, not the events, doubled the time points.

Agreement of the views
----------------------

Run

.. code-block:: sh

   make logic-views

or ``python3 logic/compare_views.py --corner tt --plot taps_views.png``. The script
writes the taps deck once with each view (build/views), runs both with
``signoff sim`` at the corner, and compares the drdy pulses and the dout codes
conversion by conversion. It exits non-zero on any difference in count or code, or
on a drdy shift above 0.3 ns.

The figures below come from ``python3 logic/compare_views.py --plot
/tmp/runs/runtime/views_tt.png``, which is what ``make logic-views`` runs without the
plot. At tt both views gave the same 17 conversions with the same codes (0, 0, 4, 0, 8, 0,
12, 4, 4, 8, 4, 12, 8, 8, 12, 12, 0). The RTL view's drdy rose 107 ps later, which is
the added buf_1. The up-shifted phases crossed AVDD/2 within 30 ps of the synthesised
view on both edges (sample 9 ps later, the strobes 10 to 14 ps earlier on the rising
edge and 16 to 19 ps later on the falling edge, connect 13 to 23 ps later).

The taps post-script, run by hand on both records, read 17 codes right in each and
gave a tap error of 20.73 mV with the RTL view against 20.49 mV with the synthesised
view, a decision error near the tap of 23.28 mV against 23.19 mV, and a largest vh
change of 12.82 mV against 12.85 mV. The small differences follow the phase edges
above.

The whole benches at tt, run with ``signoff sim signoff/zebsel.toml BENCH --corner
tt``, gave the figures of the synthesised view in the results table of the README:
ramp DNL 0.61 LSB and INL 0.37 LSB with 16 codes in 133 conversions, ramp100 DNL
0.74 LSB and INL 0.50 LSB with 16 codes.

Bench times
-----------

Every time below is the wall time of one ``signoff sim signoff/zebsel.toml BENCH
--corner CORNER`` from the project root, with the RTL view in ramp, ramp100 and taps.
Three to five simulations shared the machine during each run. The offset bench runs
its 30 mismatch samples side by side, so its time is that of the 30 samples together.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - measured
     - whole run, estimated
     - ``minutes``
   * - ramp
     - tt
     - 8 min 39 s
     - 10 min
     - 24
   * - ramp
     - ss_hot
     - 6 min 57 s
     - 8 min
     - 24
   * - ramp
     - ss_cold
     - 8 min 02 s
     - 9.2 min
     - 24
   * - ramp100
     - tt
     - 8 min 01 s
     - 9.2 min
     - 20
   * - taps
     - tt
     - 1 min 31 s
     - 1.7 min
     - 5
   * - power
     - tt
     - 3 min 45 s
     - 4.3 min
     - 10
   * - polarity
     - tt
     - 2 min 57 s
     - 3.4 min
     - 10
   * - offset
     - tt
     - 29 s
     - 33 s
     - 5
   * - track
     - tt
     - 8 s
     - 9 s
     - 5
   * - shifter
     - tt
     - 4 s
     - 5 s
     - 5
   * - preamp
     - tt
     - 2 s
     - 2 s
     - 2

The whole-run estimate scales each measured time by 1.15. The same 150 ns piece of
the ramp deck in the RTL view took 40.6 s as the only simulation on the machine and
44.6 s (mean of three) with three copies and two other simulations on the machine,
so each further simulation added about 1 s, or 2 s if two others had already run
beside the first piece. The steeper slope takes a run with five simulations to 50.6 s
at eight, 1.13 times the loaded figure, which is rounded up to 1.15. Every piece gave
the same 4884 accepted time points, so the spread is the machine's and not the
simulator's.

Every ``minutes`` is at least twice the estimate. The ramp's value also covers
ff_cold, which was not timed. With this estimate one ramp takes about 10 minutes in a
whole run, against 20 to 30 minutes with the synthesised logic. The other corners of
taps, power, polarity, offset, track and shifter were not timed, and their slow
corners ran faster than tt in the ramp. The ramp at ss_hot gave DNL 0.74 LSB and INL
0.47 LSB and at ss_cold 0.48 LSB and 0.28 LSB, the figures of the synthesised view in
the README.

Saving fewer nodes was not tried further. The ramp benches already save only the
seven vectors that the post-script reads, and the taps post-script reads every saved
vector. The sparse solver's factor and solve take 4.6 s of the 41 s piece, so KLU
could save little.

Tolerances
----------

The decks run with reltol 1e-3. A taps run at tt with reltol 1e-3 and 1e-4 gave the
same figures within 0.2 mV (tap error, decision error and vh change) and took 7.0 and
8.6 minutes with the synthesised logic. At reltol 1e-3 the operating point failed
with a comparator input on a ladder tap, and a 1 Gohm shunt on every node (``rshunt``) lets it converge. The shunt
drains the 1.35 pF hold capacitor by less than 10 uV in a conversion. A larger output
step does not shorten a run, because the step is set by the local truncation error:
50 ps and 100 ps output steps gave 4600 and 4000 time points.

Whole run
---------

The whole `signoff run signoff/zebsel.toml` of `.ci/run` on a clean clone (sign-off run 6,
2026-12-25) took 2968 s on 8 cores, with the fault run included, and the core's own
configuration 136 s more. The whole `.ci/run`, with the build and the tests, took 52 minutes,
over the 45 minutes that a whole run may take. The fault run alone took 728 s, because the
planted fault reruns the decision bench at every corner. Every converter bench
except offset and shifter now simulates the extracted core, whose 4,300 coupling
capacitors about double the ramp's time against sign-off run 4 (663 s at tt then). The
polarity, decision and reset benches also run at reltol 1e-4 for their operating point at
ss_hot. The table gives each bench's wall time in that run, from the start of its deck to
the end of its post-script, with every other bench of the run on the machine.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ``minutes``
   * - ramp
     - 1503 s
     - 1208 s
     - 1413 s
     - 1692 s
     - 70
   * - ramp100
     - 1426 s
     -
     -
     -
     - 60
   * - taps
     - 337 s
     - 270 s
     - 297 s
     - 384 s
     - 20
   * - power
     - 435 s
     -
     -
     -
     - 20
   * - polarity
     - 729 s
     - 613 s
     - 702 s
     - 831 s
     - 30
   * - decision
     - 686 s
     - 597 s
     - 647 s
     - 733 s
     - 30
   * - reset
     - 251 s
     - 211 s
     - 204 s
     - 220 s
     - 15
   * - stress
     -
     -
     -
     - 172 s
     - 10
   * - track
     - 24 s
     - 19 s
     - 22 s
     - 21 s
     - 5
   * - shifter
     - 3 s
     - 4 s
     - 5 s
     - 4 s
     - 5

In sign-off run 6 the ``minutes`` of ramp100 (50), polarity and decision (15) and reset
(10) were less than twice these times, although every bench finished within them. They
were raised to the values in the table after the run, which no whole run has covered
yet. The ramp's 1692 s at ff_cold is over twice the 12 minutes a ramp run that the plan's
run-time budget allows, so that budget no longer holds with the extracted core.

The operating point of the reset bench at ss_hot also converges at reltol 1e-3 with the
100 Mohm shunt alone (an operating-point run of its deck), which would bring the polarity,
decision and reset benches and the fault run back to about their times at reltol 1e-3.
That change has not been made or run as a whole yet.
