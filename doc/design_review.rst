Design review
=============

The design of zebsel was reviewed three times: before any circuit was drawn
(findings 1 to 11), on the first cut (12 to 20), and for the power pass (21 to 26).
Finding 27 came from a converter bench with the synthesised logic.
Each finding below was shown by a worked case, and the design carries its fix. The last
column says which test or run covers the finding now. Sign-off run 11 is the whole
``signoff run signoff/zebsel.toml`` of ``.ci/run`` on a clean clone at commit be8a99c,
and sign-off run 15 the same at commit 354d4c3, whose figures the results table of the
README lists.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At ss_hot a quarter jump moves a fine tap input by 0.6 V through about
       5.5 kohm into about 200 fF, and the preamp output pole leaves a quarter
       of the step at the latch, so codes after a quarter change read 4s+1.
     - high
     - Fine tap inputs preset to vin while sampling and connected at the start
       of cycle C, 500 ohm ladder segments, preamp outputs equalized until
       their window opens. The first 150 ohm gates kicked the ladder by up to
       0.5 V when a select switched, so the gates are 4 um (about 1.35 kohm at
       ss_hot) and each tap carries 0.5 pF.
     - taps bench (tap_error_mv, decision_error_mv) at every corner on the
       extracted core: 1.53, 0.43, 1.14 and 0.97 mV at tt, ss_hot, ss_cold and
       ff_cold in sign-off run 11, so tap_settling is met.
   * - 2
     - Without the preset, switching the fine taps after hold kicks vh by 24 to
       47 mV, only in conversions whose quarter changed.
     - high
     - The preset and connect scheme of finding 1, so the kick depends on vh
       alone.
     - taps bench prints vh_change_mv for every pair of previous and current
       quarter and their spread. The sine bench compares a 64-conversion
       transistor sine at 38.75 MHz, which changes quarter in almost every
       conversion, with the model at ss_hot: every code is matched within an
       input shift of 0.32 LSB in sign-off run 11 (row model_sine_codes, 0.5 LSB).
   * - 3
     - rsil spans 2.2:1 over the corners while the tail current is fixed, so
       no common-mode window of 0.3 to 0.5 V holds, and a gain of 6 costs an
       output pole of up to 2.1 ns.
     - high
     - Common mode stated as a 2.2:1 spread, a PMOS-input StrongARM for all of
       it, gain of at least 4 with equalized outputs.
     - preamp bench (gain, common mode, input capacitance, time constant) at
       every corner. Since the power pass every preamplifier runs 40 uA into
       rppd loads, whose flat temperature coefficient keeps the common mode at
       0.54 to 0.65 V and the gain at the strobe at 4.6 to 6.0 over the corners.
       The time constant at ss_hot is 1.76 ns, an aim of 0.7 ns that was not
       reached (design note "Preamplifier gain and bandwidth"). ramp at every
       corner.
   * - 4
     - A 2 pF hold capacitor with six comparator inputs misses the track row.
     - high
     - Hold capacitor of about 1 pF, on-resistance budget of 330 ohm,
       half-size dummies.
     - track bench, six real comparators, at every corner.
   * - 5
     - An inverting down-shifter hands the logic ~c and ~f, and only codes 0,
       3, 12 and 15 appear.
     - high
     - c and f true-high everywhere, down-shifters fed from qb.
     - conversion_tt (all 16 codes) and the polarity bench, which checks each
       comparator at the logic input 25 mV below and above its tap.
   * - 6
     - rst_n released inside the recovery window can leave the one-hot
       sequencer with two tokens or none.
     - high
     - Two-flop reset synchroniser and a self-correcting next state.
     - reset bench releases rst_n 30 ps before a clock edge at every corner
       (rows reset_one_hot and reset_first_code). The Icarus reset test forces
       each of the eight states and requires one-hot within three cycles, and
       releases rst_n at ten offsets to the clock (row logic_reset).
   * - 7
     - The first drdy after reset carries a code that no strobe set.
     - medium
     - dout held at 0 and drdy masked until the first whole conversion.
     - reset bench, row reset_first_code, at every corner, and the Icarus
       bench, which checks the first code after each of its ten releases.
   * - 8
     - At 3.6 V full-rail gates exceed the 3.3 V rating of hv devices.
     - medium
     - Minimum hv lengths (0.6 um NMOS, 0.5 um PMOS) on every device with a
       full-rail VGS or VDS, and a datasheet statement.
     - stress bench at ff_cold lists every hv device's worst VGS, VDS and VGD
       with its W and L, and the row hv_length_rule counts the devices above
       3.3 V with a length below the rule: 0 in sign-off run 11. The largest
       transient gate-source voltage there is 4.58 V, on the coarse
       preamplifiers' equalizer NMOS as the StrongARM kicks their outputs, the
       fine preamplifiers' equalizer PMOS see up to 4.2 V and the up-shifter
       keepers 4.1 to 4.2 V. Both have the full lengths, and
       the datasheet states the overstress with these peaks.
   * - 9
     - Ramps at four corners, the model's ramps and the mismatch runs overrun
       the 30-minute CI aim.
     - medium
     - A run-time budget per bench, faults aimed at short benches, minutes set
       on long benches.
     - CI prints the wall time of each signoff run, and the run-time note
       records each bench's time in a whole run.
   * - 10
     - The drawn core of three separate leaf cells carries no tap, vh or
       preamplifier-to-latch routing, and the estimated loads are dropped once
       drawn, so the extracted rows would pass on a circuit lighter than the
       schematic.
     - high
     - One core cell holding the ladder, six preamplifiers, six latches and
       their routing is drawn, checked and extracted. A net loses its
       estimated load only when its own wire is in the extraction.
     - Covered. zebsel_core holds the ladder, the six preamplifiers and the
       six StrongARM latches with their tap, vh and preamplifier-to-latch
       wiring, is clean in DRC and LVS, and every converter bench of sign-off
       run 11 simulates its extraction; the offset and shifter benches build
       their blocks from leaf schematics. Nets that leave the core keep an
       estimate for their part outside it.
   * - 11
     - The corners move AVDD and DVDD together, so the up-shifter is never run
       with slow devices at -40 C, AVDD 3.6 V and DVDD 1.08 V, where its NMOS
       pull-downs have the least drive against the strongest PMOS pair.
     - high
     - The up-shifter is sized at that crossing, and the case is kept as a
       row of the project's own configuration.
     - shifter bench at ss_cold with vdd 3.6 V, the project's row
       upshift_delay_crossing. A faster shifter with input-fed assist devices
       passed that bench but stuck the sample phase in the converter at ss_cold,
       so it was replaced. The re-sized shifter flips at the crossing in
       0.97 ns against 0.6 ns, so the row is not met and stands on the
       pending list. The ramp and every block's bench
       (track, shifter, offset, decision, taps, reset) were run at both
       crossings on commit be8a99c, as listed in the README. Only the
       up-shifter misses a limit there, and the fast crossing is kept as the
       row upshift_delay_fast_crossing. At the fast crossing the slowest fine
       decision follows the next sample phase by 0.25 ns, which the row
       fine_decision_before_sample judges at ss_hot.
   * - 12
     - The three-level multiplexer tree kept the previous quarter's taps on its
       inner nodes and poured them into the fine input at connect, so the vh
       change differed by 11 mV between previous quarters at ss_hot.
     - high
     - One-level multiplexer, four gates a fine input with one-hot selects,
       and no inner node.
     - taps bench prints vh_change_mv for every pair of previous and current
       quarter and vh_change_spread_mv, at every corner.
   * - 13
     - 0.5 pF tap capacitors made the ladder recover by diffusion, 20.5 mV of
       tap error at tt and 0.74 LSB of DNL at ss_hot.
     - high
     - No tap capacitors, 16 segments of one square of rppd (about 277 ohm).
     - taps bench tap_error_mv and ramp dnl_lsb at every corner.
   * - 14
     - The ramp did not finish inside its time limit in a whole run with
       every core busy.
     - high
     - The converter benches ramp, ramp100, taps, polarity and decision and the
       model's transistor records run the control logic from its RTL through
       d_cosim, with the kit's Liberty delays and edges and real output buffers,
       and every deck uses the KLU solver. Each bench's minutes is at least
       twice its time in a whole run.
     - The run-time note lists each bench's time and the comparison of both
       logic views on the taps bench. CI prints each configuration's wall time.
   * - 15
     - Two up-shifters drove strobe lines that nothing used.
     - medium
     - The strobe up-shifter builds only the inverted output, and the connect
       up-shifter is gone with the self-timed connect.
     - power bench prints each block's share at tt.
   * - 16
     - Three fine inputs close onto three adjacent taps at once, so the common
       mode of those taps sees about 2.5 times a tap's Thevenin resistance.
     - high
     - Segments of about 277 ohm, connect raised by the coarse decisions
       themselves, half-size channel-charge dummies on every multiplexer gate,
       the fine strobe delayed by two delay cells, and taps bench inputs 20 mV
       inside the top and the bottom of each quarter.
     - taps bench at every corner with those inputs, and at the two corner
       crossings.
   * - 17
     - The taps bench judged the fine inputs against the taps of the ideal
       quarter when the coarse decision had picked its neighbour.
     - high
     - Each fine input is judged against the tap that the latched c0..c2
       select, and the decisions that differ from the ideal quarter are
       counted as coarse_flips.
     - taps bench, tap_error_mv and coarse_flips at every corner, and the
       taps post-script's tests of a flipped quarter.
   * - 18
     - A slow coarse StrongARM could set and reset its SR latch at once and
       close two gates on one fine input, or let the multiplexer and the logic
       act on different decisions.
     - high
     - The StrongARM's set and reset come from NAND gates of each latch node
       with the other node inverted, so they are never high together. Each
       select is the AND of the two StrongARM outputs that name its quarter,
       and the SR latch that feeds the logic is set by the same two outputs.
     - decision bench at every corner with a coarse input on tap 4, 8 or 12:
       rows slow_decision_gates and slow_decision_code. The planted fault that
       swaps the middle comparator's outputs at the select fails the second
       row.
   * - 19
     - The power budget named no change that reaches it.
     - high
     - Budget rebuilt from C V^2 f, connect up-shifter and unused strobe
       outputs removed, SR latch output inverters removed, self-timed
       up-shifter pull-ups.
     - power bench with each block's share at tt. The row is not met (5.23 mW
       in sign-off run 11) and stands on the pending list, see the design note
       "Power above the limit" and findings 21 to 26.
   * - 20
     - The run-time budget was out of date.
     - medium
     - Run-time table renewed from measured figures, and the ramp made cheaper
       as in finding 14.
     - The run-time note records each bench's time.
   * - 21
     - Halving the StrongARM pair to 12 um x 1 um raised the offset at ff_cold
       to 5.25 mV with 300 samples and 5.98 mV on the locked 30, because the
       preamplifier of that time mostly settled by the strobe and the pair was
       only a quarter of its load.
     - high
     - The pair shrinks only behind a preamplifier of higher gain at the
       strobe: every preamplifier runs 40 uA into 1 um x 108 um rppd loads, and
       the pair is 16 um x 1 um. Variants are ranked with 300 samples at
       ff_cold: 3.63 mV for the kept design against 3.71 mV with the 24 um pair
       and 4.82 mV for the design before the power pass.
     - offset bench with 300 samples at every corner (3.06, 2.82, 2.37 and
       3.63 mV at tt, ss_hot, ss_cold and ff_cold, design note "StrongARM
       offset") and the locked 30-sample row at every corner (3.30, 3.03, 2.41
       and 3.98 mV in sign-off run 11).
   * - 22
     - The latch budget was built from the strobe-high half of a conversion
       and missed the output stage's reset charge.
     - high
     - The budget is rebuilt from whole-conversion charge, measured by node
       group for a coarse and a fine comparator and for the select, and
       reconciled with the power bench.
     - charge bench in the configuration (meas/charge_table.py), which no
       row judges, so that ``signoff run`` leaves it out and it runs with
       ``signoff sim signoff/zebsel.toml charge --corner tt``; the charge table
       of the design note "Power above the limit" gives 0.92 pC (coarse) and
       0.78 pC (fine) per conversion from a StrongARM's own supply at tt on the
       schematic at commit b50f5fd.
   * - 23
     - 400 ohm ladder segments would raise the tap error at ss_hot to about
       4.7 to 6.6 mV, where the ramp's DNL had failed.
     - high
     - The ladder stays at sixteen rppd segments of about 277 ohm.
     - ramp and taps at ss_hot on the extracted core: DNL 0.33 LSB and
       tap error 0.43 mV in sign-off run 11. A ladder of about 400 ohm
       segments, tried on a copy of commit 2e72bd3, read a tap error of
       0.98 mV but a DNL of 0.47 LSB at ss_hot, as this finding foresaw, and
       was not kept (design note "Power above the limit").
   * - 24
     - The timing table's coarse decision time was met by nothing: one
       comparator took 1.74 to 1.95 ns from strobe to set or reset at ss_hot
       with drawn wiring loads.
     - medium
     - The timing table gives measured times. The StrongARM's output gates,
       SR latch and select drivers were sized for their real loads, so connect
       at ss_hot comes no later than before the power pass.
     - charge bench at ss_hot with a 1 mV input (strobe to connect 2.25 ns
       against 2.43 ns before, design note "Power above the limit"), taps
       bench at ss_hot on the extracted core (connect 2.47 to 3.30 ns after the
       coarse strobe in sign-off run 11, against 2.67 to 3.60 ns for the
       design of sign-off run 10 on the same bench at commit 5f65b9a), and
       the decision bench at every corner (rows slow_decision_gates and
       slow_decision_code).
   * - 25
     - At vin = 0.2 V the preamplifier's input pair ran 37 mV into triode at
       ss_hot with the cascode gates on avss, and vh moved 27.7 mV in quarter 0.
     - medium
     - The aim of a cascode source at 1.05 to 1.2 V at ss_hot was not reached.
       Own-well cascodes with a gate bias saturated the pair but moved vh more,
       so they were not kept. The 40 uA preamplifier brings the pair to 20 mV
       into triode at ss_hot, and the measured move of vh is the design's
       budget, which the model carries.
     - preamp bench prints the operating point at vin = 0.2 V and
       preamp_pair_margin_v at every corner (design note "Preamplifier
       headroom at vin = 0.2 V"); taps bench prints vh_change_mv for every
       pair of previous and current quarter (12.7 mV in quarter 0 at
       ss_hot in sign-off run 11).
   * - 26
     - A StrongARM tail limited to 400 uA fixes the offset but decides 0.3 to
       0.8 ns later at ss_hot, and its charge is set by capacitance, not by the
       tail current.
     - high
     - Every StrongARM keeps its full switched tail. A fine StrongARM with a
       tail limited to 400 or 800 uA from a bias line of its own decided 2.04
       to 2.42 ns after the strobe at ss_hot, past its margin, and was not
       kept. The power row stands at its best figure with the charge floor of
       each block as the analysis.
     - taps bench rows fine_decision (1.63 ns at ss_hot against
       1.78 ns, met) and fine_decision_before_sample (0.95 ns against 0,
       not met, on the pending list) in sign-off run 11; offset bench with 300
       samples at every corner; the charge floors of the design note "Power
       above the limit".
   * - 27
     - At ss_hot a fine decision reached the logic 5.89 ns after its
       launching edge, past the register edge at 6.25 ns, so codes read 2 LSB high.
     - high
     - Fine bits taken one cycle later.
     - alternate bench, rows alternate_codes and decision_arrival_window
