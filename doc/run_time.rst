Simulation run time
===================

A whole ``.ci/run`` on a clean clone of commit 354d4c3 took 55 minutes 23 s on 8 cores on
2026-12-26 (sign-off run 15), above the 50 minutes that a whole run may take and far above
the specification's aim of 30 minutes, neither of which was reached: ``signoff run
signoff/zebsel.toml`` took 3118 s, 2786 s for the benches and 332 s for the four planted
faults, and the core's configuration 129 s. The build and the tests took the rest. The
section "Whole run" gives each bench's time in that run, and every ``minutes`` of the
configurations is at least twice it.

The machine ran slower as the day went on. Sign-off run 13 (commit 7ad843d), with the
alternate bench at all four corners, took 43 minutes 57 s and 17,578 s of bench time in
all, and sign-off run 14 (commit 8b5e6aa, the circuits and logic of run 15, alternate at
all four corners) 51 minutes 17 s and 20,189 s. Run 15, with the alternate bench at ss_hot
and ff_cold only, took 20,678 s of bench time, and the decision bench alone at ss_hot,
with nothing else on the machine, took 131 s after run 15 against 117 s at 13:05 the same
day with six other simulations beside it. On 8 cores the bench time alone of run 15 needs
43 minutes, so the run cannot meet 50 minutes on this machine while it is this slow. The
critical path is the model bench at ff_cold, which starts about 9.5 minutes into the run,
once the ramps, the offset samples and the taps bench have taken the cores, and took
2207 s. Sign-off run 11 (commit be8a99c), before the alternate bench was added, took
33 minutes 58 s.

The converter benches ramp, ramp100, taps, polarity and decision, and the model's
transistor ramp and sine, run the control logic from its RTL through ngspice's d_cosim
code model and Icarus Verilog. The analog blocks, the level shifters and the output
buffers of the logic stay transistors. The power, reset, stress and alternate benches keep
the synthesised transistor netlist of the logic.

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
     - synthesised netlist, 652 MOSFETs
     - power, reset, stress, alternate
   * - spice/zebsel_control_rtl.spice
     - rtl/zebsel_control.sv in Icarus, 36 MOSFETs of output buffers
     - ramp, ramp100, taps, polarity, decision, model, sine

``make cells logic`` builds both. The RTL view is written by logic/cosim_view.py
from the synthesised netlist, its Yosys JSON and the stdcell Liberty, so its port
list, d_cosim vectors and output buffers follow the RTL when a port is added or
removed. The Icarus file that d_cosim loads is build/cosim/zebsel_control.vvp
(``make cosim``). The RTL has no timescale of its own, so the build compiles
it behind a one-line file that sets a timescale of 1 ps.

Inside the RTL view:

- An adc_bridge turns each input into a digital signal at DVDD/2. The bridges of c0 to
  c2 and f0 to f2 delay each input by its slowest Liberty path through the netlist's
  gates to a flip-flop's D plus the setup time, about 0.53 ns at the slow, 0.32 ns at
  the typical and 0.21 ns at the fast Liberty corner, so the RTL misses an input that
  comes too late for that path. A late input then gives the code of the previous
  decision in the RTL view, where the netlist may mix old and new decisions in one code.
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

or ``python3 logic/compare_views.py --corner tt --plot taps_views.png`` for one corner.
``make logic-views`` compares the views at tt, ss_hot and ff_cold, one corner after
the other. The script writes the taps deck once with each view (build/views), runs both
with ``signoff sim`` at the corner, and compares the drdy pulses and the dout codes
conversion by conversion. It exits non-zero on any difference in count or code, or on
a drdy shift above 0.3 ns.

The converter of sign-off run 15 (the design of commit 8b5e6aa, extracted core) was
compared at all three corners with ``make logic-views`` on 2026-12-26, which took 21
minutes 23 s with both views of a corner side by side and other simulations on the
machine. Both views gave the same 25 conversions with the same codes at each corner. The
RTL view's drdy rose later by at most 99 ps at tt, 139 ps at ss_hot and 83 ps at
ff_cold, which is the added buf_1 on each output.

.. list-table::
   :header-rows: 1

   * - corner
     - conversions, RTL / gates
     - codes that differ
     - largest drdy shift
   * - tt
     - 25 / 25
     - 0
     - 99 ps
   * - ss_hot
     - 25 / 25
     - 0
     - 139 ps
   * - ff_cold
     - 25 / 25
     - 0
     - 83 ps

The same comparison of sign-off run 13's converter (commit ef8a917) gave 25 conversions
and no differing code at each corner, with shifts of 107, 151 and 89 ps, that of sign-off
run 11's converter (commit be8a99c) shifts of 108, 144 and 85 ps, and that of sign-off
run 10's converter (commit 5f65b9a) shifts of 107, 142 and 85 ps. The taps bench holds no
input that a fast sine would turn into a hold-time shift, so this comparison did not show
that the synthesised netlist of run 13 sampled 74 ps later than the RTL view at ss_hot
(design note "Fine decisions too late for the output register at ss_hot").

When the RTL view was first built, on the first cut of sign-off runs 2 and 3 (schematic
core), the comparison at tt gave the same 17 conversions
with the same codes in both views, and the up-shifted phases crossed AVDD/2 within
30 ps of the synthesised view on both edges (sample 9 ps later, the strobes 10 to 14 ps
earlier on the rising edge and 16 to 19 ps later on the falling edge, connect 13 to
23 ps later). The taps post-script, run on both records, read 17 codes right in each and
gave a tap error of 20.73 mV with the RTL view against 20.49 mV with the synthesised
view, a decision error near the tap of 23.28 mV against 23.19 mV, and a largest vh
change of 12.82 mV against 12.85 mV. The whole benches at tt of that first cut, run with
``signoff sim signoff/zebsel.toml BENCH --corner tt`` and the RTL view, gave the
figures that sign-off run 2 had given with the synthesised view: ramp DNL 0.61 LSB and
INL 0.37 LSB with 16 codes in 133 conversions, ramp100 DNL 0.74 LSB and INL 0.50 LSB
with 16 codes.

Tolerances
----------

The decks run with reltol 1e-3. A taps run at tt with reltol 1e-3 and 1e-4 gave the
same figures within 0.2 mV (tap error, decision error and vh change) and took 7.0 and
8.6 minutes with the synthesised logic. At reltol 1e-3 the operating point failed
with a comparator input on a ladder tap, and a 1 Gohm shunt on every node (``rshunt``) lets it converge. The shunt
drains the 1.35 pF hold capacitor by less than 10 uV in a conversion. A larger output
step does not shorten a run, because the step is set by the local truncation error:
50 ps and 100 ps output steps gave 4600 and 4000 time points.

Solver
------

The extracted core adds 4,256 capacitors, most of them between nets, and 3,300 circuit
equations, so the matrix that ngspice factors at each time point holds 40,339 entries and
11,611 fill-ins, against 18,787 and 2,858 with the schematic core. A 150 ns piece of the
ramp deck at tt took 128 s with the default sparse solver, 28.5 s of it in the factor,
and 76.5 s with KLU (``.option klu``), 7.8 s of it in the factor. Both took the same 4,677
accepted time points. Every deck now runs with KLU from the ``[spice]`` options, except
the model's noise deck, which selects the sparse solver because KLU breaks .noise. A whole
ramp at tt with KLU gave DNL 0.3204 LSB and INL 0.2039 LSB, the figures of sign-off run 6,
in 1007 s beside three other simulations, and a taps run at ss_hot gave 2.7319 mV of tap
error, also the figure of sign-off run 6, in 194 s.

The polarity and decision benches judge comparator levels at the logic inputs and codes,
so they now run the RTL view of the logic as well, at reltol 1e-3 with the 1 Gohm shunt of
the other decks. At ss_hot, with the sparse solver, they took 160 s and 158 s with the
operating point found by gmin stepping, against 613 s and 597 s at reltol 1e-4 with the
synthesised logic in sign-off run 6. The reset bench keeps the synthesised logic at
reltol 1e-3. Its operating point at ss_hot is found only by ngspice's transient operating
point, and it took 112 s with the sparse solver.

Whole run
---------

The table gives each bench's wall time in sign-off run 15, from its deck or command to its
last output file, read from the times of the files in its run folder, with every other
bench of the run on the machine. signoff ran the benches side by side on the 8 cores, and
the model bench's four corners ran from about 9.5 minutes into the run to its end at 46
minutes. Every ``minutes`` is at least twice the bench's longest time.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ``minutes``
   * - model
     - 1982 s
     - 1764 s
     - 1879 s
     - 2207 s
     - 80
   * - ramp
     - 1184 s
     - 1021 s
     - 1136 s
     - 1340 s
     - 70
   * - ramp100
     - 1088 s
     -
     -
     -
     - 60
   * - sine
     -
     - 1229 s
     -
     -
     - 45
   * - alternate
     -
     - 510 s
     -
     - 725 s
     - 30
   * - power
     - 390 s
     -
     -
     -
     - 20
   * - taps
     - 247 s
     - 229 s
     - 244 s
     - 303 s
     - 20
   * - polarity
     - 160 s
     - 114 s
     - 140 s
     - 167 s
     - 30
   * - decision
     - 144 s
     - 132 s
     - 136 s
     - 172 s
     - 30
   * - stress
     -
     -
     -
     - 156 s
     - 10
   * - reset
     - 126 s
     - 151 s
     - 125 s
     - 143 s
     - 15
   * - flow
     - 112 s
     -
     -
     -
     - 5
   * - offset, 30 samples
     - 68 s
     - 78 s
     - 84 s
     - 68 s
     - 5
   * - track
     - 21 s
     - 18 s
     - 20 s
     - 18 s
     - 5
   * - shifter, with both crossings at ss_cold and ff_cold
     - 5 s
     - 5 s
     - 6 s, crossing 6 s
     - 8 s, crossing 5 s
     - 5
   * - logic
     - 1 s
     -
     -
     -
     - 5
   * - wiring
     - under 1 s
     -
     -
     -
     - 5

The core's decision bench took 120 s of its configuration's 129 s (``minutes`` 5). The
preamp and charge benches have no row, so ``signoff run`` leaves them out: ``signoff sim``
ran the preamp bench in about 2 s a corner (``minutes`` 2), and the charge bench
(``minutes`` 5) was not timed. The model bench's ``minutes`` went from 70 to 80 and the
sine bench's from 40 to 45 after run 15, whose times they were below twice. The reset
deck runs on the sparse solver since run 14 (design note "Fine decisions too late for the
output register at ss_hot"), and took 125 to 151 s against 67 to 94 s with KLU in run 13.

History
~~~~~~~

In sign-off run 13 (commit 7ad843d) the configuration took 2458 s, 2242 s for the
benches and 216 s for the four planted faults, the core's configuration 108 s, and the
whole ``.ci/run`` 43 minutes 57 s, with the alternate bench at every corner. The table
gives each bench's wall time in run 13, measured as in run 15.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ``minutes``
   * - model
     - 1539 s
     - 1329 s
     - 1456 s
     - 1737 s
     - 70
   * - ramp
     - 948 s
     - 835 s
     - 912 s
     - 1124 s
     - 70
   * - ramp100
     - 931 s
     -
     -
     -
     - 60
   * - sine
     -
     - 1003 s
     -
     -
     - 40
   * - alternate
     - 520 s
     - 418 s
     - 493 s
     - 583 s
     - 30
   * - power
     - 307 s
     -
     -
     -
     - 20
   * - taps
     - 229 s
     - 191 s
     - 221 s
     - 246 s
     - 20
   * - polarity
     - 117 s
     - 97 s
     - 112 s
     - 131 s
     - 30
   * - decision
     - 105 s
     - 95 s
     - 108 s
     - 131 s
     - 30
   * - stress
     -
     -
     -
     - 127 s
     - 10
   * - reset
     - 82 s
     - 67 s
     - 80 s
     - 94 s
     - 15
   * - flow
     - 104 s
     -
     -
     -
     - 5
   * - offset, 30 samples
     - 68 s
     - 65 s
     - 69 s
     - 78 s
     - 5
   * - track
     - 18 s
     - 20 s
     - 15 s
     - 15 s
     - 5
   * - shifter, with both crossings at ss_cold and ff_cold
     - 4 s
     - 5 s
     - 5 s, crossing 6 s
     - 5 s, crossing 5 s
     - 5
   * - logic
     - 1 s
     -
     -
     -
     - 5
   * - wiring
     - under 1 s
     -
     -
     -
     - 5


In sign-off run 11 (commit be8a99c) the configuration took 1906 s, 1688 s for the
benches and 217 s for the three planted faults, the core's configuration 83 s, and the
whole ``.ci/run`` 33 minutes 58 s. Sign-off run 12, a whole ``.ci/run`` of commit
d0ffb2f, whose changes against be8a99c are documents and the pending list, gave every
figure of run 11 to the last digit in 31 minutes 46 s. The table gives each bench's
wall time in run 11, measured as in run 15.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ``minutes``
   * - model
     - 1178 s
     - 1040 s
     - 1136 s
     - 1321 s
     - 70
   * - ramp
     - 663 s
     - 581 s
     - 637 s
     - 801 s
     - 70
   * - ramp100
     - 687 s
     -
     -
     -
     - 60
   * - sine
     -
     - 760 s
     -
     -
     - 40
   * - power
     - 231 s
     -
     -
     -
     - 20
   * - taps
     - 150 s
     - 131 s
     - 143 s
     - 176 s
     - 20
   * - polarity
     - 84 s
     - 73 s
     - 77 s
     - 92 s
     - 30
   * - decision
     - 93 s
     - 78 s
     - 80 s
     - 93 s
     - 30
   * - stress
     -
     -
     -
     - 91 s
     - 10
   * - reset
     - 56 s
     - 49 s
     - 57 s
     - 67 s
     - 15
   * - flow
     - 73 s
     -
     -
     -
     - 5
   * - offset, 30 samples
     - 53 s
     - 49 s
     - 49 s
     - 52 s
     - 5
   * - track
     - 12 s
     - 11 s
     - 11 s
     - 12 s
     - 5
   * - shifter, with both crossings at ss_cold and ff_cold
     - 4 s
     - 4 s
     - 5 s
     - 5 s
     - 5
   * - logic
     - 2 s
     -
     -
     -
     - 5
   * - wiring
     - under 1 s
     -
     -
     -
     - 5


The whole ``signoff run signoff/zebsel.toml`` of ``.ci/run`` on a clean clone (sign-off
run 7, 2026-12-25) took 2713 s on 8 cores, 2465 s for the benches and 248 s for the three
planted faults, and the core's own configuration 117 s more. The whole ``.ci/run``, with
the build and the tests, took 47 minutes 41 s, and the processes used 296 CPU minutes.
The model bench runs two simulations at a time, so up to twelve simulations shared the
8 cores in the first 25 minutes. The table gives each bench's wall time in that run, from
its deck or command to its last output file, with every other bench of the run on the
machine.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ``minutes``
   * - ramp
     - 1436 s
     - 1157 s
     - 1380 s
     - 1647 s
     - 70
   * - model
     - 1551 s
     - 1304 s
     - 1474 s
     - 1696 s
     - 70
   * - ramp100
     - 1026 s
     -
     -
     -
     - 60
   * - sine
     -
     - 564 s
     -
     -
     - 40
   * - power
     - 386 s
     -
     -
     -
     - 20
   * - taps
     - 250 s
     - 199 s
     - 228 s
     - 310 s
     - 20
   * - polarity
     - 165 s
     - 132 s
     - 142 s
     - 171 s
     - 30
   * - decision
     - 137 s
     - 111 s
     - 132 s
     - 155 s
     - 30
   * - stress
     -
     -
     -
     - 123 s
     - 10
   * - reset
     - 82 s
     - 69 s
     - 73 s
     - 86 s
     - 15
   * - flow
     - 100 s
     -
     -
     -
     - 5
   * - offset, 30 samples
     - 43 s
     - 43 s
     - 43 s
     - 42 s
     - 5
   * - track
     - 20 s
     - 20 s
     - 20 s
     - 23 s
     - 5
   * - shifter
     - 5 s
     - 5 s
     - 4 s
     - 5 s
     - 5
   * - logic
     - 2 s
     -
     -
     -
     - 5

In sign-off run 7 the model bench's ``minutes`` was 60, less than twice its 1696 s at
ff_cold, although it finished within it. It was raised to 70 after the run. The logic and
flow benches print their figures at tt, because no ngspice corner bears on them.

Sign-off run 8, the same converter on a clean clone with the benches listed in another
order in the configuration and the model bench at 70 minutes, gave every figure of run 7
to the last digit. Its ``signoff run signoff/zebsel.toml`` took 2532 s, 2281 s for the
benches and 250 s for the faults, the core's configuration 114 s, and the whole
``.ci/run`` 44 minutes 33 s with 272 CPU minutes. Each bench took within 10 percent of its
time in run 7 (ramp 1091 to 1484 s, model 1147 to 1540 s, ramp100 939 s, sine 517 s).
signoff started the benches in the same order as in run 7, which follows the rows of the
configuration with the specification's rows first, so the order of the [[bench]] entries
changed nothing. ramp100 started 22 minutes into the run, when the first ramps had
finished, and was the last bench to end.

Sign-off run 9, on the same commit with documents added, took 2791 s for the
configuration and 48 minutes 51 s for the whole ``.ci/run``, with every bench about 10
percent slower than in run 8, so a whole run on this machine varies by that much. The
model and sine benches then ran their decks one at a time instead of two, because signoff
counts each bench as one simulation, and the model bench's second simulation put up to
twelve simulations on the 8 cores. In sign-off run 10 (commit 689b98e) the ramps took
932 to 1279 s, the model bench 1436 to 1874 s, ramp100 1057 s from 18.5 minutes into the
run, and the sine bench 1001 s. The configuration took 2578 s, 2332 s for the benches and
246 s for the faults, the core's configuration 102 s, and the whole ``.ci/run`` 45
minutes 8 s. Every figure was that of run 7. The model bench at ff_cold ended the run, and
its 1874 s is within half of its 70 ``minutes``. The table gives each bench's wall time in
run 10, measured as in run 7, and every ``minutes`` is at least twice it.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ``minutes``
   * - model
     - 1696 s
     - 1436 s
     - 1639 s
     - 1874 s
     - 70
   * - ramp
     - 1114 s
     - 932 s
     - 1048 s
     - 1279 s
     - 70
   * - ramp100
     - 1057 s
     -
     -
     -
     - 60
   * - sine
     -
     - 1001 s
     -
     -
     - 40
   * - power
     - 302 s
     -
     -
     -
     - 20
   * - taps
     - 263 s
     - 205 s
     - 246 s
     - 293 s
     - 20
   * - polarity
     - 143 s
     - 118 s
     - 124 s
     - 151 s
     - 30
   * - decision
     - 130 s
     - 106 s
     - 140 s
     - 166 s
     - 30
   * - stress
     -
     -
     -
     - 111 s
     - 10
   * - reset
     - 80 s
     - 63 s
     - 66 s
     - 82 s
     - 15
   * - flow
     - 86 s
     -
     -
     -
     - 5
   * - offset, 30 samples
     - 42 s
     - 44 s
     - 44 s
     - 44 s
     - 5
   * - track
     - 21 s
     - 19 s
     - 19 s
     - 18 s
     - 5
   * - shifter
     - 4 s
     - 3 s
     - 3 s
     - 4 s
     - 5
   * - logic
     - 1 s
     -
     -
     -
     - 5

The design's run-time budget of 12 minutes a ramp and 15 minutes for the model bench with its own
ramp no longer holds with the extracted core, whose ramp takes 19 to 27 minutes on the
loaded machine even with KLU.


Bench times of the first cut
----------------------------

Every time below was measured on the first cut of sign-off runs 2 and 3, before the
drawn core, as the wall time of one ``signoff sim signoff/zebsel.toml BENCH --corner
CORNER`` from the project root, with the RTL view in ramp, ramp100 and taps.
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
0.47 LSB and at ss_cold 0.48 LSB and 0.28 LSB, the figures that sign-off run 2 had given
with the synthesised view.

Saving fewer nodes was not tried further. The ramp benches already save only the
seven vectors that the post-script reads, and the taps post-script reads every saved
vector. The sparse solver's factor and solve take 4.6 s of the 41 s piece, so KLU
could save little.
