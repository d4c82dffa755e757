zebsel core decision at each tap
.include $ROOT/build/xschem/zebsel_bias.spice
.include $ROOT/build/xschem/zebsel_srlatch.spice

.param vtest=0.6
.csparam half = {vdd / 2}

* supplies and reference through 50 ohm
vavdd avdd 0 {vdd}
vrefp vrefp_s 0 1.0
rrefp vrefp_s vrefp 50
vrefn vrefn_s 0 0.2
rrefn vrefn_s vrefn 50

* bias current
ibias avdd ibias 10u
rbias avdd ibias 10meg
xbias ibias vbp avdd 0 zebsel_bias

* held input
vvh vh_s 0 {vtest}
rvh vh_s vh 50

* phases at 80 MS/s through 50 ohm with 100 ps edges
* The equalizers open at 4.17 ns and both strobes fall from 6.25 ns to 8.33 ns.
veq eq_s 0 pwl(0 {vdd} 4.12n {vdd} 4.22n 0)
req1 eq_s sample_a 50
req2 eq_s connectb 50
veqb eqb_s 0 pwl(0 0 4.12n 0 4.22n {vdd})
reqb1 eqb_s sample_ab 50
reqb2 eqb_s connect 50
vstrobe strobe_s 0 pwl(0 {vdd} 6.2n {vdd} 6.3n 0 8.28n 0 8.38n {vdd})
rstrobe1 strobe_s cstrobe_ab 50
rstrobe2 strobe_s fstrobe_ab 50

* the fine inputs sit on taps 5, 6 and 7, as in quarter 1
xdut vh vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t5 t6 t7 vbp
+ sample_a sample_ab connect connectb cstrobe_ab fstrobe_ab
+ s0 r0 rb0 s1 r1 rb1 s2 r2 rb2 fs0 fr0 frb0 fs1 fr1 frb1 fs2 fr2 frb2 avdd 0 zebsel_core

* SR latches and the select's gates as loads
xsr0 s0 rb0 c0b avdd 0 zebsel_srlatch
xsr1 s1 rb1 c1b avdd 0 zebsel_srlatch
xsr2 s2 rb2 c2b avdd 0 zebsel_srlatch
xsr3 fs0 frb0 f0b avdd 0 zebsel_srlatch
xsr4 fs1 frb1 f1b avdd 0 zebsel_srlatch
xsr5 fs2 frb2 f2b avdd 0 zebsel_srlatch
cr0 r0 0 10f
cr1 r1 0 10f
cr2 r2 0 10f
cr3 fr0 0 10f
cr4 fr1 0 10f
cr5 fr2 0 10f

.control
set num_threads=1
save v(t4) v(t8) v(t12) v(t5) v(t6) v(t7) v(s0) v(s1) v(s2) v(fs0) v(fs1) v(fs2) v(r0) v(r1) v(r2) v(fr0) v(fr1) v(fr2)

* read the loaded taps just before the strobe, with vh at mid-scale
tran 10p 6.3n
meas tran tap0 find v(t4) at=6.2n
meas tran tap1 find v(t8) at=6.2n
meas tran tap2 find v(t12) at=6.2n
meas tran tap3 find v(t5) at=6.2n
meas tran tap4 find v(t6) at=6.2n
meas tran tap5 find v(t7) at=6.2n
set taps = ( $&tap0 $&tap1 $&tap2 $&tap3 $&tap4 $&tap5 )
echo "taps: $taps"
destroy all

* put vh 6 mV above and below each tap and judge every comparator each time
* A comparator at least 5.9 mV from vh must set when vh is above its tap and
* reset when it is below.
setplot const
let errors = 0
let runs = 0

foreach tap $taps
  foreach delta 6m -6m
    let vt = $tap + $delta
    alterparam vtest = $&vt
    reset
    tran 10p 8.4n
    meas tran s0 find v(s0) at=8.25n
    meas tran s1 find v(s1) at=8.25n
    meas tran s2 find v(s2) at=8.25n
    meas tran s3 find v(fs0) at=8.25n
    meas tran s4 find v(fs1) at=8.25n
    meas tran s5 find v(fs2) at=8.25n
    meas tran r0 find v(r0) at=8.25n
    meas tran r1 find v(r1) at=8.25n
    meas tran r2 find v(r2) at=8.25n
    meas tran r3 find v(fr0) at=8.25n
    meas tran r4 find v(fr1) at=8.25n
    meas tran r5 find v(fr2) at=8.25n
    set sets = ( $&s0 $&s1 $&s2 $&s3 $&s4 $&s5 )
    set resets = ( $&r0 $&r1 $&r2 $&r3 $&r4 $&r5 )
    setplot const
    let runs = runs + 1
    let i = 0
    foreach reference $taps
      let above = ($&vt - $reference) gt 5.9e-3
      let below = ($reference - $&vt) gt 5.9e-3
      let i = i + 1
      set index = "$&i"
      let set_level = $sets[$index]
      let reset_level = $resets[$index]
      if above
        if set_level lt half
          let errors = errors + 1
        end
        if reset_level gt half
          let errors = errors + 1
        end
      end
      if below
        if set_level gt half
          let errors = errors + 1
        end
        if reset_level lt half
          let errors = errors + 1
        end
      end
    end
    echo "vh = $&vt V: set $sets reset $resets"
    destroy all
  end
end

echo "decision_runs = $&runs"
echo "core_decision_errors = $&errors"
.endc

.end
