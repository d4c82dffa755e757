zebsel charge per conversion of the comparators and the select

* leaf cells, which signoff supplies only inside zebsel_core
.include $ROOT/build/xschem/zebsel_preamp.spice
.include $ROOT/build/xschem/zebsel_strongarm.spice
.include $ROOT/spice/zebsel_mux4.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* one supply for each block whose charge is read
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vpre avdd_pre 0 {vdd}
varm0 avdd_arm0 0 {vdd}
varm1 avdd_arm1 0 {vdd}
varm2 avdd_arm2 0 {vdd}
vsr1 avdd_sr1 0 {vdd}
vsel avdd_sel 0 {vdd}
vfpre avdd_fpre 0 {vdd}
vfarm avdd_farm 0 {vdd}
vfsr avdd_fsr 0 {vdd}
vdown dvdd_down 0 {dvdd}

* bias current
ibias avdd ibias 10u
rbias avdd ibias 10meg
xbias ibias vbp avdd 0 zebsel_bias

* taps through 50 ohm
vt1 t1 0 0.25
vt2 t2 0 0.30
vt3 t3 0 0.35
vt5 t5 0 0.45
vt6 t6 0 0.50
vt7 t7 0 0.55
vt9 t9 0 0.65
vt10 t10 0 0.70
vt11 t11 0 0.75
vt13 t13 0 0.85
vt14 t14 0 0.90
vt15 t15 0 0.95
vt4 t4_s 0 0.4
rt4 t4_s t4 50
vt8 t8_s 0 0.6
rt8 t8_s t8 50
vt12 t12_s 0 0.8
rt12 t12_s t12 50

* Step the input 100 ps after each sample phase begins. Conversions 0 to 10 lie
* small above tap 8 (quarter 2), 11 to 19 alternate small below and above it, 20
* to 28 lie large above it and 29 to 37 alternate large below and above it. The
* middle coarse comparator and the fine comparator see +-small and +-large, and
* the quarter stays or changes in every conversion of a segment.
.param small=3m
.param large=100m
vin vin_s 0 pwl(0.0n {0.6+small} 137.5n {0.6+small} 137.6n {0.6-small} 150.0n {0.6-small}
+ 150.1n {0.6+small} 162.5n {0.6+small} 162.6n {0.6-small} 175.0n {0.6-small}
+ 175.1n {0.6+small} 187.5n {0.6+small} 187.6n {0.6-small} 200.0n {0.6-small}
+ 200.1n {0.6+small} 212.5n {0.6+small} 212.6n {0.6-small} 225.0n {0.6-small}
+ 225.1n {0.6+small} 237.5n {0.6+small} 237.6n {0.6-small} 250.0n {0.6-small}
+ 250.1n {0.6+large} 362.5n {0.6+large} 362.6n {0.6-large} 375.0n {0.6-large}
+ 375.1n {0.6+large} 387.5n {0.6+large} 387.6n {0.6-large} 400.0n {0.6-large}
+ 400.1n {0.6+large} 412.5n {0.6+large} 412.6n {0.6-large} 425.0n {0.6-large}
+ 425.1n {0.6+large} 437.5n {0.6+large} 437.6n {0.6-large} 450.0n {0.6-large}
+ 450.1n {0.6+large} 462.5n {0.6+large} 462.6n {0.6-large})
rvh vin_s vh 50
bfine fine_s 0 v = v(vin_s) + 0.1
rfine fine_s fine 50
rfinetap t10 fine_tap 50

* converter phases at 80 MS/s, 100 ps edges through 50 ohm
* sample is high for the first clock cycle, the coarse strobe from the falling
* clock edge in B to the end of C, and the fine strobe from the falling edge in C
* for half a cycle after the two delay cells (0.8 ns at tt).
vsample sample_s 0 pulse(0 {vdd} 0 100p 100p 4.067n 12.5n)
rsample sample_s sample_a 50
vsampleb sampleb_s 0 pulse({vdd} 0 0 100p 100p 4.067n 12.5n)
rsampleb sampleb_s sample_ab 50
vcstrobeb cstrobeb_s 0 pulse({vdd} 0 6.2n 100p 100p 6.15n 12.5n)
rcstrobeb cstrobeb_s cstrobe_ab 50
vfstrobeb fstrobeb_s 0 pulse({vdd} 0 11.0n 100p 100p 1.983n 12.5n)
rfstrobeb fstrobeb_s fstrobe_ab 50

* coarse comparators on taps 4, 8 and 12
xprec0 vh t4 prec0_p prec0_n sample_a sample_ab vbp avdd_pre 0 zebsel_preamp
xprec1 vh t8 prec1_p prec1_n sample_a sample_ab vbp avdd_pre 0 zebsel_preamp
xprec2 vh t12 prec2_p prec2_n sample_a sample_ab vbp avdd_pre 0 zebsel_preamp
xarmc0 prec0_p prec0_n 0 cstrobe_ab s0 r0 rb0 avdd_arm0 0 zebsel_strongarm
xarmc1 prec1_p prec1_n 0 cstrobe_ab s1 r1 rb1 avdd_arm1 0 zebsel_strongarm
xarmc2 prec2_p prec2_n 0 cstrobe_ab s2 r2 rb2 avdd_arm2 0 zebsel_strongarm
xsr_c0 s0 rb0 c0b avdd 0 zebsel_srlatch
xsr_c1 s1 rb1 c1b avdd_sr1 0 zebsel_srlatch
xsr_c2 s2 rb2 c2b avdd 0 zebsel_srlatch

* select with its three multiplexers
xselect s0 r0 s1 r1 s2 r2 connect connectb
+ sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b avdd_sel 0 zebsel_select
xmux1 t1 t5 t9 t13 sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b sample_a sample_ab vh fin1 avdd 0 zebsel_mux4
xmux2 t2 t6 t10 t14 sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b sample_a sample_ab vh fin2 avdd 0 zebsel_mux4
xmux3 t3 t7 t11 t15 sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b sample_a sample_ab vh fin3 avdd 0 zebsel_mux4

* fine comparator on its own input, equalized until connect rises
xpref1 fine fine_tap pref1_p pref1_n connectb connect vbp avdd_fpre 0 zebsel_preamp
xarmf1 pref1_p pref1_n 0 fstrobe_ab fs0 fr0 frb0 avdd_farm 0 zebsel_strongarm
xsr_f0 fs0 frb0 f0b avdd_fsr 0 zebsel_srlatch

* the other two fine preamps, which load connect
xpref2 vh fin2 pref2_p pref2_n connectb connect vbp avdd 0 zebsel_preamp
xpref3 vh fin3 pref3_p pref3_n connectb connect vbp avdd 0 zebsel_preamp

* down-shifters and their buffers
xdown_c1 c1b c1_s dvdd_down 0 zebsel_downshift
xdown_f0 f0b f0_s dvdd_down 0 zebsel_downshift
xbuf_c1 c1_d c1_s dvdd_down 0 sg13g2_buf_1
xbuf_f0 f0_d f0_s dvdd_down 0 sg13g2_buf_1

* wire loads, 50 um: preamp outputs, comparator outputs and fine inputs
xw_pc0p prec0_p 0 cparasitic c=10f
xw_pc0n prec0_n 0 cparasitic c=10f
xw_pc1p prec1_p 0 cparasitic c=10f
xw_pc1n prec1_n 0 cparasitic c=10f
xw_pc2p prec2_p 0 cparasitic c=10f
xw_pc2n prec2_n 0 cparasitic c=10f
xw_pf1p pref1_p 0 cparasitic c=10f
xw_pf1n pref1_n 0 cparasitic c=10f
xw_s0 s0 0 cparasitic c=10f
xw_r0 r0 0 cparasitic c=10f
xw_rb0 rb0 0 cparasitic c=10f
xw_s1 s1 0 cparasitic c=10f
xw_r1 r1 0 cparasitic c=10f
xw_rb1 rb1 0 cparasitic c=10f
xw_s2 s2 0 cparasitic c=10f
xw_r2 r2 0 cparasitic c=10f
xw_rb2 rb2 0 cparasitic c=10f
xw_fs0 fs0 0 cparasitic c=10f
xw_fr0 fr0 0 cparasitic c=10f
xw_frb0 frb0 0 cparasitic c=10f
xw_c1b c1b 0 cparasitic c=10f
xw_f0b f0b 0 cparasitic c=10f
xw_c1d c1_d 0 cparasitic c=10f
xw_f0d f0_d 0 cparasitic c=10f
xw_fin1 fin1 0 cparasitic c=10f
xw_fin2 fin2 0 cparasitic c=10f
xw_fin3 fin3 0 cparasitic c=30f

* wire loads, 150 um: selects and connect
xw_sel0 sel0 0 cparasitic c=30f
xw_sel0b sel0b 0 cparasitic c=30f
xw_sel1 sel1 0 cparasitic c=30f
xw_sel1b sel1b 0 cparasitic c=30f
xw_sel2 sel2 0 cparasitic c=30f
xw_sel2b sel2b 0 cparasitic c=30f
xw_sel3 sel3 0 cparasitic c=30f
xw_sel3b sel3b 0 cparasitic c=30f
xw_na connect 0 cparasitic c=30f
xw_nab connectb 0 cparasitic c=30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
listing e > devices.lst
save avdd vin_s sample_a cstrobe_ab fstrobe_ab connect sel0 sel1 sel2 sel3 s0 r0 s1 r1 rb1 s2 r2 c1b fs0 fr0 frb0 f0b
+ xarmc1.tail xarmc1.dp xarmc1.dn xarmc1.latp xarmc1.latn xarmc1.bufp xarmc1.bufn xarmc1.setb
+ xarmf1.tail xarmf1.latp xarmf1.latn xarmf1.setb xarmf1.bufp xarmf1.bufn
+ xselect.pick1b xselect.pick2b sel1b sel2b connectb
+ xarmc1.nsa xarmc1.nra xsr_c1.q xarmf1.dp xarmf1.dn xarmf1.nsa xarmf1.nra xsr_f0.q sel0b sel3b
+ xselect.pick0b xselect.pick3b xselect.sn0 xselect.sn1 xselect.sn2 xselect.sn3
+ xselect.nc0 xselect.nc1 xselect.nc2
+ varm1#branch vsr1#branch vsel#branch vfarm#branch vfsr#branch vdown#branch vpre#branch vfpre#branch
tran 50p 480n
write charge.raw

* node voltages for the charge of each node group
wrdata charge_nodes.dat v(avdd) v(xarmc1.tail) v(xarmc1.dp) v(xarmc1.dn) v(xarmc1.latp) v(xarmc1.latn)
+ v(xarmc1.bufp) v(xarmc1.bufn) v(xarmc1.setb) v(rb1) v(xarmc1.nsa) v(xarmc1.nra) v(s1) v(r1) v(c1b) v(xsr_c1.q)
+ v(xarmf1.tail) v(xarmf1.dp) v(xarmf1.dn) v(xarmf1.latp) v(xarmf1.latn)
+ v(xarmf1.bufp) v(xarmf1.bufn) v(xarmf1.setb) v(frb0) v(xarmf1.nsa) v(xarmf1.nra) v(fs0) v(fr0) v(f0b) v(xsr_f0.q)
+ v(xselect.pick0b) v(xselect.pick1b) v(xselect.pick2b) v(xselect.pick3b)
+ v(xselect.sn0) v(xselect.sn1) v(xselect.sn2) v(xselect.sn3) v(xselect.nc0) v(xselect.nc1) v(xselect.nc2)
+ v(sel0) v(sel0b) v(sel1) v(sel1b) v(sel2) v(sel2b) v(sel3) v(sel3b) v(connect) v(connectb)

* combine each comparator's outputs, of which only one rises
let coarse_out = v(s1) + v(r1)
let fine_out = v(fs0) + v(fr0)
let selects = v(sel0) + v(sel1) + v(sel2) + v(sel3)

* Integrate each supply over every conversion, from its hold to the next hold,
* which holds both strobes and both resets of that conversion.
let period = 12.5e-9
let hold = period/3
let count = 38
let failed = 0
let q_arm = vector(count)
let q_sr = vector(count)
let q_farm = vector(count)
let q_fsr = vector(count)
let q_sel = vector(count)
let q_down = vector(count)
let decision_ns = vector(count)
let connect_ns = vector(count)
let fine_ns = vector(count)
let open_ns = vector(count)
let half = v(avdd)[0]/2
let k = 0
while k < count
  let t1 = k*period + hold
  let t2 = t1 + period

  * time the coarse and fine decisions and connect from their strobes
  let strobe = -1
  let decided = -1
  let connected = -1
  let fstrobe = -1
  let fdecided = -1
  let sampled = -1
  let opened = -1
  meas tran strobe when v(cstrobe_ab)=$&half fall=1 from=$&t1
  meas tran decided when coarse_out=$&half rise=1 from=$&strobe
  meas tran connected when v(connect)=$&half rise=1 from=$&strobe
  meas tran fstrobe when v(fstrobe_ab)=$&half fall=1 from=$&t1
  meas tran fdecided when fine_out=$&half rise=1 from=$&fstrobe
  meas tran sampled when v(sample_a)=$&half rise=1 from=$&t1
  meas tran opened when selects=$&half fall=1 from=$&sampled
  if strobe < 0 or decided < strobe or connected < strobe or fdecided < fstrobe or opened < sampled
    echo "error: a strobe, a decision or connect was not found in conversion $&k"
    let failed = 1
  end

  * integrate each supply
  meas tran q1 integ i(varm1) from=$&t1 to=$&t2
  meas tran q2 integ i(vsr1) from=$&t1 to=$&t2
  meas tran q3 integ i(vfarm) from=$&t1 to=$&t2
  meas tran q4 integ i(vfsr) from=$&t1 to=$&t2
  meas tran q5 integ i(vsel) from=$&t1 to=$&t2
  meas tran q6 integ i(vdown) from=$&t1 to=$&t2
  let arm_k = -1e12*q1
  let sr_k = -1e12*q2
  let farm_k = -1e12*q3
  let fsr_k = -1e12*q4
  let sel_k = -1e12*q5
  let down_k = -1e12*q6
  let decision_k = 1e9*(decided - strobe)
  let connect_k = 1e9*(connected - strobe)
  let fine_k = 1e9*(fdecided - fstrobe)
  let open_k = 1e9*(opened - sampled)
  let q_arm[k] = arm_k
  let q_sr[k] = sr_k
  let q_farm[k] = farm_k
  let q_fsr[k] = fsr_k
  let q_sel[k] = sel_k
  let q_down[k] = down_k
  let decision_ns[k] = decision_k
  let connect_ns[k] = connect_k
  let fine_ns[k] = fine_k
  let open_ns[k] = open_k
  echo "conversion $&k: coarse StrongARM $&arm_k pC, SR latch $&sr_k pC, fine StrongARM $&farm_k pC, SR latch $&fsr_k pC, select $&sel_k pC, decision $&decision_k ns, connect $&connect_k ns, fine decision $&fine_k ns, select open $&open_k ns"
  let k = k + 1
end

* count the times at which set and reset of one StrongARM are high together
let overlap = (v(s0) gt half)*(v(r0) gt half) + (v(s1) gt half)*(v(r1) gt half)
+ + (v(s2) gt half)*(v(r2) gt half) + (v(fs0) gt half)*(v(fr0) gt half)
meas tran overlap_max max overlap from=0 to=480n
echo "set_reset_overlaps = $&overlap_max"

* average the last eight conversions of each segment
if failed = 0
echo "figure value" > charge_figures.txt
let first = 3
let segment = 0
while segment < 4
  let s_arm = 0
  let s_sr = 0
  let s_farm = 0
  let s_fsr = 0
  let s_sel = 0
  let s_down = 0
  let worst_decision = 0
  let worst_connect = 0
  let worst_fine = 0
  let worst_open = 0
  let k = first
  while k < first + 8
    let s_arm = s_arm + q_arm[k]
    let s_sr = s_sr + q_sr[k]
    let s_farm = s_farm + q_farm[k]
    let s_fsr = s_fsr + q_fsr[k]
    let s_sel = s_sel + q_sel[k]
    let s_down = s_down + q_down[k]
    if decision_ns[k] > worst_decision
      let worst_decision = decision_ns[k]
    end
    if connect_ns[k] > worst_connect
      let worst_connect = connect_ns[k]
    end
    if fine_ns[k] > worst_fine
      let worst_fine = fine_ns[k]
    end
    if open_ns[k] > worst_open
      let worst_open = open_ns[k]
    end
    let k = k + 1
  end
  let arm_pc = s_arm/8
  let sr_pc = s_sr/8
  let latch_pc = (s_arm + s_sr)/8
  let fine_latch_pc = (s_farm + s_fsr)/8
  let fine_arm_pc = s_farm/8
  let fine_sr_pc = s_fsr/8
  let select_pc = s_sel/8
  let down_pc = s_down/8
  if segment = 0
    set case = "small_stay"
  end
  if segment = 1
    set case = "small_change"
  end
  if segment = 2
    set case = "large_stay"
  end
  if segment = 3
    set case = "large_change"
  end
  echo "coarse_arm_pc_$case = $&arm_pc"
  echo "coarse_sr_pc_$case = $&sr_pc"
  echo "coarse_latch_pc_$case = $&latch_pc"
  echo "fine_arm_pc_$case = $&fine_arm_pc"
  echo "fine_sr_pc_$case = $&fine_sr_pc"
  echo "fine_latch_pc_$case = $&fine_latch_pc"
  echo "select_pc_$case = $&select_pc"
  echo "downshift_pc_$case = $&down_pc"
  echo "coarse_decision_ns_$case = $&worst_decision"
  echo "connect_ns_$case = $&worst_connect"
  echo "fine_decision_ns_$case = $&worst_fine"
  echo "select_open_ns_$case = $&worst_open"
  echo "coarse_arm_pc_$case = $&arm_pc" >> charge_figures.txt
  echo "coarse_sr_pc_$case = $&sr_pc" >> charge_figures.txt
  echo "fine_arm_pc_$case = $&fine_arm_pc" >> charge_figures.txt
  echo "fine_sr_pc_$case = $&fine_sr_pc" >> charge_figures.txt
  echo "select_pc_$case = $&select_pc" >> charge_figures.txt
  let first = first + 9
  let segment = segment + 1
end
end
.endc
.end
