Model of errors and noise
=========================

model/zebsel_model.py is a sampled-data model of the converter. It turns an input
signal into codes conversion by conversion, with the errors of the track-and-hold,
the ladder, the comparators and the multiplexers that block decks measure at each
corner. It gives the SNDR for a coherent sine just below 40 MHz, which a transistor
run cannot reach in CI time, and it is checked against transistor runs at the same
corner.

Equations
---------

Conversion n holds at instant t\ :sub:`n`. The track phase lasts T\ :sub:`s`, and
the hold capacitor follows the input x(t) through one time constant tau:

.. math::

   v_n = a\,v_{n-1} + \sum_{i=0}^{63} w_i\,x(t_n - i\Delta),\qquad
   a = e^{-T_s/\tau},\qquad w_i = e^{-i\Delta/\tau} - e^{-(i+1)\Delta/\tau},\qquad \Delta = T_s/64

The held voltage adds the pedestal p(v), read up to the coarse strobe, and kT/C
noise:

.. math::

   v_h = v_n + p(v_n) + n_{kT/C},\qquad \sigma_{kT/C} = \sqrt{kT/C_h}

Coarse comparator i (i = 0, 1, 2) decides against tap 4(i+1):

.. math::

   c_i = \left[v_h - t_{4(i+1)} - o_{4(i+1)} - \delta_i + n_c > 0\right]

and the quarter is s = 2 c\ :sub:`1` + (c\ :sub:`1` ? c\ :sub:`2` : c\ :sub:`0`),
exactly as the logic forms B3 and B2. Up to the fine strobe vh moves by the kick
k\ :sub:`s`\ (v), which depends on the place of the input within its quarter. Fine input
j (j = 1, 2, 3) was preset to the input and keeps the residue rho of that preset
against its tap:

.. math::

   v_f = v_h + k_s(v_n),\qquad u_j = t_{4s+j} + \rho\,(x(t_n) - t_{4s+j}),\qquad
   f_j = \left[v_f - u_j - o_{4s+j} - \delta_{2+j} + n_f > 0\right]

The code is 4s + 2 f\ :sub:`2` + (f\ :sub:`2` ? f\ :sub:`3` : f\ :sub:`1`).

o\ :sub:`k` is the offset in place of the comparator that decides transition k, found
from its preamplifier output at its strobe. delta is one mismatch draw of the six
comparators. The draws are measured on the coarse comparator's cells at the coarse
timing. A fine comparator has the same StrongARM and the same input pair in a
preamplifier of lower current with rppd loads, so its draw takes the preamplifier's
share as drawn and refers the latch's share through the gains of the two preamplifiers
at their strobes, which the levels deck measures in the converter:

.. math::

   \delta_{fine} = \delta_{pre} + (\delta - \delta_{pre})\,G_c/G_f

Noise n\ :sub:`c` and n\ :sub:`f` is Gaussian with the rms of the preamplifier's noise
from .noise, which is an estimate, because ngspice has no periodic noise analysis and
its devices are silent in transient. The StrongARM's own noise is not included.

Inputs
------

The model bench (``signoff sim signoff/zebsel.toml model --corner CORNER``) runs
model/run_model.py, which writes the block decks into its run folder, runs them one at a
time with the corner's header and netlist from signoff, and stores the figures in
model_inputs.json there. The comparator core is simulated from its extraction. The sine
bench runs the same block decks with the transistor sine in place of the ramp, at ss_hot
alone.

.. list-table::
   :header-rows: 1

   * - input
     - unit
     - deck
   * - taps 1 to 15, settled
     - V
     - levels: the taps deck with the input 3 mV below and above each transition, a conversion each
   * - pedestal p(v) at the coarse strobe, kick k(v) up to the fine strobe
     - V
     - levels
   * - offset in place o\ :sub:`k` and gains G\ :sub:`c`, G\ :sub:`f` at the strobes
     - V, V/V
     - levels, from the preamplifier outputs of each transition's comparator on both sides
   * - residue rho of the fine inputs 1 to 2.25 LSB from their tap
     - 1
     - levels
   * - comparator offsets and their preamplifier share, six draws of six comparators
     - V
     - mismatch: 36 comparators from the leaf schematics with the kit's mismatch models at seed 7,
       bisected over +-40 mV in eight halvings at the coarse timing
   * - ladder error of each tap against the straight line of its ladder, six draws
     - V
     - mismatch: six leaf ladders in the same run
   * - comparator noise, rms
     - V
     - noise: .noise of the preamplifier at 0.6 V with its StrongARM load, output noise over the DC gain
   * - hold capacitance C\ :sub:`h`
     - F
     - hold: the cap_cmim of the track-and-hold in the netlist, by AC analysis
   * - track time constant tau and track time T\ :sub:`s`
     - s
     - the track bench, from the error left at the end of the sample phase after each full-scale step

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - what it is
   * - sndr_db
     - lowest SNDR over the six draws, 4096 conversions of a 0.39 V sine at 2047/4096 of 80 MS/s
       (39.98 MHz) around 0.6 V, with kT/C and comparator noise
   * - transition_error_lsb
     - largest difference between the transition levels of the nominal model and those of the
       model bench's own 128-conversion transistor ramp, both read from the same held inputs
   * - sine_shift_lsb (sine bench)
     - the nominal model against a 64-conversion transistor sine of 0.39 V at 31/64 of
       80 MS/s (38.75 MHz), on the same hold instants: for each conversion the smallest
       input shift at which the model gives the transistor's code, and the largest of them.
       sine_code_error_lsb and sine_codes_differing give the largest code difference and
       the number of conversions that differ

The ramp and the levels deck move the input slowly, so the quarter never jumps. The sine
jumps a quarter in almost every conversion, so a kick that depended on the previous
quarter (24 to 47 mV without the fine-input preset) would show as a shift of 0.5 LSB or
more.

You can rerun the model on a stored input file with

.. code-block:: sh

   python3 model/zebsel_model.py build/signoff/zebsel/spec/model/tt/model_inputs.json

which prints the inputs and the SNDR of every draw.
