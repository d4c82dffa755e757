zebsel coarse comparator input on its tap

.include $ROOT/spice/zebsel.spice
.include $ROOT/spice/zebsel_mux4.spice
.include $ROOT/spice/zebsel_control_rtl.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk={12.5n/3}
.param trelease=10n

* Put the input on tap 4, 8 or 12 in conversions 2, 4, 6, 8, 10 and 12, once
* after quarter 0 and once after quarter 3, so that the coarse latches both
* keep and change their state. The source follows the tap itself, so the input
* sits on the tap as loaded by the ladder's source resistance at every corner.
* Each weight steps 100 ps after its sample phase begins.
vbase base 0 pwl(0.000n 0.950 30.267n 0.950 30.367n 0 42.767n 0 42.867n 0.250
+ 55.267n 0.250 55.367n 0 67.767n 0 67.867n 0.250 80.267n 0.250 80.367n 0
+ 92.767n 0 92.867n 0.950 105.267n 0.950 105.367n 0 117.767n 0 117.867n 0.250
+ 130.267n 0.250 130.367n 0 142.767n 0 142.867n 0.950 155.267n 0.950 155.367n 0
+ 167.767n 0 167.867n 0.250)
vweight4 weight4 0 pwl(0 0 30.267n 0 30.367n 1 42.767n 1 42.867n 0 55.267n 0 55.367n 1 67.767n 1 67.867n 0)
vweight8 weight8 0 pwl(0 0 80.267n 0 80.367n 1 92.767n 1 92.867n 0 105.267n 0 105.367n 1 117.767n 1 117.867n 0)
vweight12 weight12 0 pwl(0 0 130.267n 0 130.367n 1 142.767n 1 142.867n 0 155.267n 0 155.367n 1 167.767n 1 167.867n 0)
bvin vin_s 0 v = v(base) + v(weight4)*v(xdut.t4) + v(weight8)*v(xdut.t8) + v(weight12)*v(xdut.t12)

.include $ROOT/benches/converter.inc

.control
set num_threads=1
save vin_s xdut.sample_a xdut.sel0 xdut.sel1 xdut.sel2 xdut.sel3 xdut.t4 xdut.t8 xdut.t12
+ dout3 dout2 dout1 dout0 drdy avdd dvdd
tran 50p 190n

* supplies and thresholds
let half_a = v(avdd)[0]/2
let half_d = v(dvdd)[0]/2

* count the selects above mid-rail at every point
let closed = (v(xdut.sel0) gt half_a) + (v(xdut.sel1) gt half_a) + (v(xdut.sel2) gt half_a) + (v(xdut.sel3) gt half_a)
meas tran most_closed max closed from=30n to=190n
let double_selects = most_closed gt 1

* read each conversion on a tap
* The code appears at the drdy that follows its hold by 4 Tc less the shifter delay,
* and the previous conversion's drdy comes Tc after the hold, so the search starts
* two cycles after the hold. The input lies on transition 4s, so codes 4s-1 and 4s
* are both right.
* A failed measure keeps its last value in this loop, so each edge starts at -1.
let code_error = 0
let conversion = 1
let failed = 0
while conversion < 12
  let step = 30.267e-9 + 12.5e-9*(conversion - 1)
  let hold = -1
  let ready = -1
  meas tran hold when v(xdut.sample_a)=$&half_a fall=1 td=$&step
  let search = hold + 8.333e-9
  meas tran ready when v(drdy)=$&half_d rise=1 td=$&search
  if hold < 0 or ready < search
    echo "error: no hold or no drdy after it for conversion $&conversion"
    let failed = 1
    break
  end
  let tread = ready + 1e-9
  meas tran held find v(vin_s) at=$&hold
  meas tran b3 find v(dout3) at=$&tread
  meas tran b2 find v(dout2) at=$&tread
  meas tran b1 find v(dout1) at=$&tread
  meas tran b0 find v(dout0) at=$&tread
  let code = 8*(b3 gt half_d) + 4*(b2 gt half_d) + 2*(b1 gt half_d) + (b0 gt half_d)
  let transition = 4*(floor(conversion/4) + 1)
  let low_error = abs(code - (transition - 1))
  let high_error = abs(code - transition)
  let error = low_error
  if high_error < low_error
    let error = high_error
  end
  if error > code_error
    let code_error = error
  end
  echo "decision: conversion $&conversion held $&held V, code $&code, transition $&transition"
  let conversion = conversion + 2
end

echo "selects_closed_max = $&most_closed"
echo "double_selects = $&double_selects"
if failed = 0
  echo "code_error_lsb = $&code_error"
end
.endc
.end
