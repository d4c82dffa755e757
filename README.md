# zebsel

zebsel is a 4-bit, 80 MS/s flash ADC hard macro for IHP SG13G2. It sits beside the
timers of a motor-control microcontroller as a fast window converter that catches an
overcurrent edge long before a SAR conversion would finish. It uses the multiple-selection
method of "A New Power and Area Efficient 4-bit Flash ADC Using Multiple Selection Method"
(Kaur and Kansal, Section III): three coarse comparators decide the top two bits, and their
latched decisions steer transmission-gate multiplexers that hand three fine comparators the
taps of the selected quarter. Six comparators replace fifteen, and no thermometer encoder is
needed.

The analog blocks run on sg13_hv devices from AVDD (3.0 to 3.6 V). The control logic is
synthesised onto sg13g2_stdcell and runs from DVDD (1.08 to 1.32 V).

```
           50R                    taps 4, 8, 12
  vin ----/\/\--+--> track & hold --vh--> 3 coarse comparators --c0..c2--+
                |                  |                                     |
                |                  +----> 3 fine comparators <-- 3 mux4 <+-- taps 1..15
                |                               |            ^          (16 x rppd ladder,
                +----------- preset (sample) ---|------------+           vrefp to vrefn)
                                                | f0..f2
       up-shifters: sample, coarse strobe,      v
       fine strobe, connect (DVDD to AVDD)   down-shifters (AVDD to DVDD)
                ^                               |
                |                               v
  clk, rst_n -> control logic (divide-by-3 sequencer, B3..B0, output register) -> dout[3:0], drdy
```

## Results

Every figure below comes from one whole run of `signoff run signoff/zebsel.toml` on
2026-12-25 (sign-off run 2), on the schematic with estimated wire loads. No layout is
drawn yet, so no figure is extracted. That run ended SIGNOFF FAIL because
signoff/pending was not yet written. The run of `.ci/run` on a clean clone that
followed (sign-off run 3) gave the same figures and ended SIGNOFF OPEN, with every
failing row listed in signoff/pending.

| row (limit) | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|
| conversion_tt, codes seen (16) | 16 | | | | met |
| no_missing_codes, codes seen (16) | 16 | 16 | 16 | 16 | met on the schematic, extracted core to come |
| dnl, largest abs. DNL (0.5 LSB) | 0.61 | 0.74 | 0.48 | 0.61 | open |
| inl, largest abs. INL (0.5 LSB) | 0.37 | 0.47 | 0.28 | 0.41 | met on the schematic, extracted core to come |
| offset_sigma, 30 samples (6 mV) | | | | 5.63 (worst) | met, 3.04 to 5.63 mV over the corners |
| tap_settling (12.5 mV) | 20.5 | 196 | 191 | 23.9 | open |
| track_settling (12.5 mV) | 8.5 | 6.6 | 7.1 | 10.7 | met |
| power (4.5 mW) | 5.87 | | | | open |
| comparator_polarity, wrong levels (0) | 1 | 1 | 0 | 1 | open |
| upshift_delay (0.6 ns) | 0.63 | 1.03 | 0.91 | 0.42 | open |
| upshift_delay_crossing, ss_cold at AVDD 3.6 V (0.6 ns) | | | 1.04 | | open |
| fast_codes, 100 MS/s, stretch (16) | 16 | | | | met on the schematic |
| fast_dnl and fast_inl, stretch (0.5 LSB) | 0.74 and 0.50 | | | | DNL missed |

The model rows (sndr, model_agreement), the logic rows (logic_bench, logic_reset) and
the flow rows are not built yet and are listed as open. The taps bench at tt reads
every one of its 17 codes right, and the first drdy after reset carries a converted
code (power bench at tt, first drdy at 38.7 ns).

![taps transient at tt](doc/taps_transient.png)

The plot shows the taps bench at tt from sign-off run 2: each fine tap input is preset
to the input while sampling and moves to the tap that the coarse code selects once
connect rises.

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

One conversion takes three clock cycles (sample, coarse decision, fine decision), so the
converter runs at 80 MS/s from a 240 MHz clock. Latency is one conversion.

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
converges at reltol 1e-3. The ramp, ramp100 and taps benches run the control logic from its
RTL through d_cosim and Icarus, which brings one ramp at tt down from about 20 to about
9 minutes of one thread (doc/run_time.rst). A whole sign-off run took 26 to 29 minutes on
8 cores with the synthesised logic in every bench, and has not been repeated since.

| folder | contents |
|---|---|
| cells | leaf cells as xschem schematics |
| spice | comparator, multiplexer and converter as hand-written SPICE, and the generated RTL view of the control logic |
| rtl, logic | control logic in SystemVerilog, its synthesis script, the RTL view generator and the view comparison |
| benches | ngspice testbenches |
| meas | DNL, INL, SNDR and taps measurement code |
| tests | pytest tests of the measurement code |
| signoff | sign-off configuration, the specification's limits and the pending list |
| doc | design review, design notes and plots |
