Fine decisions too late for the output register at ss_hot
=========================================================

The output register takes the coarse bits at the end of the A phase that follows a
conversion and the fine bits one cycle later, at the end of its B phase, 2.5 cycles after
the falling clock edge that launches the fine strobe. The alternating-input bench
(``alternate``, synthesised logic, extracted core) reads no code outside the two beside
the nearest transition at any corner, and the latest fine decision reaches the logic
4.5 ns before the register edge at ss_hot (alternate bench at every corner in sign-off
run 14, commit 8b5e6aa; CI now runs it at ss_hot and ff_cold):

.. list-table::
   :header-rows: 1

   * - corner
     - codes outside the two beside the transition
     - c at the logic, after the launching edge (ns)
     - f at the logic, after the launching edge (ns)
   * - tt
     - 0
     - 2.29 to 3.03
     - 3.16 to 3.74
   * - ss_hot
     - 0
     - 3.62 to 4.75
     - 5.06 to 5.89
   * - ss_cold
     - 0
     - 2.91 to 3.83
     - 4.05 to 4.87
   * - ff_cold
     - 0
     - 1.53 to 1.99
     - 2.12 to 2.52
   * - slow devices, -40 C, AVDD 3.6 V, DVDD 1.08 V
     - 0
     - 2.67 to 3.55
     - 3.79 to 4.60
   * - fast devices, 125 C, AVDD 3.0 V, DVDD 1.08 V
     - 0
     - 2.67 to 3.90
     - 3.72 to 4.45

The last two rows are the crossings of the specification's ranges, run outside CI on the
design of run 14 (``signoff sim signoff/zebsel.toml alternate`` with ``--corner ss_cold
--at vdd=3.6`` and with ``--corner ff_cold --at temp=125 --at vdd=3.0 --at dvdd=1.08``,
run folders build/run_i/alternate_cross_slow and alternate_cross_fast).

The flow's constraints (flow/constraint.sdc) give c an arrival of 1.2 to 5.5 ns and f
1.8 to 6.5 ns after the falling edge, each a three-cycle path, and the row
decision_arrival_window checks at ss_hot and ff_cold that the measured arrivals lie
inside them. The logic bench draws its comparator delays from the same windows.

Failure
-------

At ss_hot, inputs 2 to 10 mV above tap 6 that followed a conversion at 0.47 V (code 5)
read code 7 where 5 or 6 is right, and inputs above tap 14 after 0.87 V read 15. On the
same bench, run on the design of sign-off run 11 (commit dc53743), 12 of the 30
conversions read 2 LSB high at ss_hot and none at tt. The converter benches of sign-off
run 11 did not show it, because they run the logic from its RTL, which took c and f at
the clock edge with no input path and no setup time, and the flow's constraints gave c
and f an input delay of 0.667 ns, far earlier than their real arrival.

Cause
-----

The register loaded the whole code at the end of the next A, 1.5 cycles (6.25 ns) after
the edge that launches the fine strobe. At ss_hot the chain from that edge takes 0.61 ns
in the logic, 2.60 ns more through the two delay cells, the buffer, the inverter and the
up-shifter to the fine StrongARMs, 1.42 to 1.64 ns for the decision and 1.04 ns through
the SR latch, the down-shifter and the input buffer (the same bench at ss_hot with the
fine strobe, the StrongARM output and the SR latch saved, run folder
build/run_i/probe_ss_hot). The down-shifter's rising edge is the slow one, because its
hv PMOS has only DVDD of gate drive, so a fine decision that turns from 0 to 1 arrived
5.67 to 5.89 ns after the edge, even with 10 mV at its input. B1 = f1 passes one multiplexer to its flip-flop and took the new f1. B0 = f1 ? f2
: f0 passes two and missed the setup time, so it took f0 as the old f1 had chosen, and
the code read 4q + 3. A sine near 40 MHz turns the fine decisions over in almost every
conversion, so it meets this often.

Fix
---

The SR latches hold f0 to f2 until the next fine decision, 3 cycles after the last, and
c0 to c2 until the next coarse decision, which starts half a cycle into the next B. So
the register now takes B3 and B2 at the end of the next A, where they have settled for
more than a cycle, and B1 and B0 at the end of the next B, 4.5 ns after the latest fine
decision at ss_hot. Two flip-flops of their own, take_coarse and take_fine, follow
phase_c by one and two cycles and time the two steps, so that the flip-flops behind the
phase outputs keep about the load they had before: phase_c drives the D input of
take_coarse in place of the gate that set armed. Both start clear at reset release, so the first
code after release comes from a whole conversion, as the flip-flop armed ensured before,
and a load is skipped right after a drdy, so that an upset sequencer state that holds C
for two cycles still gives a single drdy. No analog block changes: sign-off run 15
gives the figures of sign-off run 11 in every analog row but the tap error at ss_cold
(1.13 against 1.14 mV), and the power at tt went from 5.23 to 5.26 mW with the logic's
three more flip-flops. dout and drdy now change one clock cycle later, four cycles after
the input is held.

The views follow the change. The RTL view delays each of c0 to c2 and f0 to f2 by its
slowest Liberty path to a flip-flop and the setup time, so the RTL misses an input that
arrives too late for the netlist's slowest path, and the logic bench draws its
comparator delays from the constraints' windows. With those windows the logic of
sign-off run 11 fails the logic bench.

The bench ran at every corner in sign-off runs 13 and 14, which took the whole
``.ci/run`` to 44 and 51 minutes, so CI runs it at the two corners that bound the
arrivals. Run 15 took 55 minutes even so, on a machine that ran slower still
(doc/run_time.rst).

The first form of the fix, in sign-off run 13 (commit 7ad843d), enabled the two steps
with phase_a and with phase_b and not phase_a. It read right on the alternate bench, but
the enables loaded the flip-flop behind the sample phase, whose fall in the synthesised
netlist came 74 ps later than before at ss_hot (1858.9 against 1784.5 ps after the
rising clock edge, mean of the alternate bench's conversions). The RTL view, whose
output timing counts only the gate and the buffer behind each flip-flop, did not show
it. A 64-conversion sine at 38.75 MHz at ss_hot with the synthesised logic (the model's
sine deck with build/logic/zebsel_control.spice, run folder build/run_i/sine_gates_ss_hot)
held 80 to 103 ps later than the same sine with the RTL view in sign-off run 13, and 7
of its 64 codes differed from it by 1 LSB, because the input moves by up to 95 mV/ns. With
take_coarse and take_fine the sample phase falls 1765.7 ps after the clock edge, and the
same sine with the synthesised logic (run folder build/run_i/sine_gates2_ss_hot) holds
within -15 to +6 ps of the RTL view's, differs from it in one code and reads a largest
input shift of 0.33 LSB against the model.

With KLU, the operating point of the reset bench at tt failed with the synthesised
logic of this fix, so the reset deck selects the sparse solver, with which it converges
at every corner.

Other fixes that were weighed and not built: a fine strobe with one delay cell less,
which takes from the fine taps the settling time that the tap_settling row and the DNL
at ss_hot need (design note "First code of a quarter narrow on the extracted core"), and
a faster down-shifter, which would gain a few tenths of a nanosecond, about what was
missing, and leave no margin for a slower decision.
