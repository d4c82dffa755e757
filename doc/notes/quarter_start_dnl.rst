First code of each quarter too narrow at ss_hot
===============================================

With connect raised by the coarse decisions, the ramp at ss_hot read codes 4, 8 and 12
three to five conversions wide against about 7.5 for the others, and a DNL of 0.60 LSB
against the 0.5 LSB limit (ramp bench at ss_hot, `signoff sim`). At tt, ss_cold and
ff_cold the ramp read 0.33 LSB. A narrow first code means that the fine comparators
decide on a higher input than the coarse ones. Two terms did that.

- The held input rose between the coarse and the fine strobe. At the coarse strobe each
  StrongARM's tail charges its input pair's sources, which lifts both preamplifier
  outputs by about 0.3 V, and the preamplifier pair's gate-drain overlap carried that
  step onto vh: 5 to 7.7 mV at ss_hot. The preamplifier release and the fine inputs'
  steps added a few millivolts more.
- At the bottom of a quarter each fine input rises from vin to its tap by up to 3 LSB,
  and at ss_hot it was still 4 to 9 mV short of it at the fine strobe, so the fine
  comparators saw vh further above their taps than it was.

Two changes address them:

- The preamplifier pair drives its loads through PMOS cascodes whose gates sit on avss.
  The pair's drains then stay still, and the coarse strobe moves vh by 0.1 to 1 mV inside
  quarters 1 to 3 instead of 5 to 7.7 mV (taps bench at ss_hot). In quarter 0 the
  cascode leaves the pair little headroom and vh still moves by 3 to 6 mV.
- The fine strobe passes one sg13g2_dlygate4sd3_1 and an sg13g2_buf_4 before its
  up-shifter, about 0.7 ns at the slow corner and 0.3 ns at the fast one. The fine
  inputs gain that time to settle, and the selected tap at the fine strobe reads 2.1 mV
  at ss_hot (taps bench). The fine decision is still latched about 3 ns before the
  output register, and the fine equalizers close 1.7 ns after the fine strobe.

With both changes the ramp at ss_hot reads codes 4, 8 and 12 four to five conversions wide,
a DNL of 0.47 LSB and an INL of 0.43 LSB (sign-off run 4), within the 0.5 LSB limits.
The coarse comparators still decide about 10 mV above their taps at ss_hot, where the
track-and-hold leaves vh about 4 mV below vin after a step, so the first code of each
quarter stays narrow and the 0.3 LSB aim is not reached there.
