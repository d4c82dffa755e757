* zebsel track-and-hold settling and pedestal

.include $ROOT/spice/zebsel_mux4.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp refp_src 0 1.0
vrefn refn_src 0 0.2
rrefp refp_src vrefp 50
rrefn refn_src vrefn 50
iref avdd ibias 10u
rref avdd ibias 10meg

* sample phase from the logic
* It starts high so that the operating point holds vh at the first input level.
vsample sample_src 0 pulse({dvdd} 0 4.12n 100p 100p 8.23n 12.5n)
rsample sample_src sample_d 50
xinvert sample_db sample_d dvdd 0 sg13g2_inv_16
xup sample_d sample_db sample sampleb avdd 0 zebsel_upshift

* full-scale input steps at the start of the second and third sample phases
vinput vin_src 0 pwl(0 0.2 12.45n 0.2 12.55n 1.0 24.95n 1.0 25.05n 0.2)
rinput vin_src vin 50

* track-and-hold and bias
xtrack vin vh sample sampleb avdd 0 zebsel_track
xbias ibias vbp avdd 0 zebsel_bias

* comparator core, coarse preamplifiers equalized while sampling, fine ones equalized
* with connect low, strobes in reset
xcore vh vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 fin1 fin2 fin3 vbp
+ sample sampleb 0 avdd avdd avdd s0 r0 rb0 s1 r1 rb1 s2 r2 rb2
+ fs0 fr0 frb0 fs1 fr1 frb1 fs2 fr2 frb2 avdd 0 zebsel_core

* SR latches of the decisions
xsr_c0 s0 rb0 c0b avdd 0 zebsel_srlatch
xsr_c1 s1 rb1 c1b avdd 0 zebsel_srlatch
xsr_c2 s2 rb2 c2b avdd 0 zebsel_srlatch
xsr_f0 fs0 frb0 f0b avdd 0 zebsel_srlatch
xsr_f1 fs1 frb1 f1b avdd 0 zebsel_srlatch
xsr_f2 fs2 frb2 f2b avdd 0 zebsel_srlatch

* no quarter selected, presets on vin
xmux1 t1 t5 t9 t13 0 avdd 0 avdd 0 avdd 0 avdd sample sampleb vin fin1 avdd 0 zebsel_mux4
xmux2 t2 t6 t10 t14 0 avdd 0 avdd 0 avdd 0 avdd sample sampleb vin fin2 avdd 0 zebsel_mux4
xmux3 t3 t7 t11 t15 0 avdd 0 avdd 0 avdd 0 avdd sample sampleb vin fin3 avdd 0 zebsel_mux4

* wire loads, vh only outside the core as in the converter
xw_vh vh 0 cparasitic c=30f
xw_sa sample 0 cparasitic c=60f
xw_sab sampleb 0 cparasitic c=60f
xw_vin vin 0 cparasitic c=10f
xw_sd sample_d 0 cparasitic c=10f
xw_fin1 fin1 0 cparasitic c=10f
xw_fin2 fin2 0 cparasitic c=10f
xw_fin3 fin3 0 cparasitic c=10f

.control
set num_threads=1
save v(vh) v(vin) v(vin_src) v(sample) v(sampleb) v(avdd)
echo "track: transient of three sample phases"
tran 20p 32.5n

* keep the waveforms for meas/plot_track.py
set wr_singlescale
set wr_vecnames
wrdata track.dat v(vh) v(vin) v(vin_src) v(sample) v(sampleb)

* find the supply levels
meas tran avdd_level find v(avdd) at=1n
let avdd_half = avdd_level / 2
let avdd_high = avdd_level * 0.9
let avdd_top = avdd_level * 0.99

* find the end of each sample phase
* The switch is still fully on at 90% of AVDD, so vh there carries no pedestal.
meas tran end_up when v(sample)=$&avdd_high fall=2
meas tran end_down when v(sample)=$&avdd_high fall=3
meas tran hold_up when v(sample)=$&avdd_half fall=2
meas tran hold_down when v(sample)=$&avdd_half fall=3
echo "track: sample phases end at $&end_up s and $&end_down s"

* measure settling against the final input
meas tran final_up find v(vin_src) at=$&end_up
meas tran final_down find v(vin_src) at=$&end_down
meas tran vh_end_up find v(vh) at=$&end_up
meas tran vh_end_down find v(vh) at=$&end_down
let error_up = abs(vh_end_up - final_up) * 1000
let error_down = abs(vh_end_down - final_down) * 1000
let step_error = (error_up + error_down + abs(error_up - error_down)) / 2
echo "track: settling error after the up step $&error_up mV, after the down step $&error_down mV"

* report how much of it the sample edge adds
* Between 99% and 90% of AVDD the falling gate pulls charge out of vh faster than the switch can replace it.
meas tran edge_up when v(sample)=$&avdd_top fall=2
meas tran edge_down when v(sample)=$&avdd_top fall=3
meas tran vh_edge_up find v(vh) at=$&edge_up
meas tran vh_edge_down find v(vh) at=$&edge_down
let before_up = (vh_edge_up - final_up) * 1000
let before_down = (vh_edge_down - final_down) * 1000
echo "track: vh minus input as the sample edge starts, $&before_up mV up, $&before_down mV down"

* measure the pedestal 1 ns after hold
let late_up = hold_up + 1n
let late_down = hold_down + 1n
meas tran vh_late_up find v(vh) at=$&late_up
meas tran vh_late_down find v(vh) at=$&late_down
let pedestal_up = (vh_late_up - vh_end_up) * 1000
let pedestal_down = (vh_late_down - vh_end_down) * 1000
let pedestal = (abs(pedestal_up) + abs(pedestal_down) + abs(abs(pedestal_up) - abs(pedestal_down))) / 2
let pedestal_change = abs(pedestal_up - pedestal_down)
let held_up = abs(vh_late_up - final_up) * 1000
let held_down = abs(vh_late_down - final_down) * 1000
let held_error = (held_up + held_down + abs(held_up - held_down)) / 2
echo "track: pedestal $&pedestal_up mV at 1.0 V, $&pedestal_down mV at 0.2 V"

echo "step_error_mv = $&step_error"
echo "pedestal_mv = $&pedestal"
echo "pedestal_change_mv = $&pedestal_change"
echo "held_error_mv = $&held_error"
.endc

.end
