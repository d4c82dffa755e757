zebsel fine tap selection over every pair of quarters

.include $ROOT/spice/zebsel.spice
.include $ROOT/spice/zebsel_mux4.spice
.include $ROOT/spice/zebsel_control_rtl.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* leaf cells of the spare preamp, which signoff supplies only inside zebsel_core
* On the schematic the core's netlist defines both already, and ngspice keeps that
* first definition and ignores these with a warning.
.include $ROOT/build/xschem/zebsel_preamp.spice
.include $ROOT/build/xschem/zebsel_strongarm.spice

.param tclk={12.5n/3}
.param trelease=10n

* Step the input 100 ps after each sample phase begins. The first 17 inputs lie
* 3 mV above a coarse tap, and their quarters run 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0,
* so every pair of previous and current quarter occurs. The last 8 lie 20 mV
* inside the top or the bottom of a quarter, where three gates lift three
* adjacent taps together, and each of them changes quarter.
vin vin_s 0 pwl(0.000n 0.203 30.267n 0.203 30.367n 0.203 42.767n 0.203 42.867n 0.403
+ 55.267n 0.403 55.367n 0.203 67.767n 0.203 67.867n 0.603 80.267n 0.603 80.367n 0.203
+ 92.767n 0.203 92.867n 0.803 105.267n 0.803 105.367n 0.403 117.767n 0.403 117.867n 0.403
+ 130.267n 0.403 130.367n 0.603 142.767n 0.603 142.867n 0.403 155.267n 0.403 155.367n 0.803
+ 167.767n 0.803 167.867n 0.603 180.267n 0.603 180.367n 0.603 192.767n 0.603 192.867n 0.803
+ 205.267n 0.803 205.367n 0.803 217.767n 0.803 217.867n 0.203 230.267n 0.203 230.367n 0.380
+ 242.767n 0.380 242.867n 0.820 255.267n 0.820 255.367n 0.580 267.767n 0.580 267.867n 0.620
+ 280.267n 0.620 280.367n 0.980 292.767n 0.980 292.867n 0.220 305.267n 0.220 305.367n 0.780
+ 317.767n 0.780 317.867n 0.420)

.include $ROOT/benches/converter.inc

* spare preamp with a static 10 mV input for the gain that refers outputs to the input
vgp gp_s 0 0.605
rgp gp_s gp 50
vgn gn_s 0 0.595
rgn gn_s gn 50
iigain avdd gibias 10u
rigain avdd gibias 10meg
xgbias gibias gvbp avdd 0 zebsel_bias
xgain gp gn gop gon 0 avdd gvbp avdd 0 zebsel_preamp
xgload gop gon 0 avdd gs gr grb avdd 0 zebsel_strongarm

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Record the source voltage as the input. The switches' charge moves the pin
* itself by about 20 mV at each hold.
save vin_s xdut.vh xdut.sample_a xdut.cstrobe_ab xdut.fstrobe_ab xdut.connect
+ xdut.fin1 xdut.fin2 xdut.fin3
+ xdut.xcore.pref1_p xdut.xcore.pref1_n xdut.xcore.pref2_p xdut.xcore.pref2_n xdut.xcore.pref3_p xdut.xcore.pref3_n
+ xdut.xcore.prec0_p xdut.xcore.prec0_n xdut.xcore.prec1_p xdut.xcore.prec1_n xdut.xcore.prec2_p xdut.xcore.prec2_n
+ gop gon dout3 dout2 dout1 dout0 drdy
+ xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7 xdut.t8
+ xdut.t9 xdut.t10 xdut.t11 xdut.t12 xdut.t13 xdut.t14 xdut.t15
+ xdut.c0b xdut.c1b xdut.c2b
+ xdut.fs0 xdut.fr0 xdut.fs1 xdut.fr1 xdut.fs2 xdut.fr2
tran 50p 350n
wrdata taps.dat v(vin_s) v(xdut.vh) v(xdut.sample_a) v(xdut.cstrobe_ab) v(xdut.fstrobe_ab)
+ v(xdut.connect) v(xdut.fin1) v(xdut.fin2) v(xdut.fin3)
+ v(xdut.xcore.pref1_p)-v(xdut.xcore.pref1_n) v(xdut.xcore.pref2_p)-v(xdut.xcore.pref2_n) v(xdut.xcore.pref3_p)-v(xdut.xcore.pref3_n)
+ v(xdut.xcore.prec0_p)-v(xdut.xcore.prec0_n) v(xdut.xcore.prec1_p)-v(xdut.xcore.prec1_n) v(xdut.xcore.prec2_p)-v(xdut.xcore.prec2_n)
+ v(gop)-v(gon) v(dout3) v(dout2) v(dout1) v(dout0) v(drdy)
+ v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8)
+ v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)
+ v(xdut.c0b) v(xdut.c1b) v(xdut.c2b)
+ v(xdut.fs0) v(xdut.fr0) v(xdut.fs1) v(xdut.fr1) v(xdut.fs2) v(xdut.fr2)
.endc
.end
