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

RESULTS_TABLE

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

| folder | contents |
|---|---|
| cells | leaf cells as xschem schematics |
| spice | comparator, multiplexer and converter as hand-written SPICE |
| rtl, logic | control logic in SystemVerilog and its synthesis script |
| benches | ngspice testbenches |
| meas | DNL, INL, SNDR and taps measurement code |
| tests | pytest tests of the measurement code |
| signoff | sign-off configuration, the specification's limits and the pending list |
| doc | design review, design notes and plots |
