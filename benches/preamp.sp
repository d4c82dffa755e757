zebsel preamplifier characterisation

* leaf cells, which signoff supplies only inside zebsel_core
.include $ROOT/build/xschem/zebsel_preamp.spice
.include $ROOT/build/xschem/zebsel_strongarm.spice

.param step=5m eq_level={vdd} strobe_level=0
.csparam input_step = {step}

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
vinp inp_src 0 dc {0.6 + step} ac 1
rinp inp_src inp 50

* equalizer released at 2 ns
veq eq_src 0 pwl(0 {eq_level} 1.95n {eq_level} 2.05n 0)
req eq_src eq 50
veqb eqb_src 0 pwl(0 {vdd - eq_level} 1.95n {vdd - eq_level} 2.05n {vdd})
reqb eqb_src eqb 50

* StrongARM load held in reset
vstrobe strobe_src 0 {strobe_level}
rstrobe strobe_src strobe 50
vstrobeb strobeb_src 0 {vdd - strobe_level}
rstrobeb strobeb_src strobeb 50

xpre inp inn pre_p pre_n eq eqb vbp avdd avss zebsel_preamp
xarm pre_p pre_n strobe strobeb arm_s arm_r arm_rb avdd avss zebsel_strongarm
xw1 pre_p avss cparasitic c=10f
xw2 pre_n avss cparasitic c=10f
xw3 arm_s avss cparasitic c=10f
xw4 arm_rb avss cparasitic c=10f

.control
set num_threads=1
let failed = 0

* step response after the equalizer opens
save v(pre_p) v(pre_n)
tran 5p 14n
let out_diff = v(pre_p) - v(pre_n)
let out_cm = (v(pre_p) + v(pre_n)) / 2
let final = -1
let cm = -1
let t63 = -1
meas tran final avg out_diff from=12n to=14n
meas tran cm avg out_cm from=12n to=14n
let target = 0.632 * final
meas tran t63 when out_diff=target cross=1
set final_v = "$&final"
set cm_v = "$&cm"
set t63_s = "$&t63"
setplot const
if $final_v <= 0
  echo "error: no settled differential output"
  let failed = 1
end
if $t63_s < 2n
  echo "error: 63 percent crossing not found after the equalizer opened"
  let failed = 1
end

* input capacitance with the equalizer open
alterparam eq_level = 0
reset
save vinp#branch
ac lin 1 10meg 10meg
let cin = -imag(vinp#branch) / (2 * pi * 10meg)
set cin_f = "$&cin"
setplot const

* operating points at vin = 0.2 V, equalizer open
* PSP reports vgs, vds and vdss of a PMOS as magnitudes, so they read as VSG, VSD and VDSsat.
echo "operating point: inp inn device vsg vsd vdsat margin (mV), cascode sources and output common mode (mV)"
save v(xpre.dn) v(xpre.dp) v(pre_p) v(pre_n)
let pair_margin = 10
let cascode_margin = 10
foreach inn_level 0.2 0.25
  alter vinp dc = 0.2
  alter vinn dc = $inn_level
  op
  foreach device mp1 mp2 mc1 mc2
    set instance = n.xpre.x{$device}.nsg13_hv_pmos
    let vsg = floor(@{$instance}[vgs] * 1000 + 0.5)
    let vsd = floor(@{$instance}[vds] * 1000 + 0.5)
    let vdsat = floor(@{$instance}[vdss] * 1000 + 0.5)
    let margin = vsd - vdsat
    echo "op 0.2 $inn_level $device $&vsg $&vsd $&vdsat $&margin"
  end
  let pair_low = min(@n.xpre.xmp1.nsg13_hv_pmos[vds] - @n.xpre.xmp1.nsg13_hv_pmos[vdss], @n.xpre.xmp2.nsg13_hv_pmos[vds] - @n.xpre.xmp2.nsg13_hv_pmos[vdss])
  let cascode_low = min(@n.xpre.xmc1.nsg13_hv_pmos[vds] - @n.xpre.xmc1.nsg13_hv_pmos[vdss], @n.xpre.xmc2.nsg13_hv_pmos[vds] - @n.xpre.xmc2.nsg13_hv_pmos[vdss])
  let const.pair_margin = min(const.pair_margin, pair_low)
  if $inn_level = 0.2
    let const.cascode_margin = min(const.cascode_margin, cascode_low)
  end
  let source_n = floor(v(xpre.dn) * 1000 + 0.5)
  let source_p = floor(v(xpre.dp) * 1000 + 0.5)
  let out_cm = floor((v(pre_p) + v(pre_n)) / 2 * 1000 + 0.5)
  echo "op 0.2 $inn_level sources $&source_n $&source_p cm $&out_cm"
  setplot const
end

* report
if failed = 0
  let preamp_gain = $final_v / input_step
  let preamp_cm_v = $cm_v
  let preamp_tau_ns = ($t63_s - 2n) * 1e9
  let preamp_cin_ff = $cin_f * 1e15
  echo "preamp_gain = $&preamp_gain"
  echo "preamp_cm_v = $&preamp_cm_v"
  echo "preamp_tau_ns = $&preamp_tau_ns"
  echo "preamp_cin_ff = $&preamp_cin_ff"
  echo "preamp_pair_margin_v = $&pair_margin"
  echo "preamp_cascode_margin_v = $&cascode_margin"
end
.endc

.end
