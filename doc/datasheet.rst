zebsel datasheet
================

zebsel is a 4-bit, 80 MS/s flash ADC hard macro for IHP SG13G2. It is meant to sit
beside the timers of a motor-control microcontroller as a fast window converter, whose
code is on its outputs four clock cycles (16.7 ns at 240 MHz) after the input is held.

It is a multiple-selection flash. Three coarse comparators compare the held input with
taps 4, 8 and 12 of a 16-segment ladder and decide B3 and B2. Their decisions steer
transmission-gate multiplexers that hand each of three fine comparators its tap in the
selected quarter, and the fine comparators decide B1 and B0. Six comparators replace the
fifteen of a full flash, and no thermometer encoder is needed.

Block diagram
-------------

.. code-block:: text

              50R                   taps 4, 8, 12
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

Each comparator is a PMOS-input preamplifier with rppd loads, a StrongARM latch and an SR
latch. The fine inputs are preset to the input while the converter samples and are
connected to their taps as soon as the coarse decisions are made, so the change of vh
up to the fine strobe depends on vh alone and not on the previous quarter. The analog
blocks use sg13_hv devices on AVDD, and the control logic is synthesised onto
sg13g2_stdcell on DVDD.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - domain
     - description
   * - vin
     - input
     - analog
     - signal input, 0.2 to 1.0 V, one LSB is 50 mV
   * - vrefp, vrefn
     - input
     - analog
     - ladder top (1.0 V) and bottom (0.2 V)
   * - ibias
     - input
     - analog
     - bias current, 10 uA sourced into the pin from AVDD
   * - clk
     - input
     - DVDD
     - conversion clock, 240 MHz, 50% duty cycle
   * - rst_n
     - input
     - DVDD
     - asynchronous reset, active low, released through a two-flop synchroniser; hold it
       low after power-up until the bias line has settled (see Timing)
   * - dout[3:0]
     - output
     - DVDD
     - registered code, offset binary, 0 until the first whole conversion after reset
   * - drdy
     - output
     - DVDD
     - high for one clock cycle after each new code
   * - avdd, dvdd, vss
     - supply
     -
     - analog supply, logic supply and the common ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
   * - AVDD
     - 3.0
     - 3.3
     - 3.6
     - V
   * - DVDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - junction temperature
     - -40
     - 27
     - 125
     - C
   * - vrefp, vrefn
     -
     - 1.0, 0.2
     -
     - V
   * - source impedance of vin, vrefp, vrefn
     -
     - 50
     -
     - ohm
   * - ibias
     -
     - 10
     -
     - uA
   * - clk frequency
     -
     - 240
     - 300
     - MHz

The reference sources must drive the ladder, about 16 segments of 277 ohm, so vrefp
supplies 180 uA on average at tt. With the 50 ohm sources of the testbenches the taps lie
within 9 mV of their ideal levels, and the converter's gain error is part of the figures
below.

Timing
------

One conversion takes three clock cycles, A, B and C, so a 240 MHz clock gives 80 MS/s.
The phases are made by a one-hot divide-by-3 sequencer and reach the analog blocks
through up-shifters.

.. list-table::
   :header-rows: 1

   * - phase
     - from
     - to
     - what happens
   * - sample
     - start of A
     - start of B
     - the track-and-hold follows vin, the fine inputs are preset to vin, the coarse
       preamplifiers are equalized
   * - coarse strobe
     - middle of B
     - end of C
     - the coarse StrongARM latches decide, and their outputs close one multiplexer gate on
       each fine input
   * - fine strobe
     - middle of C, two delay cells later
     - end of C, two delay cells later
     - the fine StrongARM latches decide
   * - output register, coarse bits
     - start of the next B
     -
     - B3 and B2 are taken from the coarse decisions
   * - output register, fine bits
     - start of the next C
     -
     - B1 and B0 are taken from the fine decisions, dout takes the code and drdy rises

The input is held at the clock edge that ends A, once the sample phase has passed its
up-shifter. Its code appears on dout at the rising clock edge that starts C of the next
conversion, four clock cycles (16.7 ns at 240 MHz) after that edge, and stays for three
cycles. The register takes the fine bits a cycle after the coarse bits, because at the
slow corner the fine decisions reach the logic up to 5.9 ns after the falling edge in C
that starts the fine strobe (alternating-input bench, sign-off run 15), later than the
start of the next B. drdy is high for the
one cycle that follows the edge that loads dout. You can capture dout on the rising
clock edge at which drdy falls, when it has been stable for a whole cycle. drdy stays
low, and dout at 0, until the first whole conversion after rst_n is released.

After power-up the codes are valid only once the bias line vbp has settled. It settles
through the bias mirror after AVDD, DVDD and ibias have reached their levels, and drdy
marks codes while it is still moving. Hold rst_n low until the bias line has settled,
or discard the first codes after release. The first-code row below (first code after
rst_n release) holds with the bias settled: the reset bench starts from the converter's
operating point, with vbp at its final value, and no bench of the project measures how
long vbp takes to settle after the supplies rise.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - unit
   * - clk rising to drdy
     - 0.19 to 0.20
     - 0.31
     - 0.31 to 0.32
     - 0.13
     - ns
   * - clk rising to dout
     - 0.20
     - 0.30
     - 0.31
     - 0.13
     - ns

These delays are read at the macro's pins with 10 fF on each output, from the records of
the reset bench in sign-off run 15 (``python3 meas/output_timing.py``). The routed control
logic meets its setup and hold checks at 300 MHz with a 5% derate at the slow and the fast
Liberty corner (doc/flow.rst).

Performance
-----------

Every figure below comes from the whole ``signoff run signoff/zebsel.toml`` of ``.ci/run``
on a clean clone of commit 354d4c3 on 2026-12-26 (sign-off run 15), except the
300-sample offset, which ``signoff sim signoff/zebsel.toml offset --corner CORNER
--samples 300`` gave on commit be8a99c, whose comparators are those of run 15, and
the figures marked run 14, which sign-off run 14 gave at corners that run 15 leaves out
(commit 8b5e6aa, the same circuits and logic). The view column says whether a figure comes
from the transistor schematic, from the converter with its comparator core (ladder,
preamplifiers and StrongARM latches) extracted from its layout, from the model, or from
the logic's own tools. Rows marked unmet miss their limit and are listed with their
reasons in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 9 9 9 8

   * - figure (limit)
     - view
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - status
   * - codes seen on a 128-conversion ramp at 80 MS/s (16)
     - extracted core
     - 16
     - 16
     - 16
     - 16
     - met
   * - largest DNL (0.5 LSB)
     - extracted core
     - 0.33
     - 0.33
     - 0.19
     - 0.18
     - met
   * - largest INL (0.5 LSB)
     - extracted core
     - 0.23
     - 0.27
     - 0.23
     - 0.15
     - met
   * - comparator offset, sigma of the locked 30 samples (6 mV)
     - schematic
     - 3.30
     - 3.03
     - 2.41
     - 3.98
     - met
   * - comparator offset, sigma of 300 samples (6 mV), outside the sign-off runs
     - schematic
     - 3.06
     - 2.82
     - 2.37
     - 3.63
     - met
   * - selected fine tap against its final value at the fine strobe (12.5 mV)
     - extracted core
     - 1.53
     - 0.43
     - 1.13
     - 0.97
     - met
   * - track-and-hold error after a full-scale step (12.5 mV)
     - extracted core
     - 4.91
     - 6.80
     - 3.95
     - 6.21
     - met
   * - SNDR, 39.98 MHz sine, worst of six mismatch draws (23.5 dB)
     - model
     - 25.46
     - 25.08
     - 25.63
     - 25.44
     - met
   * - model against its own transistor ramp, largest transition difference (0.25 LSB)
     - model, extracted core
     - 0.13
     - 0.13
     - 0.13
     - 0.13
     - met
   * - model against a 64-conversion transistor sine at 38.75 MHz, largest input shift (0.5 LSB)
     - model, extracted core
     -
     - 0.32
     -
     -
     - met
   * - power, both supplies, reference and bias (4.5 mW)
     - extracted core
     - 5.26
     -
     -
     -
     - unmet
   * - slowest fine decision after the fine strobe (1.78 ns, project row)
     - extracted core
     -
     - 1.63
     -
     -
     - met
   * - slowest fine decision after the next sample phase rises (0 ns, project row)
     - extracted core
     -
     - 0.95
     -
     -
     - unmet
   * - codes outside the two beside the transition, inputs 2 to 10 mV above a fine tap
       after a conversion that decided the other way (0, project row)
     - extracted core, synthesised logic
     - 0 (run 14)
     - 0
     - 0 (run 14)
     - 0
     - met
   * - up-shifter delay (0.6 ns)
     - schematic
     - 0.85
     - 1.35
     - 1.05
     - 0.58
     - unmet
   * - codes seen, DNL and INL at 100 MS/s with a 300 MHz clock (stretch)
     - extracted core
     - 16, 0.33, 0.23
     -
     -
     -
     - met
   * - first code after rst_n release, error (0 LSB)
     - extracted core
     - 0
     - 0
     - 0
     - 0
     - met
   * - coarse input on its tap, code error (1 LSB)
     - extracted core
     - 0
     - 0
     - 0
     - 0
     - met

The comparator core is drawn in 780.8 x 83.4 um (0.065 mm2), clean in the kit's DRC and
in LVS. The control logic passes its Icarus bench and reset test with no failure and no
unknown output, and the routed block meets setup and hold at the slow (0.077 and 0.239 ns
of slack) and the fast Liberty corner (0.554 and 0.073 ns) with no route or DRC
violation.

The power of 5.26 mW at tt splits into 4.41 mW from AVDD, 0.23 mW from DVDD, 0.59 mW for
the reference and 0.03 mW for the bias current. It misses the 4.5 mW of the
specification. The StrongARM and SR latches and the up-shifters with their phase lines
charge their nodes to 3.3 V in every conversion and take 1.87 and 1.62 mW of it, and the
charge that each block's function needs adds up to about 4.2 mW from the supplies
(design note "Power above the limit").

The model's noise is an estimate. ngspice has no periodic noise analysis and its devices
are silent in transient, so the comparator noise comes from .noise of the preamplifier
(0.13 to 0.19 mV rms over the corners in sign-off run 15), and kT/C of the hold capacitor
adds about 0.06 mV rms. The mismatch draws and the offsets that the extracted comparators
show in place, -11.1 to +4.5 mV at ss_hot and -9.0 to -1.9 mV at tt, set the SNDR. doc/model.rst describes the model.

Main curves
-----------

.. figure:: datasheet_linearity.png

   DNL and INL against code on the 128-conversion ramp at 80 MS/s, extracted core, at
   every corner (sign-off run 11, ``python3 meas/plot_linearity.py``).

.. figure:: datasheet_spectrum.png

   The model's spectrum for the 39.98 MHz sine at its worst corner and draw (sign-off run
   11, ``python3 model/plot_spectrum.py``).

.. figure:: datasheet_taps.png

   The taps bench at tt, extracted core: vh and the three fine inputs, which are preset to
   the input while sampling and move to the taps that the coarse decisions select as soon
   as they are made (sign-off run 11, ``python3 meas/plot_taps.py``).

.. figure:: datasheet_power.png

   Power by block at tt from the kit's device terminal currents, extracted core (sign-off
   run 15, ``python3 meas/plot_power.py``). The shares add up to more than the supplies
   deliver, because the terminal currents leave out the charge of fast edges.

Changes from the published design
---------------------------------

zebsel takes its architecture from "A New Power and Area Efficient 4-bit Flash ADC Using
Multiple Selection Method" (Kaur and Kansal, Section III). That design was simulated on a
180 nm kit at 3.3 V with a 64 us sampling period (Section IV, Table III). The table lists
every change and its reason.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 36

   * - item
     - published design
     - zebsel
     - reason
   * - process
     - GPDK 180 nm
     - IHP SG13G2, sg13_hv devices for the analog blocks, sg13g2_stdcell for the logic
     - the microcontroller family's process
   * - supplies
     - one 3.3 V supply
     - AVDD 3.0 to 3.6 V, DVDD 1.08 to 1.32 V
     - the family's analog and core supplies, so that the logic runs on core devices
   * - input range
     - 0 to 2.4 V
     - 0.2 to 1.0 V, 50 mV LSB
     - the specification's range, which keeps the PMOS input pairs and the NMOS switches
       in their conducting range at AVDD 3.0 V
   * - conversion rate
     - 64 us sampling period
     - 80 MS/s, 12.5 ns
     - a window converter that must see an overcurrent edge within two conversions
   * - sample and hold
     - sample-and-hold circuit, not described
     - NMOS switch with a small PMOS and a half-size dummy on a 1.35 pF cap_cmim
     - settles a full-scale step to 12.5 mV in the sample phase with six comparators as load,
       and cancels part of the switch's channel charge
   * - comparator
     - differential amplifier with current-mirror load and a common-source stage, static
     - PMOS-input preamplifier with rppd loads and an equalizer, StrongARM latch, SR latch
     - a static two-stage comparator cannot decide 50 mV steps at 80 MS/s. The
       preamplifier keeps the offset within the specification's 6 mV sigma and the
       latch's kick off vh, and the SR latch holds each decision to the next strobe
   * - multiplexer
     - a tree of 2:1 transmission-gate multiplexers for each fine comparator, and a 2:1
       multiplexer that forms B2
     - one level of four transmission gates for each fine input with one-hot selects, the
       fine inputs preset to vin while sampling
     - switching the taps after hold moved vh by 24 to 47 mV in conversions that change
       quarter, and the tree kept the previous quarter's taps on its inner nodes (Design
       review, findings 2 and 12). B2 is formed in the logic
   * - selection timing
     - continuous
     - selects formed from the coarse StrongARM outputs themselves, fine strobe two delay
       cells after the coarse strobe
     - the gates close as soon as the coarse decisions are made, and never on two quarters
   * - ladder
     - Vref/16 taps, no device given
     - 16 rppd segments of about 277 ohm with a dummy at each end, no tap capacitors
     - the taps settle within the fine window after a quarter change
   * - B1 and B0 logic
     - gates of Table II
     - B1 = f1, B0 = f1 ? f2 : f0 in the synthesised logic
     - the fine comparators give a thermometer code, and the logic forms B3 and B2 in the
       same way (B3 = c1, B2 = c1 ? c2 : c0)
   * - control
     - none, the comparators run continuously
     - divide-by-3 sequencer from a 240 MHz clock, reset synchroniser, output register and
       drdy
     - clocked comparators need sample and strobe phases, and the microcontroller reads a
       registered code
   * - level shifting
     - none
     - cross-coupled up-shifters for the three phases and inverter down-shifters for the
       six decisions
     - the analog blocks run on AVDD and the logic on DVDD
   * - power
     - 6.40 mW at a 64 us sampling period
     - 5.26 mW at 80 MS/s, tt
     - C V^2 f of the latches and up-shifters at 3.3 V dominates (design note "Power above
       the limit")
   * - devices
     - 122 transistors
     - 1280 MOSFETs, 702 of them in standard cells (652 in the control logic), 18 rppd
       ladder segments with the two dummies and two rppd loads in each preamplifier, as the
       power bench of sign-off run 15 simulates the converter
     - clocked comparators, level shifters and the control logic

High-voltage devices above their rating
----------------------------------------

The kit's process specification rates sg13_hv devices for 3.3 V across gate, drain and
source, and zebsel's AVDD reaches 3.6 V. Between 3.3 and 3.6 V the hv devices that see the
whole supply run above their rated voltage. Every hv device with more than 3.3 V across
any two of its terminals has at least the lengths of the rule that zebsel keeps: 0.6 um
for NMOS and 0.5 um for PMOS. The stress bench at ff_cold (AVDD 3.6 V) finds no device
that breaks it (row hv_length_rule, sign-off runs 11 and 15). The largest transient voltages there
are 4.58 V across gate and source on the coarse preamplifiers' 1 um x 0.6 um equalizer
NMOS devices, as the StrongARM kicks their outputs, up to 4.2 V on the fine
preamplifiers' 1 um x 0.5 um equalizer PMOS devices, and 4.0 to 4.2 V on the up-shifters'
0.5 um x 1 um keepers, 5 um x 0.5 um pull-ups and drive inverters (``signoff sim signoff/zebsel.toml stress
--corner ff_cold`` lists every device).

Two groups of devices exceed 3.3 V at every AVDD of the range, 3.0 V included. As its
strobe ends, each coarse StrongARM resets and pulls the internal nodes of its 16 um x 1 um
input pair to ground, and through the pair's coupling this kicks the coarse preamplifier
outputs below ground while sample_a holds the preamplifiers' 1 um x 0.6 um equalizer
NMOS on. The kick comes on top of the supply, so the equalizer NMOS sees more than AVDD
from gate to source and the coarse StrongARM input pair more than AVDD from gate to bulk.
A lower AVDD therefore does not keep these devices within their rating. Both keep the
length rule.
