zebsel ramp, 128 conversions at 100 MS/s with a 300 MHz clock

.include $ROOT/spice/zebsel.spice
.include $ROOT/spice/zebsel_comparator.spice
.include $ROOT/spice/zebsel_mux4.spice
.include $ROOT/build/logic/zebsel_control.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=10n
.param tclk={period/3}
.param tstart=40n
.param tramp={128*period}

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* reference and bias
vrefp vrefp_s 0 1.0
rrefp vrefp_s vrefp 50
vrefn vrefn_s 0 0.2
rrefn vrefn_s vrefn 50
iibias avdd ibias 10u
ribias avdd ibias 10meg

* clock and reset, 100 ps edges through 50 ohm
vclk clk_s 0 pulse(0 {dvdd} 1n 100p 100p {tclk/2-100p} {tclk})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 10n 0 10.1n {dvdd})
rrst rst_s rst_n 50

* input ramp, 0.175 to 1.025 V over 128 conversions
vin vin_s 0 pwl(0 0.175 {tstart} 0.175 {tstart+tramp} 1.025)
rin vin_s vin 50

xdut vin vrefp vrefn ibias clk rst_n dout3 dout2 dout1 dout0 drdy avdd dvdd 0 zebsel

* output loads
cd3 dout3 0 10f
cd2 dout2 0 10f
cd1 dout1 0 10f
cd0 dout0 0 10f
cdr drdy 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Record the source voltage as the input. The switches' charge moves the pin
* itself by about 20 mV at each hold.
save vin_s xdut.sample_a dout3 dout2 dout1 dout0 drdy
tran 50p 1.38u
wrdata ramp.dat v(vin_s) v(xdut.sample_a) v(dout3) v(dout2) v(dout1) v(dout0) v(drdy)
.endc
.end
