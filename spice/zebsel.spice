* zebsel converter

.subckt zebsel vin vrefp vrefn ibias clk rst_n dout3 dout2 dout1 dout0 drdy avdd dvdd vss

* bias
xbias ibias vbp avdd vss zebsel_bias

* track and hold
xtrack vin vh sample_a sample_ab avdd vss zebsel_track

* comparator core: ladder, coarse comparators on taps 4, 8 and 12 equalized while
* sampling, fine comparators equalized until connect rises
xcore vh vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 fin1 fin2 fin3 vbp
+ sample_a sample_ab connect connectb cstrobe_ab fstrobe_ab s0 r0 rb0 s1 r1 rb1 s2 r2 rb2
+ fs0 fr0 frb0 fs1 fr1 frb1 fs2 fr2 frb2 avdd vss zebsel_core

* SR latches of the coarse and fine decisions
xsr_c0 s0 rb0 c0b avdd vss zebsel_srlatch
xsr_c1 s1 rb1 c1b avdd vss zebsel_srlatch
xsr_c2 s2 rb2 c2b avdd vss zebsel_srlatch
xsr_f0 fs0 frb0 f0b avdd vss zebsel_srlatch
xsr_f1 fs1 frb1 f1b avdd vss zebsel_srlatch
xsr_f2 fs2 frb2 f2b avdd vss zebsel_srlatch

* one-hot quarter selects and connect, straight from the coarse decisions
xselect s0 r0 s1 r1 s2 r2 connect connectb
+ sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b avdd vss zebsel_select

* fine tap selection, preset to vin while sampling
xmux1 t1 t5 t9 t13 sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b sample_a sample_ab vin fin1 avdd vss zebsel_mux4
xmux2 t2 t6 t10 t14 sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b sample_a sample_ab vin fin2 avdd vss zebsel_mux4
xmux3 t3 t7 t11 t15 sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b sample_a sample_ab vin fin3 avdd vss zebsel_mux4

* fine strobe delay
* Delay the fine strobe by two delay cells, about 0.8 ns at typical and 1.4 ns at the slow
* corner, because the fine taps connect only once the coarse decisions are made and need
* that time most where the coarse latches are slowest. The drawn latches decide about
* 0.65 ns later than the schematic ones.
xdly_fstrobe1 fstrobe_delay1 fstrobe_d dvdd vss sg13g2_dlygate4sd3_1
xdly_fstrobe fstrobe_delay2 fstrobe_delay1 dvdd vss sg13g2_dlygate4sd3_1
xbuf_fstrobe fstrobe_dd fstrobe_delay2 dvdd vss sg13g2_buf_4

* phase up-shifters
xinv_sample sample_db sample_d dvdd vss sg13g2_inv_16
xinv_cstrobe cstrobe_db cstrobe_d dvdd vss sg13g2_inv_16
xinv_fstrobe fstrobe_db fstrobe_dd dvdd vss sg13g2_inv_16
xup_sample sample_d sample_db sample_a sample_ab avdd vss zebsel_upshift
xup_cstrobe cstrobe_d cstrobe_db cstrobe_ab avdd vss zebsel_strobeshift
xup_fstrobe fstrobe_dd fstrobe_db fstrobe_ab avdd vss zebsel_strobeshift

* decision down-shifters
* Each takes qb, so the inverting stage hands the logic true-high c and f.
xdown_c0 c0b c0_s dvdd vss zebsel_downshift
xdown_c1 c1b c1_s dvdd vss zebsel_downshift
xdown_c2 c2b c2_s dvdd vss zebsel_downshift
xdown_f0 f0b f0_s dvdd vss zebsel_downshift
xdown_f1 f1b f1_s dvdd vss zebsel_downshift
xdown_f2 f2b f2_s dvdd vss zebsel_downshift
xbuf_c0 c0_d c0_s dvdd vss sg13g2_buf_1
xbuf_c1 c1_d c1_s dvdd vss sg13g2_buf_1
xbuf_c2 c2_d c2_s dvdd vss sg13g2_buf_1
xbuf_f0 f0_d f0_s dvdd vss sg13g2_buf_1
xbuf_f1 f1_d f1_s dvdd vss sg13g2_buf_1
xbuf_f2 f2_d f2_s dvdd vss sg13g2_buf_1

* control logic
xcontrol clk rst_n c0_d c1_d c2_d f0_d f1_d f2_d sample_d cstrobe_d fstrobe_d
+ dout3 dout2 dout1 dout0 drdy dvdd vss zebsel_control

* wire loads, 300 um: phases
xw_sa sample_a vss cparasitic c=60f
xw_sab sample_ab vss cparasitic c=60f
xw_cab cstrobe_ab vss cparasitic c=60f
xw_fab fstrobe_ab vss cparasitic c=60f

* wire loads, 150 um: held input to the core, selects and connect
xw_vh vh vss cparasitic c=30f
xw_sel0 sel0 vss cparasitic c=30f
xw_sel0b sel0b vss cparasitic c=30f
xw_sel1 sel1 vss cparasitic c=30f
xw_sel1b sel1b vss cparasitic c=30f
xw_sel2 sel2 vss cparasitic c=30f
xw_sel2b sel2b vss cparasitic c=30f
xw_sel3 sel3 vss cparasitic c=30f
xw_sel3b sel3b vss cparasitic c=30f
xw_connect connect vss cparasitic c=30f
xw_connectb connectb vss cparasitic c=30f

* wire loads, 50 um: fine taps from the core edge to the multiplexers
* Taps 4, 8 and 12 feed only the coarse comparators, inside the core.
xw_t1 t1 vss cparasitic c=10f
xw_t2 t2 vss cparasitic c=10f
xw_t3 t3 vss cparasitic c=10f
xw_t5 t5 vss cparasitic c=10f
xw_t6 t6 vss cparasitic c=10f
xw_t7 t7 vss cparasitic c=10f
xw_t9 t9 vss cparasitic c=10f
xw_t10 t10 vss cparasitic c=10f
xw_t11 t11 vss cparasitic c=10f
xw_t13 t13 vss cparasitic c=10f
xw_t14 t14 vss cparasitic c=10f
xw_t15 t15 vss cparasitic c=10f

* wire loads, fine inputs from the multiplexers above the ladder to the fine
* slices' pins on the core's top edge, 50, 50 and 150 um
xw_fin1 fin1 vss cparasitic c=10f
xw_fin2 fin2 vss cparasitic c=10f
xw_fin3 fin3 vss cparasitic c=30f

* wire loads, 50 um: comparator outputs and other nets between blocks
xw_vin vin vss cparasitic c=10f
xw_vbp vbp vss cparasitic c=10f
xw_s0 s0 vss cparasitic c=10f
xw_r0 r0 vss cparasitic c=10f
xw_rb0 rb0 vss cparasitic c=10f
xw_s1 s1 vss cparasitic c=10f
xw_r1 r1 vss cparasitic c=10f
xw_rb1 rb1 vss cparasitic c=10f
xw_s2 s2 vss cparasitic c=10f
xw_r2 r2 vss cparasitic c=10f
xw_rb2 rb2 vss cparasitic c=10f
xw_fs0 fs0 vss cparasitic c=10f
xw_fr0 fr0 vss cparasitic c=10f
xw_frb0 frb0 vss cparasitic c=10f
xw_fs1 fs1 vss cparasitic c=10f
xw_fr1 fr1 vss cparasitic c=10f
xw_frb1 frb1 vss cparasitic c=10f
xw_fs2 fs2 vss cparasitic c=10f
xw_fr2 fr2 vss cparasitic c=10f
xw_frb2 frb2 vss cparasitic c=10f
xw_c0b c0b vss cparasitic c=10f
xw_c1b c1b vss cparasitic c=10f
xw_c2b c2b vss cparasitic c=10f
xw_f0b f0b vss cparasitic c=10f
xw_f1b f1b vss cparasitic c=10f
xw_f2b f2b vss cparasitic c=10f
xw_c0d c0_d vss cparasitic c=10f
xw_c1d c1_d vss cparasitic c=10f
xw_c2d c2_d vss cparasitic c=10f
xw_f0d f0_d vss cparasitic c=10f
xw_f1d f1_d vss cparasitic c=10f
xw_f2d f2_d vss cparasitic c=10f
xw_sd sample_d vss cparasitic c=10f
xw_cd cstrobe_d vss cparasitic c=10f
xw_fd fstrobe_d vss cparasitic c=10f
xw_fdd fstrobe_dd vss cparasitic c=10f
.ends zebsel
