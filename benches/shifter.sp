* zebsel level shifter delays and power

* leaf cells, which signoff supplies only inside zebsel_core
.include $ROOT/build/xschem/zebsel_preamp.spice
.include $ROOT/build/xschem/zebsel_strongarm.spice
.include $ROOT/spice/zebsel_mux4.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=12.5n

* supplies and bias
* Each shifter and its input inverter get their own sources, so that their power can be
* read apart from the loads, which draw on avdd.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vavdd_sample avdd_sample 0 {vdd}
vdvdd_sample dvdd_sample 0 {dvdd}
vavdd_strobe avdd_strobe 0 {vdd}
vdvdd_strobe dvdd_strobe 0 {dvdd}
iref avdd ibias 10u
rref avdd ibias 10meg
xbias ibias vbp avdd 0 zebsel_bias

* sample phase from the logic's phase buffer
vsample sample_src 0 pulse(0 {dvdd} 0.95n 100p 100p 4.07n {period})
xdrive_sample sample_d sample_src dvdd 0 sg13g2_buf_4
xinv_sample sample_db sample_d dvdd_sample 0 sg13g2_inv_16
xup_sample sample_d sample_db sample sampleb avdd_sample 0 zebsel_upshift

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

* fine strobe phase from the logic's phase buffer, high for half a clock cycle
vstrobe strobe_src 0 pulse(0 {dvdd} 1.45n 100p 100p 1.98n {period})
xdrive_strobe strobe_d strobe_src dvdd 0 sg13g2_buf_4
xinv_strobe strobe_db strobe_d dvdd_strobe 0 sg13g2_inv_16
xup_strobe strobe_d strobe_db strobeb avdd_strobe 0 zebsel_strobeshift

* strobe load: three StrongARM latches with their inputs just apart
varm_p arm_p 0 0.8
varm_n arm_n 0 0.79
xarm1 arm_p arm_n 0 strobeb set1 setb1 resetb1 avdd 0 zebsel_strongarm
xarm2 arm_p arm_n 0 strobeb set2 setb2 resetb2 avdd 0 zebsel_strongarm
xarm3 arm_p arm_n 0 strobeb set3 setb3 resetb3 avdd 0 zebsel_strongarm

* comparator output into the down-shifter and its buffer
vdecision decision_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n {period})
rdecision decision_src decision 50
xdown decision bit dvdd 0 zebsel_downshift
xbuffer bit_d bit dvdd 0 sg13g2_buf_1

* wire loads
xw_sa sample 0 cparasitic c=60f
xw_sab sampleb 0 cparasitic c=60f
xw_stb strobeb 0 cparasitic c=60f
xw_vh vh 0 cparasitic c=60f
xw_vin vin 0 cparasitic c=10f
xw_sd sample_d 0 cparasitic c=10f
xw_std strobe_d 0 cparasitic c=10f
xw_bit bit_d 0 cparasitic c=10f
xw_set1 set1 0 cparasitic c=10f
xw_set2 set2 0 cparasitic c=10f
xw_set3 set3 0 cparasitic c=10f
xw_reset1 resetb1 0 cparasitic c=10f
xw_reset2 resetb2 0 cparasitic c=10f
xw_reset3 resetb3 0 cparasitic c=10f

.control
set num_threads=1
save v(sample_d) v(sample) v(sampleb) v(strobe_d) v(strobeb) v(decision) v(bit) v(avdd) v(dvdd)
+ vavdd_sample#branch vdvdd_sample#branch vavdd_strobe#branch vdvdd_strobe#branch
echo "shifter: transient of one conversion period"
tran 10p 14n
wrdata shifter_edges.txt v(sample_d) v(sample) v(sampleb) v(strobe_d) v(strobeb)

* find the supply mid-levels
meas tran avdd_level find v(avdd) at=0.5n
meas tran dvdd_level find v(dvdd) at=0.5n
let avdd_half = avdd_level / 2
let dvdd_half = dvdd_level / 2

* measure the sample shifter on both edges of both outputs
meas tran sample_rise_in when v(sample_d)=$&dvdd_half rise=1
meas tran sample_rise_out when v(sample)=$&avdd_half rise=1
meas tran sample_rise_outb when v(sampleb)=$&avdd_half fall=1
meas tran sample_fall_in when v(sample_d)=$&dvdd_half fall=1
meas tran sample_fall_out when v(sample)=$&avdd_half fall=1
meas tran sample_fall_outb when v(sampleb)=$&avdd_half rise=1
let sample_rise_ns = (sample_rise_out - sample_rise_in) * 1e9
let sample_fall_ns = (sample_fall_out - sample_fall_in) * 1e9
let sampleb_fall_ns = (sample_rise_outb - sample_rise_in) * 1e9
let sampleb_rise_ns = (sample_fall_outb - sample_fall_in) * 1e9
echo "sample_rise_ns = $&sample_rise_ns"
echo "sample_fall_ns = $&sample_fall_ns"
echo "sampleb_fall_ns = $&sampleb_fall_ns"
echo "sampleb_rise_ns = $&sampleb_rise_ns"

* measure the strobe shifter on both edges
meas tran strobe_rise_in when v(strobe_d)=$&dvdd_half rise=1
meas tran strobe_rise_out when v(strobeb)=$&avdd_half fall=1
meas tran strobe_fall_in when v(strobe_d)=$&dvdd_half fall=1
meas tran strobe_fall_out when v(strobeb)=$&avdd_half rise=1
let strobe_rise_ns = (strobe_rise_out - strobe_rise_in) * 1e9
let strobe_fall_ns = (strobe_fall_out - strobe_fall_in) * 1e9
echo "strobe_rise_ns = $&strobe_rise_ns"
echo "strobe_fall_ns = $&strobe_fall_ns"

* take the worst edge of both shifters
let delays = vector(6)
let delays[0] = sample_rise_ns
let delays[1] = sample_fall_ns
let delays[2] = sampleb_fall_ns
let delays[3] = sampleb_rise_ns
let delays[4] = strobe_rise_ns
let delays[5] = strobe_fall_ns
let upshift_delay = vecmax(delays)

* average each shifter's supply power over one conversion period
let tstart = 0.5e-9
let tstop = tstart + 12.5e-9
meas tran i_sample_avdd avg i(vavdd_sample) from=$&tstart to=$&tstop
meas tran i_sample_dvdd avg i(vdvdd_sample) from=$&tstart to=$&tstop
meas tran i_strobe_avdd avg i(vavdd_strobe) from=$&tstart to=$&tstop
meas tran i_strobe_dvdd avg i(vdvdd_strobe) from=$&tstart to=$&tstop
let sample_avdd_uw = -1e6 * avdd_level * i_sample_avdd
let sample_dvdd_uw = -1e6 * dvdd_level * i_sample_dvdd
let strobe_avdd_uw = -1e6 * avdd_level * i_strobe_avdd
let strobe_dvdd_uw = -1e6 * dvdd_level * i_strobe_dvdd
echo "sample_avdd_uw = $&sample_avdd_uw"
echo "sample_dvdd_uw = $&sample_dvdd_uw"
echo "strobe_avdd_uw = $&strobe_avdd_uw"
echo "strobe_dvdd_uw = $&strobe_dvdd_uw"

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
