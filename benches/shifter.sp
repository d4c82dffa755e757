* zebsel level shifter delays

.include $ROOT/spice/zebsel_mux4.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and bias
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref avdd ibias 10u
rref avdd ibias 10meg
xbias ibias vbp avdd 0 zebsel_bias

* sample phase from the logic
vsample sample_src 0 pulse(0 {dvdd} 0.95n 100p 100p 4.07n 12.5n)
rsample sample_src sample_d 50
xinvert sample_db sample_d dvdd 0 sg13g2_inv_16
xup sample_d sample_db sample sampleb avdd 0 zebsel_upshift

* sample load: track switch and dummy
vinput vin_src 0 0.6
rinput vin_src vin 50
xtrack vin vh sample sampleb avdd 0 zebsel_track

* keep vh defined at the operating point
* Sample starts low, so without this path the hold node floats and the operating point fails.
rfloat vh vin 1g

* sample load: three preset gates, quarter 0 selected, connect low
vtap tap_src 0 0.4
rtap tap_src tap 50
xmux1 tap tap tap tap 0 avdd 0 avdd 0 avdd 0 avdd sample sampleb vin fin1 avdd 0 zebsel_mux4
xmux2 tap tap tap tap 0 avdd 0 avdd 0 avdd 0 avdd sample sampleb vin fin2 avdd 0 zebsel_mux4
xmux3 tap tap tap tap 0 avdd 0 avdd 0 avdd 0 avdd sample sampleb vin fin3 avdd 0 zebsel_mux4

* sample load: coarse preamp equalizers
xpre0 vh tap pre0p pre0n sample sampleb vbp avdd 0 zebsel_preamp
xpre1 vh tap pre1p pre1n sample sampleb vbp avdd 0 zebsel_preamp
xpre2 vh tap pre2p pre2n sample sampleb vbp avdd 0 zebsel_preamp

* comparator output into the down-shifter and its buffer
vdecision decision_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 12.5n)
rdecision decision_src decision 50
xdown decision bit dvdd 0 zebsel_downshift
xbuffer bit_d bit dvdd 0 sg13g2_buf_1

* wire loads
xw_sa sample 0 cparasitic c=60f
xw_sab sampleb 0 cparasitic c=60f
xw_vh vh 0 cparasitic c=60f
xw_vin vin 0 cparasitic c=10f
xw_sd sample_d 0 cparasitic c=10f
xw_bit bit_d 0 cparasitic c=10f

.control
set num_threads=1
save v(sample_d) v(sample) v(decision) v(bit) v(avdd) v(dvdd)
echo "shifter: transient of one sample phase and one decision"
tran 10p 9n

* find the supply mid-levels
meas tran avdd_level find v(avdd) at=0.5n
meas tran dvdd_level find v(dvdd) at=0.5n
let avdd_half = avdd_level / 2
let dvdd_half = dvdd_level / 2

* measure the up-shifter on both edges
meas tran up_rise_in when v(sample_d)=$&dvdd_half rise=1
meas tran up_rise_out when v(sample)=$&avdd_half rise=1
meas tran up_fall_in when v(sample_d)=$&dvdd_half fall=1
meas tran up_fall_out when v(sample)=$&avdd_half fall=1
let up_rise = (up_rise_out - up_rise_in) * 1e9
let up_fall = (up_fall_out - up_fall_in) * 1e9
echo "shifter: up-shifter rise $&up_rise ns, fall $&up_fall ns"
let upshift_delay = up_rise
if up_fall > up_rise
  let upshift_delay = up_fall
end

* measure the inverting down-shifter on both edges
meas tran down_rise_in when v(decision)=$&avdd_half rise=1
meas tran down_rise_out when v(bit)=$&dvdd_half fall=1
meas tran down_fall_in when v(decision)=$&avdd_half fall=1
meas tran down_fall_out when v(bit)=$&dvdd_half rise=1
let down_rise = (down_rise_out - down_rise_in) * 1e9
let down_fall = (down_fall_out - down_fall_in) * 1e9
echo "shifter: down-shifter input rise $&down_rise ns, input fall $&down_fall ns"
let downshift_delay = down_rise
if down_fall > down_rise
  let downshift_delay = down_fall
end

echo "upshift_delay_ns = $&upshift_delay"
echo "downshift_delay_ns = $&downshift_delay"
.endc

.end
