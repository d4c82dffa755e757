# zebsel

zebsel is a 4-bit, 80 MS/s flash ADC hard macro for IHP SG13G2. It sits beside the
timers of a motor-control microcontroller as a fast window converter that catches an
overcurrent edge long before a SAR conversion would finish. It uses the multiple-selection
method of "A New Power and Area Efficient 4-bit Flash ADC Using Multiple Selection Method"
(Kaur and Kansal, Section III): three coarse comparators decide the top two bits, and their
decisions steer transmission-gate multiplexers that hand three fine comparators the taps of
the selected quarter. Six comparators replace fifteen, and no thermometer encoder is needed.

The analog blocks run on sg13_hv devices from AVDD (3.0 to 3.6 V). The control logic is
synthesised onto sg13g2_stdcell and runs from DVDD (1.08 to 1.32 V).

```
           50R                    taps 4, 8, 12
  vin ----/\/\--+--> track & hold --vh--> 3 coarse comparators --set, reset--+--> select
                |                  |                                         |  (one-hot,
                |                  +----> 3 fine comparators <-- 3 mux4 <-----+   connect)
                |                               |            ^    ^
                +------------ preset (sample) --|------------+    taps 1..15 (16 x rppd
                                                | f0..f2               ladder, vrefp to vrefn)
       up-shifters: sample, coarse strobe,      v
       fine strobe (DVDD to AVDD)            down-shifters (AVDD to DVDD)
                ^                               |
                |                               v
  clk, rst_n -> control logic (divide-by-3 sequencer, B3..B0, output register) -> dout[3:0], drdy
```

Each fine input has four gates, one to its tap in each quarter, and is preset to vin while
the converter samples. Each select is the AND of the two coarse StrongARM outputs that name
its quarter, so a gate closes as soon as the coarse decisions are made, at most one gate
closes on each fine input, and none closes on a stale quarter. The coarse strobe stays on to
the end of the fine cycle, so the StrongARM outputs hold the selection, and the SR latches
that feed the logic are set by the same outputs.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk), ngspice, xschem,
Magic, netgen, KLayout with its Python module, Yosys, Icarus Verilog, OpenROAD with
the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow), Python 3 with
numpy, matplotlib and pytest, and the `signoff` tool on the path. From a fresh clone,

    make

netlists the cells, synthesises the control logic, draws the comparator core and
runs the 128-conversion ramp at tt on the core's extraction. It prints the codes seen,
DNL and INL. On a fresh checkout of commit be8a99c it took 11 minutes 12 s, while other
simulations kept the 8 cores of the machine busy. Then

    make test

runs the schematic check, the pytest tests and the whole sign-off of every
configuration in signoff/. The whole `.ci/run`, which runs it, took 55 minutes on 8
cores in sign-off run 15, above the 50 minutes that a run may take (doc/run_time.rst).

You run one bench at one corner while you work with

    signoff sim signoff/zebsel.toml taps --corner ss_hot

where the bench names are those of signoff/zebsel.toml. `--schematic` simulates the
core's schematic instead of its extraction, `--samples 300` draws more mismatch
samples for the offset bench, and `--at vdd=3.6` moves a supply or the temperature.

## Results

The datasheet (doc/datasheet.rst) is written for the engineer who integrates the macro.
It gives the ports, the operating conditions, the timing from clk to dout and drdy, the
main curves and the changes from the published design.

Every figure below comes from the whole `signoff run signoff/zebsel.toml` of `.ci/run` on
a clean clone of commit 354d4c3 on 2026-12-26 (sign-off run 15), unless its row names
another run. The comparator core (ladder, preamplifiers and StrongARM latches) is
simulated from its extraction in every converter bench. The offset, shifter, preamp and
charge benches build their circuits from the leaf schematics, the offset bench because
the specification states the offset on the schematic. The rest of the converter is
schematic with estimated wire loads. The view column says which. signoff prints "on the
schematic" for every row of this configuration, because most of its cells are
schematic. The run ended SIGNOFF OPEN: every row that it missed is listed with its
reason in signoff/pending, and the table marks it unmet. The whole `.ci/run` took 55
minutes 23 s, 51 minutes 58 s of it for this configuration, above the 50 minutes that a
run may take, on a machine that ran about a sixth slower than in run 13 (doc/run_time.rst). Against
sign-off run 11 (commit be8a99c), run 15 adds the alternate bench and the output
register that takes the fine bits a cycle later. It gives run 11's figure in every row
that both runs have, except the tap error at ss_cold (1.13 against 1.14 mV), the power
(5.26 against 5.23 mW) and the flow's slack (0.077, 0.239, 0.554 and 0.073 ns against
0.081, 0.243, 0.556 and 0.074 ns).

| row (limit) | view | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| conversion_tt, codes seen (16) | extracted core | 16 | | | | met |
| no_missing_codes, codes seen (16) | extracted core | 16 | 16 | 16 | 16 | met |
| dnl, largest abs. DNL (0.5 LSB) | extracted core | 0.33 | 0.33 | 0.19 | 0.18 | met |
| inl, largest abs. INL (0.5 LSB) | extracted core | 0.23 | 0.27 | 0.23 | 0.15 | met |
| offset_sigma, 30 samples (6 mV) | schematic | 3.30 | 3.03 | 2.41 | 3.98 | met |
| offset, 300 samples, outside the rows (6 mV) | schematic | 3.06 | 2.82 | 2.37 | 3.63 | met |
| tap_settling (12.5 mV) | extracted core | 1.53 | 0.43 | 1.13 | 0.97 | met |
| track_settling (12.5 mV) | extracted core | 4.91 | 6.80 | 3.95 | 6.21 | met |
| sndr, worst of six draws (23.5 dB) | model | 25.46 | 25.08 | 25.63 | 25.44 | met |
| sndr_stretch (24.5 dB) | model | 25.46 | 25.08 | 25.63 | 25.44 | met |
| model_agreement, largest transition difference (0.25 LSB) | model and extracted core | 0.13 | 0.13 | 0.13 | 0.13 | met |
| model_sine_codes, largest input shift against a 64-conversion sine (0.5 LSB) | model and extracted core | | 0.32 | | | met |
| power (4.5 mW) | extracted core | 5.26 | | | | unmet |
| fine_decision, strobe to the slowest fine decision (1.78 ns) | extracted core | | 1.63 | | | met |
| fine_decision_before_sample, slowest fine decision after the next sample rise (0 ns) | extracted core | | 0.95 | | | unmet |
| alternate_codes, codes outside the two beside the transition (0) | extracted core, synthesised logic | 0 (run 14) | 0 | 0 (run 14) | 0 | met |
| decision_arrival_window, margin of the arrivals of c and f inside the logic's input delays (0 ns) | extracted core, synthesised logic | 1.09 (run 14) | 0.61 | 1.63 (run 14) | 0.32 | met |
| comparator_polarity, wrong levels (0) | extracted core | 0 | 0 | 0 | 0 | met |
| slow_decision_gates, two selects closed (0) | extracted core | 0 | 0 | 0 | 0 | met |
| slow_decision_code, code error (1 LSB) | extracted core | 0 | 0 | 0 | 0 | met |
| reset_one_hot, cycles out of order (0) | extracted core | 0 | 0 | 0 | 0 | met |
| reset_first_code, first code error (0 LSB) | extracted core | 0 | 0 | 0 | 0 | met |
| hv_length_rule, short devices above 3.3 V (0) | extracted core | | | | 0 | met |
| upshift_delay (0.6 ns) | schematic | 0.85 | 1.35 | 1.05 | 0.58 | unmet |
| upshift_delay_crossing, ss_cold at AVDD 3.6 V (0.6 ns) | schematic | | | 0.97 | | unmet |
| upshift_delay_fast_crossing, ff_cold at 125 C, AVDD 3.0 V, DVDD 1.08 V (0.6 ns) | schematic | | | | 1.02 | unmet |
| latch_node_wiring, worst StrongARM latch node (15 fF) | drawn core | 26.7 | | | | unmet |
| latch_output_wiring, worst StrongARM output (10 fF) | drawn core | 17.5 | | | | unmet |
| fast_codes, 100 MS/s, stretch (16) | extracted core | 16 | | | | met |
| fast_dnl and fast_inl, stretch (0.5 LSB) | extracted core | 0.33 and 0.23 | | | | met |
| logic_bench, failures (0) and logic_reset, unknown outputs (0) | RTL in Icarus | 0 and 0 | | | | met |
| flow_setup_slow and flow_hold_slow (0 ns) | routed logic | 0.077 and 0.239 | | | | met |
| flow_setup_fast and flow_hold_fast (0 ns) | routed logic | 0.554 and 0.073 | | | | met |
| flow_violations (0) | routed logic | 0 | | | | met |

The alternate bench runs at ss_hot and ff_cold, where the decisions reach the logic
latest and earliest. Sign-off run 14, a whole `.ci/run` of commit 8b5e6aa with the same
circuits and logic, ran it at every corner and gave the figures marked run 14; it took
51 minutes, above the 50 that a run may take, so run 15 leaves out tt and ss_cold.
Run 15 took 55 minutes even so, because the machine ran slower still.

The 300-sample row is not a row of the configuration: it was run with `signoff sim
signoff/zebsel.toml offset --corner CORNER --samples 300` on commit be8a99c (run folders
build/run_i/off300_CORNER), and the locked 30-sample row above is the gate. The wiring
rows are measured once on the drawn shapes and printed at tt. The upshift_delay row is
met at ff_cold alone, and it is unmet because it misses at the other three corners.

The logic and flow rows are printed at tt because they belong to no ngspice corner. The
flow times its own slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners.

The planted faults, each a patch that signoff applies to a copy, were all caught in the
same run:

| fault | what it breaks | caught by |
|---|---|---|
| tests/cases/select_swapped_decision.patch | the middle comparator's outputs swapped at the select decode | slow_decision_code (3 LSB at every corner) |
| tests/cases/track_switch_narrow.patch | the track-and-hold NMOS switch 1.6 um wide instead of 16 um, which moves the model's track time constant | track_settling (88 to 419 mV over the corners) |
| tests/cases/fine_mux_swapped.patch | the B0 multiplexer of the logic takes its fine inputs the wrong way round | logic_bench (23869 failures) |
| tests/cases/fine_bits_early.patch | the output register takes the fine bits with the coarse ones, before the slowest fine decisions arrive | logic_bench (1882 failures) |
| tests/cases/core_vh_via_missing.patch (core configuration) | the vh drops of the drawn core left off their track | LVS of the core |

The drawn core's own configuration, signoff/zebsel_core.toml, ran in the same `.ci/run`:

| row (limit) | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|
| core_decision, wrong decisions 6 mV either side of each tap (0) | 0 | 0 | 0 | met |
| latch_up_tie_distance, LU.b violations (0) | 0 | | | met |
| wide_metal_spacing, violations (0) | 0 | | | met |

DRC and LVS of the core are clean (280 devices, 138 nets and 48 ports match), and it
ended SIGNOFF PASS. signoff gives the core an area of 64,119 um2. The rule rows are measured once on the drawn shapes and printed at each corner.

The power bench at tt gives each block's share from the kit's device terminal currents:
StrongARM and SR latches 1.87 mW, up-shifters with their phase lines 1.62 mW,
preamplifiers 0.84 mW, ladder 0.59 mW, select and connect 0.43 mW, logic 0.22 mW, bias
0.07 mW, multiplexers 0.05 mW, down-shifters 0.02 mW and the rest 0.01 mW. The shares add
up to 5.72 mW against the 5.26 mW that the supplies deliver, because the terminal currents
leave out the charge of fast edges. The power pass brought the total from 6.57 mW in
sign-off run 10 to 5.23 mW in sign-off run 11 in six recorded steps, and the output
register's three more flip-flops add 0.026 mW; the design note "Power above the
limit" gives each step with its figure, the charge per conversion of the comparators and
the select by node group, and each block's charge floor, which add up to about 4.2 mW
from the supplies.

The taps bench counts conversions in which an input 3 mV above a coarse tap is decided
into the quarter below, because the track-and-hold leaves vh a few millivolts below vin
after a step there and the coarse comparators carry an offset in place. Each such
conversion reads one code low, which the converter's transfer allows.

Each bench of the converter and its blocks was also run at the two crossings of the
specification's ranges, outside CI, on commit be8a99c (the design of sign-off run 11)
with the extracted core where the bench uses it: `signoff sim signoff/zebsel.toml BENCH
--corner ss_cold --at vdd=3.6` for slow devices at -40 C, AVDD 3.6 V and DVDD 1.08 V,
and `--corner ff_cold --at temp=125 --at vdd=3.0 --at dvdd=1.08` for fast devices at
125 C, AVDD 3.0 V and DVDD 1.08 V (the offset deck, which has no DVDD, without the last
`--at`). The run folders were build/run_i/BENCH_cross_slow and BENCH_cross_fast.

| bench, figure (limit) | slow devices, -40 C, AVDD 3.6 V, DVDD 1.08 V | fast devices, 125 C, AVDD 3.0 V, DVDD 1.08 V |
|---|---|---|
| ramp, codes seen (16) | 16 | 16 |
| ramp, DNL and INL (0.5 LSB) | 0.18 and 0.15 | 0.33 and 0.23 |
| track, step_error_mv (12.5 mV) | 3.84 | 5.07 |
| track, pedestal change (5 mV, design's budget) | 0.11 | 2.43 |
| shifter, upshift_delay_ns (0.6 ns) | 0.97, not met | 1.02, not met |
| offset, sigma of the locked 30 samples (6 mV) | 2.91 | 4.32 |
| decision, double_selects (0) and code_error_lsb (1 LSB) | 0 and 0 | 0 and 0 |
| taps, tap_error_mv (12.5 mV) | 1.13 | 1.29 |
| taps, code_errors | 0 | 0 |
| taps, fine_decision_ns (1.78 ns) | 0.85 | 1.28 |
| taps, fine_decision_late_ns (0 ns) | 0 | 0.25, not met |
| taps, largest vh change (15 mV, design's budget) | 6.01 | 9.08 |
| reset, one_hot_errors (0) and first_code_error (0 LSB) | 0 and 0 | 0 and 0 |
| alternate, code_errors (0) and input_delay_margin_ns (0 ns) | 0 and 1.47 | 0 and 1.47 |

The alternate bench was added after run 11 and ran at both crossings on commit 8b5e6aa,
whose circuits and logic run 15 signs off, with run folders
build/run_i/alternate_cross_slow and alternate_cross_fast. The up-shifter misses at both crossings, and both are rows of their own
(upshift_delay_crossing and upshift_delay_fast_crossing on the pending list). The fine
decision follows the next sample phase by 0.25 ns at the fast crossing, as it does by
more at ss_hot, where the row fine_decision_before_sample is judged. The ramp at the
fast crossing gave the DNL and INL of the ramp at tt to the last digit, because its
transition levels are midpoints between the held inputs of neighbouring conversions of
the ramp, so two runs whose codes change at the same conversions read the same widths;
its offset differs (0.0174 against 0.0203 LSB at tt), because the inputs are held at
other instants.

![taps transient at tt](doc/datasheet_taps.png)

The plot shows the taps bench at tt in sign-off run 11, with the extracted core: each fine
input is preset to the input while sampling and moves to the tap that the coarse
decisions select as soon as they are made.

## Model of errors and noise

model/zebsel_model.py is a sampled-data model of the converter, written as its equations
(doc/model.rst). Its inputs come at each corner from block decks that the model bench
runs. The levels deck (the taps deck with the input placed on both sides of each
transition) and the track deck run with the extracted core, and give the taps, the
pedestal and the kick on vh, the residue of the fine inputs, each comparator's offset in
place and the track time constant. The mismatch deck (six draws of the six comparators
and of the ladder) and the preamplifier's .noise deck (an estimate) build the
comparator from its leaf schematics, on which the specification states the offset, and
kT/C comes from the hold capacitor of the track-and-hold's schematic. It gives the SNDR for
a 39.98 MHz sine over 4096 conversions, and it is compared with its own 128-conversion
transistor ramp at each corner and, in the sine bench, with a 64-conversion transistor
sine at 38.75 MHz at ss_hot, code by code.

## Control logic

rtl/zebsel_control.sv is checked by a self-checking Icarus bench, logic/zebsel_control_tb.sv
(`make logic-bench`). It runs 4011 conversions over ten reset releases at different
offsets to the clock against a reference model of its own, covers all 64 patterns of c
and f, forces each of the eight states of the sequencer, and drives c and f unknown until
their first strobe. Its comparators answer at random times inside the arrival windows
that the logic's constraints (flow/constraint.sdc) give c and f, which the alternating-input
bench measures on the converter. The routed block is produced by the kit's stock OpenROAD flow
(`make flow`, doc/flow.rst), filled to the kit's density rules and timed at 300 MHz.

## Drawn core

![drawn core](doc/core_layout.png)

The ladder, the six preamplifiers and the six StrongARM latches are drawn as one cell,
zebsel_core, by the Magic script layout/zebsel_core.tcl (`make layout`, which writes
build/layout/zebsel_core.gds). The core is 780.8 um wide and 83.4 um high
(0.065 mm2). Each comparator is a slice of its own, and all six slices are alike:

- The PMOS devices sit in one row in an n-well with its tie along the top: the
  preamplifier's tail, pair and cascodes, then the StrongARM as one group.
- Below them a channel of Metal2 tracks holds one track for each net. Every device
  terminal drops to its track on a Metal3 line of its own.
- The NMOS devices and a substrate tie follow, the StrongARM's NMOS devices centred under
  its PMOS devices, with its reset side on the left and its set side on the right, and
  the preamplifier's two rppd loads (1 um x 108 um each) lie side by side at the bottom.

Each input pair is a common centroid of four fingers a side (AABBBBAA) with a
dummy finger at each end: 12 um fingers in the preamplifier and 4 um fingers in the
StrongARM (16 um x 1 um a side). The device rows of the script carry the schematic's
names (preamp.MP0, strongarm.MP1/MP2 and so on). The latch's outputs leave the group near
it, set at its own end.

The ladder's sixteen 4 um x 4 um rppd segments lie in one row with a dummy at each end,
at the top edge between the first two fine slices, and its taps leave on Metal3 at that
edge, where the multiplexers sit. The fine slices are placed on either side of it, the
first one mirrored, so that two fine inputs run about 50 um outside the core and the
third about 150 um. vh runs on a 1.2 um Metal4 line between two avss lines over all six
slices. Each phase line runs only over the slices that use it, 2.8 um from its neighbour
instead of between shields, and one avss shield keeps the strobes off vbp.

Nets inside the core carry their extracted capacitance. Nets that leave the core keep
an estimated load for their part outside it: the fine taps 10 fF each, vh 30 fF, the
fine inputs 10, 10 and 30 fF, the phase lines 60 fF and the latch outputs 10 fF each.
Taps 4, 8 and 12 feed only the coarse comparators and carry no estimate.

The core has a sign-off configuration of its own, signoff/zebsel_core.toml. It runs
the kit's DRC, LVS with Magic and netgen, and the capacitance extraction, and it judges
three rows on the core alone:

| row | what it measures |
|---|---|
| core_decision | every extracted comparator with vh 6 mV above and below its tap, read at the end of a 2.08 ns strobe, at tt, ss_hot and ff_cold |
| latch_up_tie_distance | LU.b, N+ areas outside a well farther than 20 um from a substrate tie, by layout/check_rules.py |
| wide_metal_spacing | spacing beside wide Metal1 to Metal5 and TopMetal2 lines, by the same script |

Magic writes the rppd resistors without the EXTBlock marker, without which the kit's
extraction sees no device, so layout/add_extblock.py adds it to the GDS. The planted
layout fault (tests/cases/core_vh_via_missing.patch) leaves the vh drops off their
track, and LVS of the core fails on it as it must.

## Ports

| port | direction | domain | use |
|---|---|---|---|
| vin | input | analog | signal, 0.2 to 1.0 V, from a 50 ohm source |
| vrefp, vrefn | input | analog | ladder top (1.0 V) and bottom (0.2 V) |
| ibias | input | analog | 10 uA sunk by the macro |
| clk | input | DVDD | 240 MHz, 50% duty |
| rst_n | input | DVDD | asynchronous reset, active low; holds the converter tracking |
| dout[3:0] | output | DVDD | registered code, offset binary, held at 0 until the first whole conversion after reset |
| drdy | output | DVDD | high for one clock cycle after each new code |
| avdd, dvdd, vss | supply | | one ground for both domains |

One conversion takes three clock cycles, A, B and C, so the converter runs at 80 MS/s
from a 240 MHz clock. A code reaches dout four clock cycles after its input is held.

| phase | from | to | what happens |
|---|---|---|---|
| sample | start of A | start of B | the track-and-hold follows vin, the fine inputs are preset to vin, the coarse preamplifiers are equalized |
| coarse strobe | middle of B | end of C | the coarse StrongARMs decide, and their outputs close one gate on each fine input |
| fine strobe | middle of C, two delay cells later | end of C, two delay cells later | the fine StrongARMs decide |
| output register, coarse bits | start of the next B | | B3 and B2 are taken |
| output register, fine bits | start of the next C | | B1 and B0 are taken, dout and drdy take the conversion |

The fine strobe passes two sg13g2_dlygate4sd3_1 more than the other phases, about 0.8 ns at
typical and 1.4 ns at the slow corner, to give the fine inputs more time where the coarse
decisions are slowest (design note "First code of a quarter narrow on the extracted core").

## Using the repository

You build everything from source and run the ramp at the typical corner with

    make

which prints the codes seen, DNL and INL. You run the measurement tests and the whole
sign-off with

    make test

The sign-off is the installed `signoff` tool, which the project needs and does not contain.
`signoff run signoff/zebsel.toml` runs every bench at every corner of the specification and
judges each figure against its limit. Only a run that ends in SIGNOFF PASS is signed off. A
run that ends in SIGNOFF OPEN has failures, and each of them is listed with its reason in
signoff/pending, which CI prints.

The decks run with `rshunt` (1 Gohm on every node) so that the operating point
converges at reltol 1e-3, and with the KLU solver, which factors the extracted core's
matrix about 3.6 times faster than ngspice's default solver. The ramp, ramp100, taps,
polarity and decision benches and the model's transistor records run the control logic
from its RTL through d_cosim and Icarus, and the power, reset, stress and alternate benches
keep the synthesised standard cells. The run-time note (doc/run_time.rst) gives each bench's time.
`make check-schematics` compares every drawn cell's netlist with its reference in
cells/reference and checks its wiring, and `make test` runs it. `make logic-bench` runs
the Icarus bench of the control logic, and `make flow` runs the OpenROAD flow of the
control logic (doc/flow.rst).

| folder | contents |
|---|---|
| cells | leaf cells and the comparator core as xschem schematics, their reference netlists and the schematic check |
| layout | Magic script of the drawn core, its GDS marker repair, the layout plot and the latch-up and wide-metal rule script |
| spice | comparator, multiplexer and converter as hand-written SPICE, and the generated RTL view of the control logic |
| rtl, logic | control logic in SystemVerilog, its synthesis script, the RTL view generator, the view comparison and the Icarus bench |
| flow | OpenROAD flow configuration, constraints, fill and the slack and DRC scripts of the control logic |
| model | model of errors and noise, its bench script, its block decks and the spectrum plot |
| benches | ngspice testbenches |
| meas | DNL, INL, SNDR, taps, power share, device voltage, reset and output timing measurement code, and the datasheet plots |
| tests | pytest tests of the measurement code, the model and the rule script, and the planted faults in tests/cases |
| signoff | sign-off configuration, the specification's limits and the pending list |
| doc | datasheet, design review, design notes, model and flow notes, and plots |
