zebsel ramp, 128 conversions at 80 MS/s

.include $ROOT/spice/zebsel.spice
.include $ROOT/spice/zebsel_mux4.spice
.include $ROOT/spice/zebsel_control_rtl.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=12.5n
.param tclk={period/3}
.param tstart=40n
.param tramp={128*period}

.param trelease=10n

* input ramp, 0.175 to 1.025 V over 128 conversions
vin vin_s 0 pwl(0 0.175 {tstart} 0.175 {tstart+tramp} 1.025)

.include $ROOT/benches/converter.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Record the source voltage as the input. The switches' charge moves the pin
* itself by about 20 mV at each hold.
save vin_s xdut.sample_a dout3 dout2 dout1 dout0 drdy
tran 50p 1.7u
wrdata ramp.dat v(vin_s) v(xdut.sample_a) v(dout3) v(dout2) v(dout1) v(dout0) v(drdy)
.endc
.end
