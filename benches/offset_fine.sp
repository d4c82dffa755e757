zebsel fine comparator input offset

* leaf cells, which signoff supplies only inside zebsel_core
.include $ROOT/build/xschem/zebsel_preamp_fine.spice
.include $ROOT/build/xschem/zebsel_strongarm.spice
.include $ROOT/spice/zebsel_comparator.spice

.param vdiff=0

* supplies
vavdd avdd 0 {vdd}
vavss avss 0 0

* bias current
ibias avdd ibias 10u
rbias avdd ibias 10meg
xbias ibias vbp avdd avss zebsel_bias

* tap and held input
vinn inn_src 0 0.6
rinn inn_src inn 50
vinp inp_src 0 {0.6 + vdiff}
rinp inp_src inp 50

* phases at 80 MS/s
* eq is high until 4.17 ns and strobeb is low from 6.25 ns to 8.33 ns, as on the
* coarse comparator's offset bench.
veq eq_src 0 pwl(0 {vdd} 4.12n {vdd} 4.22n 0)
req eq_src eq 50
veqb eqb_src 0 pwl(0 0 4.12n 0 4.22n {vdd})
reqb eqb_src eqb 50
vstrobeb strobeb_src 0 pwl(0 {vdd} 6.2n {vdd} 6.3n 0 8.28n 0 8.38n {vdd})
rstrobeb strobeb_src strobeb 50

xdut inp inn strobeb eq eqb vbp qb set reset avdd avss zebsel_comparator_fine

.csparam threshold = {vdd / 2}

.control
set num_threads=1
save v(qb)

* bisect over +-40 mV in ten halvings, one strobe per trial
let low = -40m
let high = 40m
let failed = 0
let step = 0
while step < 10
  let middle = (low + high) / 2
  alterparam vdiff = $&middle
  reset
  tran 10p 10.5n

  * read qb 2 ns after the strobe falls, when the SR latch has settled
  let decision = -1000
  meas tran decision find v(qb) at=10.4n
  set qb_level = "$&decision"
  setplot const
  if $qb_level < -100
    echo "error: decision not measured at step $&step"
    let failed = 1
    break
  end
  if $qb_level < threshold
    let high = middle
  else
    let low = middle
  end
  echo "step $&step: vdiff = $&middle V, qb = $qb_level V"
  destroy all
  let step = step + 1
end

* report once
if failed = 0
  let offset_mv = 1000 * (low + high) / 2
  echo "offset_mv = $&offset_mv"
end
.endc

.end
